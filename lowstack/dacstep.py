"""Step error of the tail DAC's post current over its 32 codes, from the tail_dac_dnl bench."""

import os
import sys
from pathlib import Path

import numpy as np

CODES = range(32)


class MeasurementError(Exception):
    pass


def code_path(folder, code):
    return Path(folder) / f"tail_dac_code{code}.txt"


def read_code(path):
    """(main, post) tail currents in mA from one operating point written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row) or "main_ma" not in header or "post_ma" not in header:
        raise MeasurementError(f"{path}: no main_ma and post_ma columns")
    try:
        values = dict(zip(header, (float(word) for word in row)))
    except ValueError:
        raise MeasurementError(f"{path}: unreadable row") from None
    main, post = values["main_ma"], values["post_ma"]
    if not (np.isfinite(main) and np.isfinite(post)):
        raise MeasurementError(f"{path}: non-finite current")
    return main, post


def summarize(main, post):
    """Figures over the codes, in code order; steps in units of the end-point step."""
    main = np.asarray(main, dtype=float)
    post = np.asarray(post, dtype=float)
    if len(post) != len(CODES) or len(main) != len(CODES):
        raise MeasurementError(f"expected {len(CODES)} codes, found {len(post)}")
    lsb = (post[-1] - post[0]) / (len(post) - 1)
    if lsb <= 0:
        raise MeasurementError("the post current does not rise from code 0 to code 31")
    steps = np.diff(post) / lsb
    error = steps - 1
    worst = int(np.argmax(np.abs(error)))
    total = main + post
    return {
        "dnl_max_lsb": float(abs(error[worst])),
        "dnl_worst_code": worst + 1,
        "step_min_lsb": float(min(steps)),
        "step_max_lsb": float(max(steps)),
        "lsb_ma": float(lsb),
        "post_full_ma": float(post[-1]),
        "total_code0_ma": float(total[0]),
        "total_spread_pct": float(100 * (max(total) - min(total)) / total[0]),
    }


def measure(folder):
    currents = [read_code(code_path(folder, code)) for code in CODES]
    return summarize([main for main, _ in currents], [post for _, post in currents])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"dacstep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
