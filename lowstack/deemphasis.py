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


def level_crossings(time, value, level, start, stop):
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        raise MeasurementError(f"too few samples between {start:.4g} s and {stop:.4g} s")
    window = slice(index[0], index[-1] + 1)
    return crossings(time[window], value[window] - level)


def edge_times(time, value, ui=UI):
    """Mean 20-80 % rise and fall time of the edges that leave a settled long run.

    The 20 and 80 % levels lie between the settled levels of the long runs of either
    polarity, so an offset of the differential output moves both levels with it.
    """
    edges = crossings(time, value)
    if len(edges) < 3:
        raise MeasurementError("fewer than three zero crossings")

    half = WINDOW_UI * ui / 2
    settled = {1.0: [], -1.0: []}
    leaving_long_run = []
    for start, stop in zip(edges[:-1], edges[1:]):
        length = (stop - start) / ui
        if abs(length - round(length)) > 0.25 or round(length) < 1:
            raise MeasurementError(f"run of {length:.2f} UI at {start:.4g} s")
        if round(length) < LONG_RUN_UI:
            continue
        polarity = 1.0 if window_mean(time, value, start, stop) > 0 else -1.0
        settled[polarity].append(window_mean(time, value, stop - ui / 2 - half, stop - ui / 2 + half))
        if stop != edges[-1]:
            leaving_long_run.append((stop, polarity))
    if not settled[1.0] or not settled[-1.0]:
        raise MeasurementError("no long run of each polarity")

    high, low = float(np.mean(settled[1.0])), float(np.mean(settled[-1.0]))
    if high <= low:
        raise MeasurementError("settled levels out of order")
    low_level, high_level = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = {"rise": [], "fall": []}
    for edge, polarity in leaving_long_run:
        before = level_crossings(time, value, high_level if polarity > 0 else low_level, edge - ui / 2, edge)
        after = level_crossings(time, value, low_level if polarity > 0 else high_level, edge, edge + ui / 2)
        if len(before) == 0 or len(after) == 0:
            raise MeasurementError(f"edge at {edge:.4g} s does not pass 20 and 80 % within half a UI")
        times["fall" if polarity > 0 else "rise"].append(after[0] - before[-1])
    if not times["rise"] or not times["fall"]:
        raise MeasurementError("no rising and falling edge after a long run")
    return float(np.mean(times["rise"])), float(np.mean(times["fall"]))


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
    rise, fall = edge_times(*read_waveform(waveform_path(folder, 0)))
    figures["launch_rise_ps"] = 1e12 * rise
    figures["launch_fall_ps"] = 1e12 * fall

    half_waveform = read_waveform(half_swing_path(folder))
    off_db, half = deemphasis_db(*half_waveform)
    rise, fall = edge_times(*half_waveform)
    figures["launch_swing_half_mvppd"] = 2e3 * half
    figures["launch_rise_half_ps"] = 1e12 * rise
    figures["launch_fall_half_ps"] = 1e12 * fall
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
