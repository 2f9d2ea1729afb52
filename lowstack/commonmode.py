"""Output common mode and saturation margins of the common_mode bench, from its transient files."""

import math
import os
import sys
from pathlib import Path

import numpy as np

TERMINATIONS = ("tied", "float")
COLUMNS = ["time", "v(txp)", "v(txn)", "v(main_p)", "v(main_n)", "v(tail_main)",
           "@n.xprobetail.nsg13_lv_nmos[vdss]", "@n.xprobep.nsg13_lv_nmos[vdss]", "@n.xproben.nsg13_lv_nmos[vdss]"]


class MeasurementError(Exception):
    pass


def data_path(folder, termination):
    return Path(folder) / f"common_mode_{termination}.txt"


def read_transient(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open() as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected {len(COLUMNS)} columns of at least 100 rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite samples")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return dict(zip(["time", "txp", "txn", "main_p", "main_n", "tail", "vdsat_tail", "vdsat_p", "vdsat_n"], data.T))


def figures(wave):
    time = wave["time"]
    common = (wave["txp"] + wave["txn"]) / 2
    # time steps crowd at the edges, so the level is an integral over the run, not a mean of points
    level = np.trapezoid(common, time) / (time[-1] - time[0])

    # XMP (gate MAIN_P) drains TXN and XMN (gate MAIN_N) drains TXP; the side whose gate is higher conducts
    p_on = wave["main_p"] > wave["main_n"]
    p_margin = wave["txn"] - wave["tail"] - wave["vdsat_p"]
    n_margin = wave["txp"] - wave["tail"] - wave["vdsat_n"]
    pair = np.where(p_on, p_margin, n_margin)
    if p_on.all() or not p_on.any():
        raise MeasurementError("the data never switch the pair")
    return {
        "cm_dc_v": float(level),
        "cm_ac_mvpp": 1e3 * float(np.max(common) - np.min(common)),
        "tail_margin_mv": 1e3 * float(np.min(wave["tail"] - wave["vdsat_tail"])),
        "pair_margin_mv": 1e3 * float(np.min(pair)),
    }


def measure(folder):
    found = {}
    for termination in TERMINATIONS:
        for name, value in figures(read_transient(data_path(folder, termination))).items():
            stem, unit = name.rsplit("_", 1)
            found[f"{stem}_{termination}_{unit}"] = value
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = measure(folder)
    except MeasurementError as error:
        print(f"commonmode: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"commonmode: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
