import numpy as np
import pytest

from lowstack.model import prbs
from lowstack.model.checker import check_bits
from lowstack.model.waveform import read_wrdata

import waveforms

UI = 400e-12
CLOCK_START = 2e-9
LATENCY = 37.3
SPAN = 16
JUNK = 45


def nrz(levels, start, edge=0.3 * UI, rise_delay=0.0):
    return waveforms.nrz(levels, start, edge, rise_delay, step=1e-12)


def far_end(reference, amplitude=0.1, noise=0.005, flip=(), rise_delay=0.0):
    """Junk bits, then the reference from CLOCK_START + LATENCY UI."""
    generator = np.random.default_rng(7)
    sent = np.array(reference, dtype=int)
    for index in flip:
        sent[index] ^= 1
    bits = np.concatenate([generator.integers(0, 2, JUNK), sent])
    start = CLOCK_START + (LATENCY - JUNK) * UI
    time, voltage = nrz(amplitude * (2 * bits - 1.0), start, rise_delay=rise_delay)
    return time, voltage + noise * generator.standard_normal(len(time))


@pytest.fixture(scope="module")
def reference():
    return prbs.prbs7(300)


def test_known_latency_and_phase(reference):
    result = check_bits(*far_end(reference), UI, CLOCK_START, reference, SPAN)
    assert result.errors == 0
    assert result.latency == 37
    assert result.phase == pytest.approx(0.8, abs=1.5 / 32)
    assert result.first_bit == 16
    assert result.compared == 300 - 16
    expected = CLOCK_START + (LATENCY + 0.5 + 16) * UI
    assert result.first_sample == pytest.approx(expected, abs=0.05 * UI)


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_phase_follows_rising_edge(reference, shift):
    # a late rising edge moves the open part of the eye, and its centre, late by half the shift
    waveform = far_end(reference, rise_delay=shift * UI)
    result = check_bits(*waveform, UI, CLOCK_START, reference, SPAN)
    assert result.errors == 0
    assert result.latency == 37
    assert result.phase == pytest.approx(0.8 + shift / 2, abs=1.5 / 32)


def test_counts_flipped_bits_in_window_only(reference):
    waveform = far_end(reference, flip=(5, 150, 151, 290))
    result = check_bits(*waveform, UI, CLOCK_START, reference, SPAN)
    assert result.errors == 3
    assert result.latency == 37


def test_early_window_is_refused(reference):
    waveform = far_end(reference)
    with pytest.raises(ValueError, match="before latency"):
        check_bits(*waveform, UI, CLOCK_START, reference, SPAN, window_start=LATENCY + SPAN - 1)
    result = check_bits(*waveform, UI, CLOCK_START, reference, SPAN, window_start=LATENCY + SPAN + 4)
    assert result.first_bit == 20
    assert result.errors == 0


def test_too_few_bits_fails(reference):
    short = reference[:140]
    waveform = far_end(short)
    with pytest.raises(ValueError, match="124 bits in the compare window"):
        check_bits(*waveform, UI, CLOCK_START, short, SPAN, max_latency=60)
    with pytest.raises(ValueError, match="too short to align"):
        check_bits(*waveform, UI, CLOCK_START, short, SPAN, max_latency=140)


def test_inverted_signal_does_not_align(reference):
    time, voltage = far_end(reference)
    with pytest.raises(ValueError, match="no alignment"):
        check_bits(time, -voltage, UI, CLOCK_START, reference, SPAN)


def test_noise_does_not_align(reference):
    time = np.arange(0, 150e-9, 10e-12)
    voltage = 0.1 * np.random.default_rng(3).standard_normal(len(time))
    with pytest.raises(ValueError, match="no alignment"):
        check_bits(time, voltage, UI, CLOCK_START, reference, SPAN)


def test_periodic_reference_is_ambiguous():
    reference = np.tile([1, 0], 150)
    with pytest.raises(ValueError, match="ambiguous"):
        check_bits(*far_end(reference), UI, CLOCK_START, reference, SPAN)


def test_garbled_waveform_fails(reference):
    time, voltage = far_end(reference)
    broken = voltage.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        check_bits(time, broken, UI, CLOCK_START, reference, SPAN)
    with pytest.raises(ValueError):
        check_bits(time[::-1], voltage, UI, CLOCK_START, reference, SPAN)
    with pytest.raises(ValueError):
        check_bits(time, voltage[:-1], UI, CLOCK_START, reference, SPAN)
    with pytest.raises(ValueError):
        check_bits([], [], UI, CLOCK_START, reference, SPAN)
    with pytest.raises(ValueError):
        check_bits(time, voltage, UI, CLOCK_START, reference * 2, SPAN)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_pairs(tmp_path):
    path = write(tmp_path / "a.txt", " 0.0 1.0 0.0 -1.0\n 1e-12 2.0 1e-12 -2.0\n 2e-12 3.0 2e-12 -3.0\n")
    time, values = read_wrdata(path)
    assert np.array_equal(time, [0.0, 1e-12, 2e-12])
    assert np.array_equal(values[:, 0], [1.0, 2.0, 3.0])
    assert np.array_equal(values[:, 1], [-1.0, -2.0, -3.0])


def test_wrdata_single_scale(tmp_path):
    path = write(tmp_path / "a.txt", "0 1 -1\n1e-12 2 -2\n")
    time, values = read_wrdata(path, single_scale=True)
    assert values.shape == (2, 2)
    assert values[1, 1] == -2


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n\n", "no data"),
        ("0 1\n1e-12 abc\n", "non-numeric"),
        ("time v(out)\n0 1\n1e-12 2\n", "non-numeric"),
        ("0 1\n1e-12 2 3\n", "columns"),
        ("0 1\n2e-12 2\n1e-12 3\n", "not increasing"),
        ("0 1\n0 2\n", "not increasing"),
        ("0 1\n", "not increasing"),
        ("0 1 0 5\n1e-12 2 2e-12 6\n", "one time axis"),
        ("0 1 2\n1e-12 2 3\n", "pairs"),
        ("0 nan\n1e-12 2\n", "not finite"),
    ],
)
def test_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path / "bad.txt", text))


def test_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_wrdata_repeated_instant_keeps_the_later_sample(tmp_path):
    time, values = read_wrdata(write(tmp_path / "repeat.txt", "0 1\n1e-12 2\n1e-12 3\n2e-12 4\n"))
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(values[:, 0]) == [1, 3, 4]
