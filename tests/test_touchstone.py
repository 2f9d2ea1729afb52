import numpy as np
import pytest
import skrf

from lowstack import lanebench
from lowstack.model import channel as channels
from lowstack.model import link, touchstone
from lowstack.model.touchstone import ChannelRefused

CASES = touchstone.Path(__file__).resolve().parent / "cases"
PORTS = "1,3,2,4"


def quiet(message):
    pass


def refused(path, ports=PORTS):
    with pytest.raises(ChannelRefused) as caught:
        touchstone.load(path, ports, say=quiet)
    return str(caught.value)


@pytest.mark.parametrize("name, loss", [("4db", 4.0), ("14db", 14.0), ("20db", 20.0)])
def test_project_file_is_accepted_with_its_loss(name, loss):
    line, fitter = touchstone.load(CASES / f"channel{name}.s4p", PORTS, say=quiet)
    assert touchstone.fitted_loss(fitter) == pytest.approx(loss, abs=0.05)
    assert line.loss == pytest.approx(loss, abs=0.01)
    assert line.delay == pytest.approx(channels.make_channel(loss).delay, rel=1e-4)


def test_project_files_match_their_generator(tmp_path):
    for path in touchstone.write_project(tmp_path):
        committed = (CASES / path.name).read_text().splitlines()
        assert committed[1:] == path.read_text().splitlines()[1:], path.name


def test_reversed_direction_and_two_port_give_the_same_loss(tmp_path):
    _, forward = touchstone.load(CASES / "channel14db.s4p", PORTS, say=quiet)
    _, backward = touchstone.load(CASES / "channel14db.s4p", "2,4,1,3", say=quiet)
    assert touchstone.fitted_loss(backward) == pytest.approx(touchstone.fitted_loss(forward), abs=0.02)

    # the differential pair reduced to two ports at 100 ohm
    network = touchstone.read(CASES / "channel14db.s4p")
    half = touchstone.differential(network, (1, 3, 2, 4))
    pair = skrf.Network(frequency=half.frequency, s=half.s, z0=100.0)
    pair.write_touchstone(str(tmp_path / "pair"))
    _, reduced = touchstone.load(tmp_path / "pair.s2p", None, say=quiet)
    assert touchstone.fitted_loss(reduced) == pytest.approx(14.0, abs=0.05)


def test_halved_through_terms_add_6_db(tmp_path):
    half = touchstone.differential(touchstone.read(CASES / "channel14db.s4p"), (1, 3, 2, 4))
    s = half.s.copy()
    s[:, 1, 0] /= 2
    s[:, 0, 1] /= 2
    pair = skrf.Network(frequency=half.frequency, s=s, z0=100.0)
    pair.write_touchstone(str(tmp_path / "halved"))
    line, fitter = touchstone.load(tmp_path / "halved.s2p", None, say=quiet)
    assert line.loss == pytest.approx(14.0 + 20 * np.log10(2), abs=0.02)
    assert touchstone.fitted_loss(fitter) == pytest.approx(line.loss, abs=0.05)


def test_garbled_file_is_refused():
    assert refused(CASES / "garbled.s4p").startswith("readable:")


def test_missing_file_is_refused(tmp_path):
    assert refused(tmp_path / "none.s4p").startswith("readable:")


def test_short_span_is_refused():
    assert refused(CASES / "short_span.s4p").startswith("span:")


def test_active_file_is_refused():
    assert refused(CASES / "active.s4p").startswith("passivity:")


def test_acausal_file_is_refused():
    assert refused(CASES / "acausal.s4p").startswith("causality:")


def test_four_port_needs_its_port_order():
    assert refused(CASES / "channel14db.s4p", None).startswith("port order:")
    assert refused(CASES / "channel14db.s4p", "1,3,2").startswith("port order:")
    assert refused(CASES / "channel14db.s4p", "1,1,2,4").startswith("port order:")


def test_port_order_without_a_through_path_is_refused():
    assert refused(CASES / "channel14db.s4p", "1,2,3,4").startswith("port order:")


def test_causality_share_is_small_for_a_line_and_large_reversed():
    half = touchstone.differential(touchstone.read(CASES / "channel14db.s4p"), (1, 3, 2, 4))
    assert touchstone.acausal_share(half, touchstone.phase_delay(half)) < 1e-3
    reversed_line = skrf.Network(frequency=half.frequency, s=np.conj(half.s), z0=50.0)
    assert touchstone.acausal_share(reversed_line, touchstone.phase_delay(reversed_line)) > 0.5


def test_model_takes_a_fitted_file_channel(tmp_path):
    path = touchstone.prepare(CASES / "channel14db.s4p", PORTS, tmp_path)
    frequency = np.array([1e8, 1.25e9, 3e9])
    model = link.LinkModel.nominal()
    own = model.transfer("14db", frequency)
    fitted = model.transfer(str(path), frequency)
    assert np.abs(fitted / own - 1).max() < 0.01
    assert "touchstone_channel" in (tmp_path / "channel.sp").read_text()


def test_project_channels_keep_their_line():
    frequency = np.array([1e8, 1.25e9])
    for name, loss in link.CHANNELS.items():
        assert np.allclose(link.channel_abcd(name, frequency), link.line_abcd(frequency, channels.length_for_loss(loss)))
    with pytest.raises(link.ModelError):
        link.channel_abcd("nokit", frequency)


def test_lane_on_the_14_db_file_runs_as_long_as_lane14(tmp_path):
    path = touchstone.prepare(CASES / "channel14db.s4p", PORTS, tmp_path)
    settings = lanebench.file_settings(path)
    assert settings["run_ui"] == lanebench.LANE_RUN_UI["14db"]
    assert settings["mode"] == "long"
    assert settings["loss_db"] == pytest.approx(14.0, abs=0.01)
