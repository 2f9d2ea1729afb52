"""De-emphasis of the driver bench, read from its per-code output waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

UI = 400e-12
CODES = range(32)
LONG_RUN_UI = 4
WINDOW_UI = 0.2


class MeasurementError(Exception):
    pass


def waveform_path(folder, code):
    return Path(folder) / f"driver_post{code}.txt"


def half_swing_path(folder):
    return Path(folder) / "driver_half.txt"


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open() as handle:
        header = handle.readline().split()
    if len(header) != 2 or header[0] != "time":
        raise MeasurementError(f"{path}: expected a header of time and one vector")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected two columns of at least 100 rows")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, value


def crossings(time, value):
    sign = np.where(value >= 0, 1, -1)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"too few samples between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(value[inside]))


def deemphasis_db(time, value, ui=UI):
    """De-emphasis in dB and the settled amplitude, taken over every long run."""
    edges = crossings(time, value)
    if len(edges) < 3:
        raise MeasurementError("fewer than three zero crossings")

    half = WINDOW_UI * ui / 2
    transition = []
    settled = []
    polarities = set()
    for start, stop in zip(edges[:-1], edges[1:]):
        length = (stop - start) / ui
        if abs(length - round(length)) > 0.25 or round(length) < 1:
            raise MeasurementError(f"run of {length:.2f} UI at {start:.4g} s")
        if round(length) < LONG_RUN_UI:
            continue

        polarity = 1.0 if window_mean(time, value, start, stop) > 0 else -1.0
        first = polarity * window_mean(time, value, start + ui / 2 - half, start + ui / 2 + half)
        last = polarity * window_mean(time, value, stop - ui / 2 - half, stop - ui / 2 + half)
        if first <= 0 or last <= 0:
            raise MeasurementError(f"run at {start:.4g} s changes sign inside")
        transition.append(first)
        settled.append(last)
        polarities.add(polarity)

    if polarities != {1.0, -1.0}:
        raise MeasurementError("no long run of each polarity")
    return 20 * math.log10(np.mean(transition) / np.mean(settled)), float(np.mean(settled))


def summarize(values):
    """Figures over the codes, in code order."""
    values = list(values)
    if len(values) < 2:
        raise MeasurementError("need at least two codes")
    steps = np.diff(values)
    return {
        "deemph_max_db": float(max(values)),
        "deemph_step_max_db": float(max(steps)),
        "deemph_step_min_db": float(min(steps)),
        "deemph_off_db": abs(float(values[0])),
    }


def measure(folder):
    values = []
    settled = []
    for code in CODES:
        time, value = read_waveform(waveform_path(folder, code))
        db, level = deemphasis_db(time, value)
        values.append(db)
        settled.append(level)
    figures = summarize(values)
    figures["launch_swing_mvppd"] = 2e3 * settled[0]

    off_db, half = deemphasis_db(*read_waveform(half_swing_path(folder)))
    figures["launch_swing_half_mvppd"] = 2e3 * half
    figures["half_swing_ratio"] = half / settled[0]
    figures["deemph_off_half_swing_db"] = abs(off_db)
    for code, db in zip(CODES, values):
        figures[f"deemph_post{code}_db"] = db
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"deemphasis: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
