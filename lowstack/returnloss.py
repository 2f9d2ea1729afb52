"""Output return loss of the driver, tail DAC and pads, read from the return_loss bench's S-parameters."""

import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = (0, 1)
BAND = (10e6, 1.25e9)
PROBE = 2.5e9
COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_1_2", "s_1_2", "s_2_1", "s_2_1", "s_2_2", "s_2_2"]


class MeasurementError(Exception):
    pass


def data_path(folder, state):
    return Path(folder) / f"return_loss_data{state}.txt"


def read_sparams(path):
    """Frequency and the single-ended 2 x 2 matrix, TXP as port 1 and TXN as port 2."""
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
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {len(COLUMNS)} columns and at least two frequencies")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    matrix = pairs.reshape(-1, 2, 2)
    return frequency, matrix


def mixed_mode(matrix):
    """SDD and SCD of the output pair: differential in, differential and common-mode out."""
    s11, s12, s21, s22 = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    sdd = (s11 - s12 - s21 + s22) / 2
    scd = (s11 - s12 + s21 - s22) / 2
    return sdd, scd


def db(values):
    # a perfectly balanced pair converts nothing, so floor at -240 dB rather than take log(0)
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def in_band(frequency, low=BAND[0], high=BAND[1]):
    """Mask of the band, which the sweep must cover from end to end."""
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasurementError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two frequencies in the band")
    return inside


def at_frequency(frequency, values, target):
    tolerance = 1e-6
    if not frequency[0] * (1 - tolerance) <= target <= frequency[-1] * (1 + tolerance):
        raise MeasurementError(f"{target:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), values))


def state_figures(frequency, matrix):
    sdd, scd = mixed_mode(matrix)
    sdd_db, scd_db = db(sdd), db(scd)
    inside = in_band(frequency)
    # the sweep's points need not fall on the band's ends, so the ends are interpolated too
    worst = lambda values: max(float(np.max(values[inside])), *(at_frequency(frequency, values, edge) for edge in BAND))
    return {
        "sdd22_db": worst(sdd_db),
        "scd22_db": worst(scd_db),
        "sdd22_2g5_db": at_frequency(frequency, sdd_db, PROBE),
    }


def measure(folder):
    figures = {}
    per_state = []
    for state in STATES:
        found = state_figures(*read_sparams(data_path(folder, state)))
        per_state.append(found)
        figures[f"sdd22_data{state}_db"] = found["sdd22_db"]
    for name in ("sdd22_db", "scd22_db", "sdd22_2g5_db"):
        figures[name] = max(found[name] for found in per_state)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"returnloss: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"returnloss: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
