"""Even and odd UI widths of a 1010 pattern, and the dcc bench's figures from its windows."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lowstack.model.waveform import read_wrdata

UI = 400e-12
PATTERNS = {0x55: 1, 0xAA: -1}


def crossings(time, value, level=0.0):
    """Interpolated times and directions (+1 rising, -1 falling) of every crossing of `level`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two samples or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise ValueError("waveform holds a non-finite value or runs backwards in time")
    above = value > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = value[index] / (value[index] - value[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def phases(time, value, start, stop, ui=UI, level=0.0):
    """Widths of the complete high and low phases inside [start, stop].

    Every phase must lie between a quarter and one and three quarter UI, and the crossings must
    alternate, because the input is a settled 1010 pattern; anything else is refused.
    """
    times, directions = crossings(time, value, level)
    keep = (times >= start) & (times <= stop)
    times, directions = times[keep], directions[keep]
    if len(times) < 5:
        raise ValueError(f"{len(times)} crossings between {start:.4g} s and {stop:.4g} s, at least 5 needed")
    if np.any(directions[1:] == directions[:-1]):
        raise ValueError("crossings do not alternate: the window is not a clean 1010 pattern")
    widths = np.diff(times)
    if np.any(widths < 0.25 * ui) or np.any(widths > 1.75 * ui):
        raise ValueError(f"phase widths from {widths.min() / ui:.3f} to {widths.max() / ui:.3f} UI")
    high = widths[directions[:-1] == 1]
    low = widths[directions[:-1] == -1]
    return high, low


def even_odd(time, value, start, stop, pattern, ui=UI):
    """(even - odd) / ui in one window; with 8'h55 the even UI is the high phase, with 8'hAA the low one."""
    sign = PATTERNS[pattern]
    high, low = phases(time, value, start, stop, ui)
    even, odd = (high, low) if sign > 0 else (low, high)
    return (even.mean() - odd.mean()) / ui


def average_view(time, value, start, stop, pattern, ui=UI, amplitude=None):
    """The even-to-odd mismatch that a plain average of `value` reports, in UI.

    The average runs over whole periods from `start`, and is scaled by `amplitude` (by default half the
    peak-to-peak swing in the window), so a limited 1010 wave with even share e gives 2 (2e - 1).
    """
    sign = PATTERNS[pattern]
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("time and value must be equal one-dimensional finite arrays")
    periods = int(np.floor((stop - start) / (2 * ui) + 1e-9))
    end = start + periods * 2 * ui
    if periods < 2 or start < time[0] or end > time[-1]:
        raise ValueError(f"fewer than two whole periods of data between {start:.4g} s and {stop:.4g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    mean = np.trapezoid(samples, grid) / (end - start)
    if amplitude is None:
        amplitude = (samples.max() - samples.min()) / 2
    if not amplitude > 0:
        raise ValueError("flat waveform or no amplitude")
    return sign * 2 * mean / amplitude


SETTINGS = ("window_aa", "window_55", "window", "code_55", "code_aa", "cpu_s")
DECISIONS = 16
BYTE_STROBES = DECISIONS // 2


def read_settings(log):
    """Window times, trial codes, reading times, search results and CPU seconds that benches/dcc.sp printed."""
    settings = {}
    for name in SETTINGS + tuple(f"{kind}{index}" for kind in ("trial", "reading") for index in range(DECISIONS)):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"run.log holds {len(found)} values of {name}, one expected")
        settings[name] = float(found[0])
    settings["trials"] = [int(round(settings.pop(f"trial{index}"))) for index in range(DECISIONS)]
    settings["readings"] = [settings.pop(f"reading{index}") for index in range(DECISIONS)]
    return settings


def read_windows(folder):
    """Waveforms and settings that benches/dcc.sp left in its run folder."""
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise RuntimeError(f"no run.log in {folder}")
    settings = read_settings((folder / "run.log").read_text())
    time, values = read_wrdata(folder / "dcc_windows.dat", single_scale=True)
    if values.ndim != 2 or values.shape[1] != 3:
        raise RuntimeError("dcc_windows.dat must hold the pad and filter differences and the limiter's load drop")
    return time, values, settings


def null_code(codes, readings):
    """Code at which a straight line through (code, reading) crosses zero, and its slope a code."""
    codes, readings = np.asarray(codes, dtype=float), np.asarray(readings, dtype=float)
    if len(set(codes)) < 2:
        raise ValueError("a null needs readings at two codes or more")
    slope, offset = np.polyfit(codes, readings, 1)
    if slope <= 0:
        raise ValueError(f"readings fall with the code (slope {slope:.4g}), so the trim's sign is wrong")
    return -offset / slope, slope


def figures(time, values, settings, ui=UI):
    """The dcc bench's figures: the row's even_odd_ui at the trained code and the three nulls.

    Each decision window is the last window on its trial code, ending where the decision is read and
    TRIM moves. The crossing null and the pad-average null are straight-line fits over the sixteen
    trial and check codes; the detector's null lies half a code above the codes that its two
    searches ended on.
    """
    tx, filtered, drop = values.T
    result = {}
    for pattern, start in ((0xAA, settings["window_aa"]), (0x55, settings["window_55"])):
        result[f"crossing_{pattern:02x}_ui"] = even_odd(time, tx, start, start + settings["window"], pattern, ui)
    crossing = (result["crossing_55_ui"] + result["crossing_aa_ui"]) / 2

    crossings, averages, gaps = [], [], []
    for index, code in enumerate(settings["trials"]):
        pattern = 0x55 if index < BYTE_STROBES else 0xAA
        reading = settings["readings"][index]
        start = reading - settings["window"]
        crossings.append(even_odd(time, tx, start, reading, pattern, ui))
        averages.append(average_view(time, tx, start, reading, pattern, ui))
        if index % BYTE_STROBES in (3, 4):
            # the last two trials of each search move by one or two codes, so the filter has settled
            inside = (time >= start) & (time <= reading)
            view = average_view(time, filtered, start, reading, pattern, ui, drop[inside].mean())
            gaps.append(view - crossings[-1])
    crossing_null, slope = null_code(settings["trials"], crossings)
    average_null, _ = null_code(settings["trials"], averages)
    detector_null = (settings["code_55"] + settings["code_aa"]) / 2 + 0.5
    result.update(
        even_odd_ui=abs(crossing),
        crossing_even_odd_ui=crossing,
        ui_per_code=slope,
        crossing_null_code=crossing_null,
        detector_null_code=detector_null,
        pad_average_null_code=average_null,
        detector_null_gap_ui=slope * (detector_null - crossing_null),
        pad_average_null_gap_ui=slope * (average_null - crossing_null),
        detector_view_gap_ui=float(np.mean(gaps)),
    )
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff")
    time, values, settings = read_windows(folder)
    for name, value in figures(time, values, settings).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
