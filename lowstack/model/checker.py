import math
from dataclasses import dataclass

import numpy as np

ALIGN_BITS = 32
STEPS = 32
MAX_ERROR_FRACTION = 0.25


@dataclass
class CheckResult:
    errors: int
    compared: int
    latency: int
    phase: float
    first_bit: int
    first_sample: float


def check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise ValueError("time and voltage must be 1-D arrays of one length")
    if len(time) < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis is not increasing")
    return time, voltage


def check_bits(
    time,
    voltage,
    ui,
    clock_start,
    reference,
    pulse_span,
    window_start=None,
    max_latency=100,
    min_bits=127,
):
    """Compare the far-end differential voltage with the bits as sent.

    Reference bit n is sampled at clock_start + (latency + phase + n) * ui,
    where latency (whole UI) and phase (fraction of a UI) are found here: the
    alignment with the fewest decision errors, sampled at the middle of the
    open part of the eye. window_start is the first sampling instant compared,
    in UI after clock_start. It defaults to latency + phase + pulse_span and
    must not be earlier, because the bits ahead of the reference still
    disturb the far end until then.
    """
    time, voltage = check_waveform(time, voltage)
    reference = np.asarray(reference)
    if reference.ndim != 1 or not np.all((reference == 0) | (reference == 1)):
        raise ValueError("reference must be a 1-D sequence of 0 and 1")
    if ui <= 0 or pulse_span < 0 or max_latency < 0:
        raise ValueError("ui must be positive, pulse_span and max_latency not negative")
    if clock_start < time[0]:
        raise ValueError("clock starts before the waveform")

    # resample at ui / STEPS from the clock start
    step = ui / STEPS
    grid = clock_start + step * np.arange(int((time[-1] - clock_start) / step) + 1)
    samples = np.interp(grid, time, voltage)
    reference = reference.astype(bool)

    # alignment search over latency and phase
    offsets = np.arange((max_latency + 1) * STEPS)
    first = math.ceil(pulse_span)
    last = min(len(reference), (len(grid) - 1 - offsets[-1]) // STEPS + 1)
    if last - first < ALIGN_BITS:
        raise ValueError(
            f"waveform too short to align: {max(last - first, 0)} bits after the pulse span, "
            f"{ALIGN_BITS} needed with max_latency {max_latency}"
        )
    bits = np.arange(first, last)
    decided = samples[offsets[:, None] + STEPS * bits[None, :]] > 0
    errors = np.count_nonzero(decided != reference[bits][None, :], axis=1)
    best = errors.min()
    if best > MAX_ERROR_FRACTION * len(bits):
        raise ValueError(f"no alignment with the reference: best {best} errors in {len(bits)} bits")
    matches = np.flatnonzero(errors == best)
    if matches[-1] - matches[0] >= STEPS:
        raise ValueError("alignment is ambiguous: two latencies fit the reference equally")

    # eye centre from the open phases, else the middle of the best run
    levels = samples[offsets[:, None] + STEPS * bits[None, :]]
    ones, zeros = reference[bits], ~reference[bits]
    if ones.any() and zeros.any():
        opening = levels[:, ones].min(axis=1) - levels[:, zeros].max(axis=1)
    else:
        opening = np.full(len(offsets), -np.inf)
    centre = _middle_of_run(opening > 0, np.argmax(opening)) if opening.max() > 0 else _middle_of_run(
        errors == best, matches[0]
    )
    latency, phase = divmod(int(centre), STEPS)
    phase /= STEPS

    # compare window
    earliest = latency + phase + pulse_span
    if window_start is None:
        window_start = earliest
    elif window_start < earliest - 1e-9:
        raise ValueError(
            f"compare window starts at {window_start:.2f} UI, before latency + pulse span = {earliest:.2f} UI"
        )
    first_bit = math.ceil(window_start - latency - phase - 1e-9)
    sample_times = clock_start + (latency + phase + np.arange(first_bit, len(reference))) * ui
    sample_times = sample_times[sample_times <= time[-1]]
    compared = len(sample_times)
    if compared < min_bits:
        raise ValueError(f"only {max(compared, 0)} bits in the compare window, {min_bits} needed")
    decided = np.interp(sample_times, time, voltage) > 0
    errors = int(np.count_nonzero(decided != reference[first_bit : first_bit + compared]))
    return CheckResult(errors, compared, latency, phase, first_bit, float(sample_times[0]))


def _middle_of_run(flags, inside):
    """Middle index of the run of true flags that contains index `inside`."""
    start = inside
    while start > 0 and flags[start - 1]:
        start -= 1
    stop = inside
    while stop < len(flags) - 1 and flags[stop + 1]:
        stop += 1
    return (start + stop) // 2
