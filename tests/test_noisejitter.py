import numpy as np
import pytest

from lowstack import noisejitter
from lowstack.noisejitter import MeasurementError

UI = 400e-12
FREQUENCY = np.logspace(5, np.log10(2e10), 330)


def test_white_noise_over_the_band():
    density = np.full_like(FREQUENCY, 10e-9)
    rms = noisejitter.integrated_rms(FREQUENCY, density, 1e6, 1e10)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e10 - 1e6), rel=1e-9)


def test_one_pole_noise_against_its_integral():
    corner = 1e9
    density = 20e-9 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    expected = 20e-9 * np.sqrt(corner * (np.arctan(1e10 / corner) - np.arctan(1e6 / corner)))
    assert noisejitter.integrated_rms(FREQUENCY, density, 1e6, 1e10) == pytest.approx(expected, rel=2e-3)
    narrow = 20e-9 * np.sqrt(corner * (np.arctan(2.5) - np.arctan(1e-3)))
    assert noisejitter.integrated_rms(FREQUENCY, density, 1e6, 2.5e9) == pytest.approx(narrow, rel=2e-3)


@pytest.mark.parametrize("low, high", [(1e4, 1e10), (1e6, 3e10), (1e9, 1e6)])
def test_band_outside_the_spectrum_fails(low, high):
    with pytest.raises(MeasurementError):
        noisejitter.integrated_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-9), low, high)


def test_garbled_spectrum_fails():
    good = np.full_like(FREQUENCY, 1e-9)
    for frequency, density in [(FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, good)),
                               (FREQUENCY, -good),
                               (FREQUENCY[::-1], good),
                               (FREQUENCY[:-1], good),
                               (FREQUENCY[:1], good[:1])]:
        with pytest.raises(MeasurementError):
            noisejitter.integrated_rms(frequency, density, 1e6, 1e9)


def trapezoids(levels, rise, fall, step=0.5e-12):
    """NRZ between -0.4 V and +0.4 V with linear edges of the given 0-100 % times, centred on each UI boundary."""
    times, values = [0.0], [0.8 * levels[0] - 0.4]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            edge = rise if levels[n] > levels[n - 1] else fall
            times += [n * UI - edge / 2, n * UI + edge / 2]
            values += [0.8 * levels[n - 1] - 0.4, 0.8 * levels[n] - 0.4]
    times.append(len(levels) * UI)
    values.append(0.8 * levels[-1] - 0.4)
    time = np.arange(0.0, times[-1], step)
    return time, np.interp(time, times, values)


PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0]


def test_slews_of_linear_edges():
    time, value = trapezoids(PATTERN, rise=100e-12, fall=50e-12)
    rises, falls = noisejitter.crossing_slews(time, value, 0.0, time[-1])
    assert len(rises) == 5 and len(falls) == 5
    assert rises == pytest.approx(0.8 / 100e-12, rel=1e-3)
    assert falls == pytest.approx(0.8 / 50e-12, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(100e-12, 50e-12), (50e-12, 100e-12)])
def test_jitter_takes_the_slower_direction(rise, fall):
    time, value = trapezoids(PATTERN, rise=rise, fall=fall)
    rises, falls = noisejitter.crossing_slews(time, value, 0.0, time[-1])
    jitter = noisejitter.noise_jitter(1e-3, rises, falls)
    assert jitter == pytest.approx(1e-3 / (0.8 / 100e-12), rel=1e-3)


def test_jitter_of_unequal_slews_in_both_orders():
    assert noisejitter.noise_jitter(1e-3, [8e9, 8e9], [16e9]) == pytest.approx(0.125e-12)
    assert noisejitter.noise_jitter(1e-3, [16e9], [8e9, 8e9]) == pytest.approx(0.125e-12)


def test_missing_slews_fail():
    for rms, rises, falls in [(1e-3, [], [8e9]), (1e-3, [8e9], []), (np.nan, [8e9], [8e9]), (1e-3, [-8e9], [8e9])]:
        with pytest.raises(MeasurementError):
            noisejitter.noise_jitter(rms, rises, falls)


def test_garbled_waveform_fails():
    time, value = trapezoids(PATTERN, rise=100e-12, fall=50e-12)
    with pytest.raises(MeasurementError):
        noisejitter.crossing_slews(time, np.where(time > 2e-9, np.nan, value), 0.0, time[-1])
    with pytest.raises(MeasurementError):
        noisejitter.crossing_slews(time[::-1], value, 0.0, time[-1])
    with pytest.raises(MeasurementError):
        noisejitter.crossing_slews(time, np.full_like(time, 0.4), 0.0, time[-1])
    with pytest.raises(MeasurementError):
        noisejitter.crossing_slews(time, value[:-1], 0.0, time[-1])


def test_a_crossing_that_stalls_in_the_band_fails():
    time, value = trapezoids(PATTERN, rise=100e-12, fall=50e-12)
    # a 150 ps shelf inside the band on the first rising edge
    shelf = (time > UI + 2e-12) & (time < UI + 150e-12)
    value[shelf] = 0.02
    with pytest.raises(MeasurementError):
        noisejitter.crossing_slews(time, value, 0.0, time[-1])


LOG = """Circuit: bench
op_pad_v 0.000180442
op_mux_v 0.00014126
op_main0_v 0.522954
op_main1_v -0.522953
op_vbck_v 0.748413
"""


def test_operating_point_from_the_log():
    point = noisejitter.read_operating_point(LOG)
    assert point["op_pad_v"] == pytest.approx(0.000180442)
    assert point["op_main1_v"] == pytest.approx(-0.522953)


@pytest.mark.parametrize("log", [LOG.replace("op_vbck_v 0.748413\n", ""), LOG + "op_pad_v 0.1\n",
                                 LOG.replace("0.748413", "nan?")])
def test_missing_or_repeated_operating_point_fails(log):
    with pytest.raises(MeasurementError):
        noisejitter.read_operating_point(log)


def test_spectrum_with_two_vectors_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("1e6 1e-9 2e-9\n2e6 1e-9 2e-9\n")
    with pytest.raises(MeasurementError):
        noisejitter.read_spectrum(path)
    path.write_text("1e6 1e-9\n2e6 garbled\n")
    with pytest.raises(ValueError):
        noisejitter.read_spectrum(path)


def test_the_toggling_pattern_holds_even_high_and_odd_low():
    bits = noisejitter.toggling()
    assert len(bits) == noisejitter.SLEW_RUN_UI
    assert set(bits[0::2]) == {1} and set(bits[1::2]) == {0}
