"""Output return loss and pad capacitance of the driver, tail DAC and pads, read from the return_loss bench's S-parameters."""

import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = (0, 1)
BAND = (10e6, 1.25e9)
HIGH_BAND = (1.25e9, 2.5e9)
PROBE = 2.5e9
PAD_PROBE = 1.25e9
Z0 = 50.0
# a pad closer than this to the other one means that neither side is clearly cut off
SIDE_SPLIT_V = 0.05
COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_1_2", "s_1_2", "s_2_1", "s_2_1", "s_2_2", "s_2_2"]


class MeasurementError(Exception):
    pass


def data_path(folder, state):
    return Path(folder) / f"return_loss_data{state}.txt"


def operating_point_path(folder, state):
    return Path(folder) / f"return_loss_op{state}.txt"


def read_pads(path):
    """DC voltages of TXP and TXN from the operating point written before the sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: expected a header and one row")
    header, row = lines
    try:
        values = dict(zip(header, (float(word) for word in row)))
    except ValueError:
        raise MeasurementError(f"{path}: unreadable row") from None
    if "v(txp)" not in values or "v(txn)" not in values:
        raise MeasurementError(f"{path}: no v(txp) and v(txn)")
    pads = (values["v(txp)"], values["v(txn)"])
    if not all(math.isfinite(value) for value in pads):
        raise MeasurementError(f"{path}: non-finite pad voltage")
    return pads


def conducting_port(pads):
    """Index of the pad that the conducting half pulls down, 0 for TXP and 1 for TXN."""
    if abs(pads[0] - pads[1]) < SIDE_SPLIT_V:
        raise MeasurementError(f"pads at {pads[0]:.3f} V and {pads[1]:.3f} V: no side is cut off")
    return 0 if pads[0] < pads[1] else 1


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


def pad_capacitance(frequency, matrix, port, target=PAD_PROBE):
    """Capacitance at one pad, the other pad terminated in 50 ohm as in use.

    The on-chip 50 ohm load and the pair's output conductance give the real part of the
    port admittance, so taking the susceptance alone leaves them out.
    """
    gamma = matrix[:, port, port]
    admittance = (1 - gamma) / (1 + gamma) / Z0
    capacitance = admittance.imag / (2 * np.pi * frequency)
    return at_frequency(frequency, capacitance, target)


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


def band_worst(frequency, values, band):
    inside = in_band(frequency, *band)
    # the sweep's points need not fall on the band's ends, so the ends are interpolated too
    return max(float(np.max(values[inside])), *(at_frequency(frequency, values, edge) for edge in band))


def state_figures(frequency, matrix, on_port=None):
    sdd, scd = mixed_mode(matrix)
    sdd_db, scd_db = db(sdd), db(scd)
    found = {
        "sdd22_db": band_worst(frequency, sdd_db, BAND),
        "scd22_db": band_worst(frequency, scd_db, BAND),
        "sdd22_high_db": band_worst(frequency, sdd_db, HIGH_BAND),
        "scd22_high_db": band_worst(frequency, scd_db, HIGH_BAND),
        "sdd22_2g5_db": at_frequency(frequency, sdd_db, PROBE),
    }
    if on_port is not None:
        found["pad_on_ff"] = 1e15 * pad_capacitance(frequency, matrix, on_port)
        found["pad_off_ff"] = 1e15 * pad_capacitance(frequency, matrix, 1 - on_port)
    return found


def measure(folder):
    figures = {}
    per_state = []
    for state in STATES:
        on_port = conducting_port(read_pads(operating_point_path(folder, state)))
        found = state_figures(*read_sparams(data_path(folder, state)), on_port=on_port)
        per_state.append(found)
        figures[f"sdd22_data{state}_db"] = found["sdd22_db"]
        figures[f"sdd22_high_data{state}_db"] = found["sdd22_high_db"]
    for name in ("sdd22_db", "scd22_db", "sdd22_high_db", "scd22_high_db", "sdd22_2g5_db", "pad_on_ff", "pad_off_ff"):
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
