from pathlib import Path

import numpy as np
import pytest

from lowstack.evenodd import UI, average_view, crossings, even_odd, figures, phases, read_settings
from waveforms import nrz


def duty_wave(even_share, pattern, periods=12, edge=60e-12, swing=0.4, rise_delay=0.0):
    """1010 wave whose even UI lasts 2 * even_share UI, even bits 1 for 8'h55 and 0 for 8'hAA."""
    step = 0.5e-12
    time = np.arange(0, periods * 2 * UI, step)
    even = 2 * even_share * UI
    phase = np.mod(time, 2 * UI)
    level_even = swing if pattern == 0x55 else -swing
    corners_time, corners_level = [0.0], [level_even]
    for period in range(periods):
        base = period * 2 * UI
        delay_even_end = 0.0 if pattern == 0x55 else rise_delay
        delay_odd_end = rise_delay if pattern == 0x55 else 0.0
        end_even = base + even + delay_even_end
        end_odd = base + 2 * UI + delay_odd_end
        corners_time += [end_even - edge / 2, end_even + edge / 2, end_odd - edge / 2, end_odd + edge / 2]
        corners_level += [level_even, -level_even, -level_even, level_even]
    return time, np.interp(time, corners_time, corners_level)


def test_crossing_directions():
    time, value = nrz([0, 0, 1, 1, 0, 1], 0.0, 40e-12)
    times, directions = crossings(time, value - 0.5)
    assert list(directions) == [1, -1, 1]
    assert np.allclose(times, [2 * UI, 4 * UI, 5 * UI], atol=1e-13)


@pytest.mark.parametrize("share", [0.47, 0.5, 0.53])
@pytest.mark.parametrize("pattern", [0x55, 0xAA])
def test_known_mismatch(share, pattern):
    time, value = duty_wave(share, pattern)
    # the even UI is 2 * share UI and the odd one 2 * (1 - share) UI
    assert even_odd(time, value, 1e-9, 9e-9, pattern) == pytest.approx(4 * share - 2, abs=1e-4)


def test_sign_follows_pattern():
    # the same waveform read as the other byte swaps even and odd
    time, value = duty_wave(0.47, 0x55)
    assert even_odd(time, value, 1e-9, 9e-9, 0x55) == pytest.approx(-0.12, abs=1e-4)
    assert even_odd(time, value, 1e-9, 9e-9, 0xAA) == pytest.approx(0.12, abs=1e-4)


def test_rise_skew_cancels_over_both_bytes():
    skew = 10e-12
    readings = [even_odd(*duty_wave(0.48, pattern, rise_delay=skew), 1e-9, 9e-9, pattern)
                for pattern in (0x55, 0xAA)]
    assert readings[0] != pytest.approx(readings[1], abs=0.01)
    assert (readings[0] + readings[1]) / 2 == pytest.approx(-0.08, abs=1e-4)


@pytest.mark.parametrize("pattern", [0x55, 0xAA])
def test_average_of_limited_wave(pattern):
    time, value = duty_wave(0.46, pattern, edge=1e-12)
    assert average_view(time, value, 1e-9, 9e-9, pattern) == pytest.approx(-0.16, abs=0.002)


def test_average_with_given_amplitude():
    time, value = duty_wave(0.52, 0x55, edge=1e-12, swing=0.2)
    assert average_view(time, value, 1e-9, 9e-9, 0x55, amplitude=0.4) == pytest.approx(0.04, abs=0.001)
    with pytest.raises(ValueError):
        average_view(time, value, 1e-9, 9e-9, 0x55, amplitude=0.0)


def test_average_is_scaled_by_swing_not_level():
    time, value = duty_wave(0.52, 0x55, edge=1e-12, swing=0.2)
    assert average_view(time, value, 1e-9, 9e-9, 0x55) == pytest.approx(0.08, abs=0.002)


def share_of(code):
    # crossing null at code 26.3, 0.01 UI of even-to-odd mismatch a code
    return 0.5 + 0.0025 * (code - 26.3)


def dcc_run(trials, trained_shares, order=(0xAA, 0x55), step=1e-12):
    """A dcc bench waveform: sixteen decision windows at the trial and check codes, then the two trained windows."""
    first, decision, window = 56e-9, 32e-9, 6.4e-9
    settings = dict(window=window, trials=trials, code_55=26, code_aa=25,
                    readings=[first + index * decision for index in range(16)])
    segments = []
    for index, (code, reading) in enumerate(zip(trials, settings["readings"])):
        pattern = 0x55 if index < 8 else 0xAA
        segments.append((reading - window - 0.8e-9, reading + 0.8e-9, share_of(code), pattern))
    start = first + 15 * decision + 20e-9
    for pattern in order:
        name = "window_55" if pattern == 0x55 else "window_aa"
        settings[name] = start
        segments.append((start - 0.8e-9, start + window + 0.8e-9, trained_shares[pattern], pattern))
        start += window + 2e-9
    time = np.arange(0, start + 1e-9, step)
    tx = np.zeros_like(time)
    for begin, end, share, pattern in segments:
        periods = int(np.ceil(end / (2 * UI))) + 1
        wave_time, wave = duty_wave(share, pattern, periods=periods, edge=40e-12)
        inside = (time >= begin) & (time <= end)
        tx[inside] = np.interp(time[inside], wave_time, wave)
    values = np.column_stack((tx, tx, np.full_like(tx, 0.4)))
    return time, values, settings


@pytest.mark.parametrize("order", [(0xAA, 0x55), (0x55, 0xAA)])
def test_dcc_figures(order):
    trials = [16, 24, 28, 26, 27, 25, 25, 27, 16, 24, 28, 26, 25, 24, 24, 26]
    # a rise skew makes the two bytes read 0.004 UI apart; their mean is that of code 26
    shares = {0x55: share_of(26) + 0.001, 0xAA: share_of(26) - 0.001}
    result = figures(*dcc_run(trials, shares, order))
    assert result["crossing_55_ui"] == pytest.approx(-0.003 + 0.004, abs=2e-4)
    assert result["crossing_aa_ui"] == pytest.approx(-0.003 - 0.004, abs=2e-4)
    assert result["crossing_even_odd_ui"] == pytest.approx(-0.003, abs=2e-4)
    assert result["even_odd_ui"] == pytest.approx(0.003, abs=2e-4)
    assert result["ui_per_code"] == pytest.approx(0.01, rel=0.02)
    assert result["crossing_null_code"] == pytest.approx(26.3, abs=0.05)
    assert result["detector_null_code"] == 26.0
    assert result["detector_null_gap_ui"] == pytest.approx(-0.003, abs=5e-4)
    assert result["pad_average_null_gap_ui"] == pytest.approx(0, abs=1e-3)
    assert result["detector_view_gap_ui"] == pytest.approx(0, abs=1e-3)


def test_dcc_figures_refuse_a_wrong_sign():
    trials = [16, 24, 28, 26, 27, 25, 25, 27, 16, 24, 28, 26, 25, 24, 24, 26]
    time, values, settings = dcc_run(trials, {0x55: 0.5, 0xAA: 0.5})
    values[:, 0] = -values[:, 0]
    with pytest.raises(ValueError):
        figures(time, values, settings)


def test_settings_missing_or_doubled():
    log = "\n".join(f"{name} = 1" for name in ("window_aa", "window_55", "window", "code_55", "code_aa", "cpu_s"))
    log += "\n" + "\n".join(f"trial{index} = {16 + index}\nreading{index} = {index}e-8" for index in range(16))
    settings = read_settings(log)
    assert settings["trials"] == list(range(16, 32))
    assert settings["readings"] == pytest.approx([index * 1e-8 for index in range(16)])
    with pytest.raises(RuntimeError):
        read_settings(log.replace("trial15 = 31", ""))
    with pytest.raises(RuntimeError):
        read_settings(log + "\nwindow = 2")
    # the CPU seconds that the deck prints are required, and the control language's unspaced form is refused
    with pytest.raises(RuntimeError):
        read_settings(log.replace("cpu_s = 1", "cpu_s=1"))


def test_case_file():
    data = np.loadtxt(Path(__file__).parent / "cases" / "evenodd_45.txt")
    # 45 % even share: even UI 0.9 UI and odd 1.1 UI
    assert even_odd(data[:, 0], data[:, 1], 1e-9, 9e-9, 0x55) == pytest.approx(-0.2, abs=1e-3)


def test_missing_window_fails():
    time, value = duty_wave(0.5, 0x55)
    with pytest.raises(ValueError):
        even_odd(time, value, 20e-9, 30e-9, 0x55)


def test_flat_input_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        even_odd(time, np.zeros_like(time), 1e-9, 9e-9, 0x55)
    with pytest.raises(ValueError):
        average_view(time, np.zeros_like(time), 1e-9, 9e-9, 0x55)


def test_garbled_input_fails():
    time, value = duty_wave(0.5, 0x55)
    garbled = value.copy()
    garbled[(time > 3.55e-9) & (time < 4.05e-9)] = 0.4  # an odd bit lost
    with pytest.raises(ValueError):
        even_odd(time, garbled, 1e-9, 9e-9, 0x55)
    with pytest.raises(ValueError):
        even_odd(time, np.where(time > 5e-9, np.nan, value), 1e-9, 9e-9, 0x55)
    with pytest.raises(ValueError):
        even_odd(time[::-1], value, 1e-9, 9e-9, 0x55)
    with pytest.raises(KeyError):
        even_odd(time, value, 1e-9, 9e-9, 0x5A)
