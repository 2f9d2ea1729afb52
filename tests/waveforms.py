import numpy as np

UI = 400e-12


def nrz(levels, start, edge, rise_delay=0.0, step=1e-12):
    """Piecewise-linear NRZ with linear edges centred on the bit boundaries, rising edges late by rise_delay."""
    corners_time, corners_level = [start], [levels[0]]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            boundary = start + n * UI + (rise_delay if levels[n] > levels[n - 1] else 0.0)
            corners_time += [boundary - edge / 2, boundary + edge / 2]
            corners_level += [levels[n - 1], levels[n]]
    corners_time.append(start + len(levels) * UI)
    corners_level.append(levels[-1])
    time = np.arange(start, corners_time[-1], step)
    return time, np.interp(time, corners_time, corners_level)
