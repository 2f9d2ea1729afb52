import numpy as np
import pytest

from lowstack.model import prbs
from lowstack.model.eye import eye_opening, fold, jitter_rates, jitter_width, opening

import waveforms

UI = 400e-12
START = 1e-9


def nrz(levels, edge, rise_delay=0.0):
    return waveforms.nrz(levels, START, edge, rise_delay, step=0.5e-12)


def measure(bits, levels, edge, rise_delay=0.0, skip=4):
    time, voltage = nrz(levels, edge, rise_delay)
    first_sample = START + (skip + 0.5) * UI
    return eye_opening(time, voltage, UI, first_sample, bits[skip:-skip])


@pytest.fixture(scope="module")
def bits():
    return prbs.prbs7(200)


def test_clean_eye(bits):
    eye = measure(bits, 0.2 * (2 * bits - 1.0), edge=0.25 * UI)
    assert eye.height_mv == pytest.approx(400, abs=0.5)
    assert eye.width_ui == pytest.approx(1.0, abs=0.002)
    assert eye.offset_ui == pytest.approx(0.0, abs=0.002)


def test_one_tap_isi(bits):
    # levels a (s[n] + alpha s[n-1]) with symbols s = +-1
    symbols = 2 * bits - 1.0
    levels = 0.2 * (symbols + 0.25 * np.concatenate([[1.0], symbols[:-1]]))
    eye = measure(bits, levels, edge=0.4 * UI)
    assert eye.height_mv == pytest.approx(2 * 200 * 0.75, abs=0.5)

    # only an edge leaving the far level crosses zero late, by edge * alpha / 2
    assert eye.width_ui == pytest.approx(1 - 0.4 * 0.25 / 2, abs=0.002)
    assert eye.offset_ui == pytest.approx(0.4 * 0.25 / 4, abs=0.002)


def test_late_rising_edge_moves_centre(bits):
    eye = measure(bits, 0.2 * (2 * bits - 1.0), edge=0.25 * UI, rise_delay=0.2 * UI)
    assert eye.width_ui == pytest.approx(0.8, abs=0.002)
    assert eye.offset_ui == pytest.approx(0.1, abs=0.002)
    assert eye.height_mv == pytest.approx(400, abs=0.5)


def test_offset_does_not_change_height(bits):
    # threshold stays at zero, so an offset closes the eye width
    levels = 0.2 * (2 * bits - 1.0) + 0.05
    eye = measure(bits, levels, edge=0.4 * UI)
    assert eye.height_mv == pytest.approx(400, abs=0.5)
    assert eye.width_ui == pytest.approx(1 - 0.4 * 0.05 / 0.2, abs=0.002)


@pytest.mark.parametrize("one_first", [True, False])
@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_levels_in_either_order(bits, one_first, worse_first):
    # isolated bits only, so their edges move away from the eye and the
    # opening is set on the flat top
    levels = 0.2 * (2 * bits - 1.0)
    inner = np.arange(10, len(bits) - 10)
    isolated = inner[(bits[inner - 1] != bits[inner]) & (bits[inner + 1] != bits[inner])]
    ones, zeros = isolated[bits[isolated] == 1], isolated[bits[isolated] == 0]
    low_ones = [ones[1], ones[4]] if one_first else [ones[-4], ones[-1]]
    high_zeros = [zeros[-4], zeros[-1]] if one_first else [zeros[1], zeros[4]]
    assert (max(low_ones) < min(high_zeros)) == one_first
    levels[low_ones] = (0.05, 0.08) if worse_first else (0.08, 0.05)
    levels[high_zeros] = (-0.01, -0.03) if worse_first else (-0.03, -0.01)
    eye = measure(bits, levels, edge=0.1 * UI)
    assert eye.height_mv == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("notch", [0.3, -0.3])
def test_widest_open_run_is_kept(bits, notch):
    # a narrow dip below zero in one "one" splits the open phases in two
    time, voltage = nrz(0.2 * (2 * bits - 1.0), 0.25 * UI)
    one = np.flatnonzero(bits[10:] == 1)[3] + 10
    centre = START + (one + 0.5 + notch) * UI
    voltage = voltage - np.interp(time, [centre - 0.02 * UI, centre, centre + 0.02 * UI], [0, 0.4, 0])
    eye = eye_opening(time, voltage, UI, START + 4.5 * UI, bits[4:-4])
    assert eye.width_ui == pytest.approx(0.79, abs=0.002)
    assert eye.offset_ui == pytest.approx(-np.sign(notch) * 0.105, abs=0.002)
    assert eye.height_mv == pytest.approx(400, abs=0.5)


@pytest.mark.parametrize("low_one, expected_height", [(-0.25, -250 + 200), (-0.02, -20 + 200)])
def test_one_below_zero_closes_the_width(bits, low_one, expected_height):
    levels = 0.2 * (2 * bits - 1.0)
    one = np.flatnonzero(bits[10:] == 1)[3] + 10
    levels[one] = low_one
    eye = measure(bits, levels, edge=0.1 * UI)
    assert eye.height_mv == pytest.approx(expected_height, abs=0.5)
    assert eye.width_ui == 0.0


def test_bad_input_fails(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), 0.25 * UI)
    window = bits[4:-4]
    first = START + 4.5 * UI
    broken = voltage.copy()
    broken[500] = np.inf
    with pytest.raises(ValueError):
        eye_opening(time, broken, UI, first, window)
    with pytest.raises(ValueError):
        eye_opening(time[::-1], voltage, UI, first, window)
    with pytest.raises(ValueError):
        eye_opening(time[:10], voltage[:10], UI, first, window)
    with pytest.raises(ValueError, match="outside"):
        eye_opening(time, voltage, UI, first, bits)
    with pytest.raises(ValueError, match="ones and zeros"):
        eye_opening(time, voltage, UI, first, np.ones(20, dtype=int))
    with pytest.raises(ValueError):
        eye_opening(time, voltage, UI, first, window * 3)
    with pytest.raises(ValueError):
        eye_opening([], [], UI, first, window)


def test_opening_matches_levels(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), 0.5 * UI)
    margin = opening(time, voltage, UI, START + 4.5 * UI, bits[4:-4], [-0.5, -0.25, 0.0, 0.25])
    assert margin == pytest.approx([0.0, 0.4, 0.4, 0.4], abs=1e-3)


def test_fold(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), 0.25 * UI)
    x, traces = fold(time, voltage, UI, START + 4.5 * UI, 50)
    assert traces.shape == (50, len(x))
    centre = np.argmin(np.abs(x))
    assert np.array_equal(traces[:, centre] > 0, bits[4:54] == 1)
    with pytest.raises(ValueError):
        fold(time, voltage, UI, START + 4.5 * UI, 500)


# random-jitter width: Q^-1(1e-12) is 7.034, so a clean eye loses 2 x 7.034 sigma

def jitter_case(bits, rise_delay=0.0, offset=0.0, rj_rms=2e-12, skip=4):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), edge=0.15 * UI, rise_delay=rise_delay)
    first_sample = START + (skip + 0.5) * UI
    return jitter_width(time, voltage + offset, UI, first_sample, bits[skip:-skip], rj_rms)


def test_jitter_width_of_clean_eye(bits):
    assert jitter_case(bits) == pytest.approx(1 - 2 * 7.034 * 2 / 400, abs=0.003)
    assert jitter_case(bits, rj_rms=4e-12) == pytest.approx(1 - 2 * 7.034 * 4 / 400, abs=0.003)


def test_jitter_width_follows_a_late_rising_edge(bits):
    # the one's start moves 0.1 UI later, so the span loses 0.1 UI on that side alone
    assert jitter_case(bits, rise_delay=0.1 * UI) == pytest.approx(0.9 - 2 * 7.034 * 2 / 400, abs=0.004)


def test_jitter_width_is_symmetric_in_offset(bits):
    up, down = jitter_case(bits, offset=0.03), jitter_case(bits, offset=-0.03)
    assert up == pytest.approx(down, abs=0.003)
    assert up < jitter_case(bits) - 0.01


def test_jitter_rates_fall_towards_the_centre(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), edge=0.15 * UI)
    offsets, rates = jitter_rates(time, voltage, UI, START + 4.5 * UI, bits[4:-4], 2e-12)
    assert rates[np.argmin(np.abs(offsets))] < 1e-30
    # three quarters of a UI out, a bit is judged on its neighbour, which differs about half the time
    assert 0.3 < rates[0] < 0.8 and 0.3 < rates[-1] < 0.8


def test_jitter_width_of_inverted_bits_is_zero(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), edge=0.15 * UI)
    assert jitter_width(time, voltage, UI, START + 4.5 * UI, 1 - bits[4:-4], 2e-12) == 0.0


def test_jitter_width_refuses_garbled_input(bits):
    time, voltage = nrz(0.2 * (2 * bits - 1.0), edge=0.15 * UI)
    window = bits[4:-4]
    with pytest.raises(ValueError):
        jitter_width(time, voltage, UI, START + 4.5 * UI, window, 0.0)
    with pytest.raises(ValueError):
        jitter_width(time, voltage, UI, START + 4.5 * UI, window, 2e-12, ber=0.7)
    with pytest.raises(ValueError):
        jitter_width(time, voltage, UI, START + 4.5 * UI, np.append(window, 2), 2e-12)
    with pytest.raises(ValueError):
        jitter_width(time[:100], voltage[:100], UI, START + 4.5 * UI, window, 2e-12)
    broken = voltage.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        jitter_width(time, broken, UI, START + 4.5 * UI, window, 2e-12)
