from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from lowstack.model.checker import check_waveform

STEPS = 128


@dataclass
class Eye:
    width_ui: float
    height_mv: float
    offset_ui: float


def extremes(time, voltage, ui, first_sample, bits, offsets):
    """Lowest "one" and highest "zero" at each sampling offset (UI).

    Bit n is sampled at first_sample + (n + offset) * ui.
    """
    time, voltage = check_waveform(time, voltage)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the window needs both ones and zeros")
    offsets = np.asarray(offsets, dtype=float)
    instants = first_sample + (np.arange(len(bits))[None, :] + offsets[:, None]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("eye window reaches outside the waveform")
    levels = np.interp(instants, time, voltage)
    return levels[:, ones].min(axis=1), levels[:, ~ones].max(axis=1)


def opening(time, voltage, ui, first_sample, bits, offsets):
    lowest_one, highest_zero = extremes(time, voltage, ui, first_sample, bits, offsets)
    return lowest_one - highest_zero


def eye_opening(time, voltage, ui, first_sample, bits, steps=STEPS):
    """Eye width and height over a window of known bits.

    The scan covers one UI centred on the nominal sampling instants. The
    height is the largest vertical opening (lowest one minus highest zero)
    over the scan. The width is taken with the slicer at zero, as the span of
    offsets at which every one is above zero and every zero below, around
    the widest such run, with its ends interpolated. An offset in the signal
    therefore narrows the width but not the height. offset_ui is the middle
    of the open span.
    """
    offsets = np.linspace(-0.5, 0.5, steps + 1)
    lowest_one, highest_zero = extremes(time, voltage, ui, first_sample, bits, offsets)
    height = (lowest_one - highest_zero).max() * 1e3
    margin = np.minimum(lowest_one, -highest_zero)
    if margin.max() <= 0:
        return Eye(0.0, height, float(offsets[np.argmax(margin)]))

    # widest open run
    open_flags = np.concatenate([[False], margin > 0, [False]])
    edges = np.flatnonzero(np.diff(open_flags.astype(int)))
    starts, stops = edges[0::2], edges[1::2] - 1
    widest = np.argmax(stops - starts)
    left, right = starts[widest], stops[widest]

    # interpolate the zero crossings at both ends
    start = offsets[left]
    if left > 0:
        start -= (offsets[left] - offsets[left - 1]) * margin[left] / (margin[left] - margin[left - 1])
    stop = offsets[right]
    if right < len(margin) - 1:
        stop += (offsets[right + 1] - offsets[right]) * margin[right] / (margin[right] - margin[right + 1])
    return Eye(float(stop - start), float(height), float((start + stop) / 2))


def fold(time, voltage, ui, first_sample, count, span=2.0, points=201):
    """Traces for an eye plot, one row a bit, x in UI around each sampling instant."""
    time, voltage = check_waveform(time, voltage)
    x = np.linspace(-span / 2, span / 2, points)
    instants = first_sample + (np.arange(count)[:, None] + x[None, :]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("eye window reaches outside the waveform")
    return x, np.interp(instants, time, voltage)


def jitter_rates(time, voltage, ui, first_sample, bits, rj_rms, span=0.75, step=1 / 512):
    """Error ratio against the sampling offset (UI) of a window of known bits with Gaussian random jitter.

    Each bit is judged by the sign of the waveform at its own instant, and the jitter is a Gaussian
    shift of that instant, so the ratio at an offset is the mean over the bits of the jitter's
    probability of landing where the sign is wrong. Offsets past the scan count as wrong.
    """
    if not (np.isfinite(rj_rms) and rj_rms > 0):
        raise ValueError(f"random jitter {rj_rms} must be positive")
    offsets = np.arange(-span, span + step / 2, step)
    lowest_one, highest_zero = extremes(time, voltage, ui, first_sample, bits, offsets[:1])
    instants = first_sample + (np.arange(len(bits))[None, :] + offsets[:, None]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("eye window reaches outside the waveform")
    levels = np.interp(instants, time, voltage)
    wrong = ((levels > 0) != (np.asarray(bits)[None, :] == 1)).astype(float)

    # probability of each offset cell, accurate far into the tails
    sigma = rj_rms / ui / step
    reach = int(np.ceil(9 * sigma)) + 1
    centre = np.arange(0, reach + 1)
    tail = ndtr(-(centre - 0.5) / sigma) - ndtr(-(centre + 0.5) / sigma)
    tail[0] = 1 - 2 * ndtr(-0.5 / sigma)
    kernel = np.concatenate([tail[:0:-1], tail])

    padded = np.pad(wrong, ((reach, reach), (0, 0)), constant_values=1.0)
    rates = np.zeros(len(offsets))
    for shift, weight in enumerate(kernel):
        rates += weight * padded[shift:shift + len(offsets)].mean(axis=1)
    return offsets, rates


def jitter_width(time, voltage, ui, first_sample, bits, rj_rms, ber=1e-12):
    """Width (UI) of the open span where the error ratio stays below `ber`, around the best offset within half a UI."""
    if not 0 < ber < 0.5:
        raise ValueError(f"target error ratio {ber} must lie between 0 and 0.5")
    offsets, rates = jitter_rates(time, voltage, ui, first_sample, bits, rj_rms)
    below = rates < ber
    if not below.any():
        return 0.0
    inner = np.flatnonzero(np.abs(offsets) <= 0.5)
    best = int(inner[np.argmin(rates[inner])])
    if not below[best]:
        return 0.0
    left = best
    while left > 0 and below[left - 1]:
        left -= 1
    right = best
    while right < len(rates) - 1 and below[right + 1]:
        right += 1

    # ends interpolated on the logarithm of the ratio
    def edge(inside, outside):
        low, high = np.log(max(rates[inside], 1e-300)), np.log(max(rates[outside], 1e-300))
        fraction = (np.log(ber) - low) / (high - low)
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    start = edge(left, left - 1) if left > 0 else offsets[left]
    stop = edge(right, right + 1) if right < len(rates) - 1 else offsets[right]
    return float(stop - start)
