import numpy as np
import pytest

from lowstack import ripple
from lowstack.ripple import MeasurementError

UI = 400e-12
PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1]


def nrz(levels, phase=0.3 * UI, edge=60e-12, step=1e-12, moves=None):
    """NRZ of +-0.4 V whose boundary n crosses zero at n UI + phase + moves[n]."""
    moves = moves if moves is not None else np.zeros(len(levels))
    times, values = [0.0], [0.8 * levels[0] - 0.4]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            centre = n * UI + phase + moves[n]
            times += [centre - edge / 2, centre + edge / 2]
            values += [0.8 * levels[n - 1] - 0.4, 0.8 * levels[n] - 0.4]
    times.append((len(levels) + 1) * UI)
    values.append(0.8 * levels[-1] - 0.4)
    time = np.arange(0.0, times[-1], step)
    return time, np.interp(time, times, values)


def boundaries(levels):
    return [n for n in range(1, len(levels)) if levels[n] != levels[n - 1]]


def test_crossings_of_known_edges():
    time, value = nrz(PATTERN)
    times, directions = ripple.pad_crossings(time, value, 0.0, time[-1])
    expected = [n * UI + 0.3 * UI for n in boundaries(PATTERN)]
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(directions) == [1 if PATTERN[n] else -1 for n in boundaries(PATTERN)]


def test_crossings_outside_the_window_are_left_out():
    time, value = nrz(PATTERN)
    times, _ = ripple.pad_crossings(time, value, 5 * UI, 12 * UI)
    assert all(5 * UI <= moment <= 12 * UI for moment in times)
    assert len(times) == len([n for n in boundaries(PATTERN) if 5 <= n + 0.3 <= 12])


def test_a_glitch_fails():
    time, value = nrz(PATTERN)
    glitch = (time > 3.6 * UI) & (time < 3.7 * UI)
    value[glitch] = -value[glitch]
    with pytest.raises(MeasurementError):
        ripple.pad_crossings(time, value, 0.0, time[-1])


def test_garbled_waveform_fails():
    time, value = nrz(PATTERN)
    for args in [(time, np.where(time > 2e-9, np.nan, value), 0.0, time[-1]),
                 (time[::-1], value, 0.0, time[-1]),
                 (time, value[:-1], 0.0, time[-1]),
                 (time, value, 0.0, 2 * time[-1]),
                 (time, np.full_like(time, 0.4), 0.0, time[-1])]:
        with pytest.raises(MeasurementError):
            ripple.pad_crossings(*args)


def moved(even, odd):
    moves = np.array([even if n % 2 == 0 else odd for n in range(len(PATTERN))])
    time, value = nrz(PATTERN, moves=moves)
    return ripple.pad_crossings(time, value, 0.0, time[-1])


def test_shifts_split_and_peak_to_peak_of_known_moves():
    reference = moved(0.0, 0.0)
    shifts = ripple.paired_shifts(reference, moved(2e-12, -1e-12))
    parity = np.array([n % 2 for n in boundaries(PATTERN)])
    assert shifts == pytest.approx(np.where(parity == 0, 2e-12, -1e-12), abs=1e-15)
    assert ripple.peak_to_peak(shifts) == pytest.approx(3e-12, abs=1e-15)
    assert ripple.even_odd_split(reference[0], shifts) == pytest.approx(3e-12, abs=1e-15)


def test_split_and_peak_to_peak_in_the_other_order():
    reference = moved(0.0, 0.0)
    shifts = ripple.paired_shifts(reference, moved(-1e-12, 2e-12))
    assert ripple.peak_to_peak(shifts) == pytest.approx(3e-12, abs=1e-15)
    assert ripple.even_odd_split(reference[0], shifts) == pytest.approx(-3e-12, abs=1e-15)


def test_a_common_move_gives_no_split():
    reference = moved(0.0, 0.0)
    shifts = ripple.paired_shifts(reference, moved(1.5e-12, 1.5e-12))
    assert ripple.even_odd_split(reference[0], shifts) == pytest.approx(0.0, abs=1e-15)
    assert ripple.peak_to_peak(shifts) == pytest.approx(0.0, abs=1e-15)


def test_sine_move_gives_twice_its_amplitude():
    period = 8 * UI
    levels = [n % 2 for n in range(64)]
    centre = np.arange(64) * UI + 0.3 * UI
    moves = 2e-12 * np.sin(2 * np.pi * centre / period + 0.4)
    reference = ripple.pad_crossings(*nrz(levels), 0.0, 64 * UI)
    rippled = ripple.pad_crossings(*nrz(levels, moves=moves), 0.0, 64 * UI)
    swing = ripple.peak_to_peak(ripple.paired_shifts(reference, rippled))
    # eight samples a period, so the peaks are met within cos(22.5 degrees)
    assert 2 * 2e-12 * np.cos(np.pi / 8) - 1e-15 <= swing <= 4e-12 + 1e-15


def test_parity_holds_for_crossings_near_a_ui_boundary():
    index = np.arange(40)
    wobble = np.where(index % 3 == 0, -0.02, 0.02) * UI
    times = index * UI + wobble
    assert list(ripple.parities(times)) == list(index % 2)


def test_unpaired_crossings_fail():
    reference = moved(0.0, 0.0)
    times, directions = reference
    with pytest.raises(MeasurementError):
        ripple.paired_shifts(reference, (np.delete(times, 4), np.delete(directions, 4)))
    with pytest.raises(MeasurementError):
        ripple.paired_shifts(reference, (times + 0.3 * UI, directions))
    with pytest.raises(MeasurementError):
        ripple.paired_shifts(reference, (times, -directions))
    with pytest.raises(MeasurementError):
        ripple.paired_shifts(reference, (times[:1], directions[:1]))


def test_too_few_shifts_fail():
    with pytest.raises(MeasurementError):
        ripple.peak_to_peak([1e-12])
    with pytest.raises(MeasurementError):
        ripple.peak_to_peak([1e-12, np.nan])
    with pytest.raises(MeasurementError):
        ripple.even_odd_split([0.3 * UI, 1.3 * UI, 2.3 * UI], [0.0, 1e-12, 0.0])


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0), (-3.0, 4.0)])
def test_quadrature_amplitude(first, second):
    assert ripple.quadrature_amplitude(first, second) == pytest.approx(5.0)


def test_ripple_wave():
    assert ripple.ripple_wave(1.14, 1.25e9, 90) == "sin(1.1400 0.02 1.250000e+09 0 0 90)"
    assert ripple.RIPPLE_MVPP == pytest.approx(40.0)
