import numpy as np
import pytest

from lowstack.model import channel

LOSSES = [4.0, 14.0, 20.0]


@pytest.fixture(scope="module", params=LOSSES, ids=["4db", "14db", "20db"])
def line(request):
    return channel.make_channel(request.param)


def test_loss_at_nyquist(line):
    network = line.network
    index = np.argmin(np.abs(network.f - channel.NYQUIST))
    assert network.f[index] == channel.NYQUIST
    assert network.s_db[index, 1, 0] == pytest.approx(-line.loss, abs=0.1)


def test_grid_reaches_20ghz_from_dc(line):
    assert line.network.f[0] == 0
    assert line.network.f[-1] >= 20e9


def test_passive_and_reciprocal(line):
    s = line.network.s
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])
    assert np.all(np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2 <= 1 + 1e-9)


def test_loss_rises_with_frequency(line):
    loss = -line.network.s_db[1:, 1, 0]
    assert np.all(np.diff(loss) > 0)


def test_nothing_before_the_delay(line):
    time, voltage = channel.pulse_response(line)
    cursor = voltage.max()
    early = time < 100e-12 + line.delay
    assert np.abs(voltage[early]).max() < 0.01 * cursor

    # the main cursor must follow within a few UI of the delay
    assert 100e-12 + line.delay < time[np.argmax(voltage)] < 100e-12 + line.delay + 4 * channel.UNIT_INTERVAL


def test_pulse_span(line):
    # the lane's compare window starts this many UI after the first bit
    expected = {4.0: 5, 14.0: 16, 20.0: 26}[line.loss]
    assert channel.pulse_span(line) == expected
    assert channel.pulse_span(line, fraction=0.005) > expected


def test_fit_holds_dc_gain(line):
    fitter = channel.fit(line)
    time, voltage = channel.pulse_response(line)
    dc_error = abs(fitter.get_model_response(1, 0, np.array([0.0]))[0] - line.network.s[0, 1, 0])
    assert dc_error / 2 < 0.01 * voltage.max()


def test_spice_pulse_matches_fft(line, tmp_path):
    time, voltage = channel.pulse_response(line)
    spice_time, spice_voltage = channel.simulate_pulse(line.loss, tmp_path)
    assert spice_time[-1] > 100e-12 + line.delay + 20 * channel.UNIT_INTERVAL
    within = time <= spice_time[-1]
    error = np.interp(time[within], spice_time, spice_voltage) - voltage[within]
    assert np.abs(error).max() < 0.02 * voltage.max()


def test_spice_pulse_with_pads(line, tmp_path):
    # pads at both ends reflect, which checks the reflection terms of the fit
    time, voltage = channel.pulse_response(line, pad=200e-15)
    spice_time, spice_voltage = channel.simulate_pulse(line.loss, tmp_path, pad=200e-15)
    bare = channel.pulse_response(line)[1]
    assert np.abs(voltage - bare).max() > 0.02 * voltage.max()
    within = time <= spice_time[-1]
    error = np.interp(time[within], spice_time, spice_voltage) - voltage[within]
    assert np.abs(error).max() < 0.02 * voltage.max()


def test_spice_subcircuit_ports(tmp_path):
    name = channel.write_spice(4.0, tmp_path / "line.sp", name="board")
    text = (tmp_path / "line.sp").read_text()
    assert name == "board"
    assert ".subckt board INP INN OUTP OUTN REF" in text
    assert text.count("rel=10") == 2
