"""Step error over 32 codes: the tail DAC's post current (tail_dac_dnl) or the gate trim's offset (gate_trim_dnl)."""

import os
import sys
from pathlib import Path

import numpy as np

CODES = range(32)


class MeasurementError(Exception):
    pass


def code_path(folder, code):
    return Path(folder) / f"tail_dac_code{code}.txt"


def read_code(path, columns=("main_ma", "post_ma")):
    """Values of the named columns from one operating point written by wrdata, (main, post) by default."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row) or any(name not in header for name in columns):
        raise MeasurementError(f"{path}: no {' and '.join(columns)} columns")
    try:
        values = dict(zip(header, (float(word) for word in row)))
    except ValueError:
        raise MeasurementError(f"{path}: unreadable row") from None
    picked = tuple(values[name] for name in columns)
    if not all(np.isfinite(value) for value in picked):
        raise MeasurementError(f"{path}: non-finite value")
    return picked


def step_error(values, what):
    """DNL figures of values in code order, in units of the end-point step, which must be positive."""
    values = np.asarray(values, dtype=float)
    if len(values) != len(CODES):
        raise MeasurementError(f"expected {len(CODES)} codes, found {len(values)}")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise MeasurementError(f"the {what} does not rise from code 0 to code 31")
    steps = np.diff(values) / lsb
    error = steps - 1
    worst = int(np.argmax(np.abs(error)))
    return lsb, {
        "dnl_max_lsb": float(abs(error[worst])),
        "dnl_worst_code": worst + 1,
        "step_min_lsb": float(min(steps)),
        "step_max_lsb": float(max(steps)),
    }


def summarize(main, post):
    """Figures over the codes, in code order; steps in units of the end-point step."""
    main = np.asarray(main, dtype=float)
    post = np.asarray(post, dtype=float)
    if len(main) != len(CODES):
        raise MeasurementError(f"expected {len(CODES)} codes, found {len(main)}")
    lsb, figures = step_error(post, "post current")
    total = main + post
    return {
        **figures,
        "lsb_ma": float(lsb),
        "post_full_ma": float(post[-1]),
        "total_code0_ma": float(total[0]),
        "total_spread_pct": float(100 * (max(total) - min(total)) / total[0]),
    }


def trim_path(folder, code):
    return Path(folder) / f"gate_trim_code{code}.txt"


def summarize_trim(offset, supply):
    """Figures of the gate trim's VBCK_P - VBCK_N (mV) and supply current (uA), in code order."""
    offset = np.asarray(offset, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(supply) != len(CODES):
        raise MeasurementError(f"expected {len(CODES)} codes, found {len(supply)}")
    lsb, figures = step_error(offset, "offset")
    return {
        **figures,
        "lsb_mv": float(lsb),
        "offset_code0_mv": float(offset[0]),
        "offset_code16_mv": float(offset[16]),
        "offset_code31_mv": float(offset[31]),
        "supply_max_ua": float(max(supply)),
        "supply_min_ua": float(min(supply)),
    }


def measure(folder):
    currents = [read_code(code_path(folder, code)) for code in CODES]
    return summarize([main for main, _ in currents], [post for _, post in currents])


def measure_trim(folder):
    points = [read_code(trim_path(folder, code), ("offset_mv", "supply_ua")) for code in CODES]
    return summarize_trim([offset for offset, _ in points], [supply for _, supply in points])


def main(argv):
    arguments = argv[1:]
    trim = "--trim" in arguments
    arguments = [word for word in arguments if word != "--trim"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure_trim(folder) if trim else measure(folder)
    except MeasurementError as error:
        print(f"dacstep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
