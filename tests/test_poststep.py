import numpy as np
import pytest

from lowstack import poststep
from lowstack.poststep import MeasurementError

STEP = 2e-12
TIME = np.arange(0, 60e-9, STEP)
AT = 20e-9
WINDOW = 30e-9
STEPS = [("first", AT, "post", 8)]


def clock(amplitude, sag=0.0, recovery=10e-9):
    """Differential 1.25 GHz square-ish clock whose amplitude sags by `sag` at AT and recovers."""
    shape = np.tanh(np.sin(2 * np.pi * TIME / poststep.PERIOD) * 8) / np.tanh(8)
    envelope = np.where(TIME >= AT, 1 - sag * np.exp(-(TIME - AT) / recovery), 1.0)
    return amplitude / 2 * envelope * shape


def pads(amplitude, sag=0.0, recovery=10e-9):
    """NRZ at the UI, alternating in pairs so that every 8 UI window holds both levels."""
    bits = (np.floor(TIME / (2 * poststep.UI)) % 2) * 2 - 1
    envelope = np.where(TIME >= AT, 1 - sag * np.exp(-(TIME - AT) / recovery), 1.0)
    return amplitude / 2 * envelope * bits


def bias(level, step=0.0, recovery=5e-9, ripple=0.0):
    moved = np.where(TIME >= AT, step * np.exp(-(TIME - AT) / recovery), 0.0)
    return level + moved + ripple * np.sin(2 * np.pi * TIME / poststep.PERIOD)


def vectors(clock_wave, pad_wave, vbn, vbt):
    return {"v(ck_p)": clock_wave / 2, "v(ck_n)": -clock_wave / 2, "v(txp)": 1.0 + pad_wave / 2,
            "v(txn)": 1.0 - pad_wave / 2, "v(vbn)": vbn, "v(vbt)": vbt}


def measured(**waves):
    signals = dict(clock_wave=clock(0.55), pad_wave=pads(0.8), vbn=bias(0.47), vbt=bias(0.47))
    signals.update(waves)
    return poststep.measure(TIME, vectors(**signals), steps=STEPS, window=WINDOW)


# known answers

def test_quiet_step_reads_zero():
    figures = measured()
    assert figures["vbn_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["clock_swing_step_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pad_swing_step_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["clock_swing_settled_first_mvppd"] == pytest.approx(550.0, rel=1e-3)
    assert figures["pad_swing_settled_first_mvppd"] == pytest.approx(800.0, rel=1e-6)


def test_vbn_step_known_answer_either_sign():
    # a 10 mV step with a 5 ns recovery, averaged over one 0.8 ns clock period from the step on
    expected = 10 * 5e-9 / poststep.PERIOD * (1 - np.exp(-poststep.PERIOD / 5e-9))
    for sign in (1, -1):
        figures = measured(vbn=bias(0.47, step=sign * 10e-3))
        assert figures["vbn_step_mv"] == pytest.approx(expected, rel=1e-2)
        assert figures["vbt_step_mv"] == pytest.approx(0.0, abs=1e-6)


def test_clock_ripple_is_not_a_step():
    figures = measured(vbn=bias(0.47, ripple=5e-3))
    assert figures["vbn_step_mv"] < 0.05


def test_clock_sag_known_answer_at_5_ns():
    figures = measured(clock_wave=clock(0.55, sag=0.2, recovery=10e-9))
    assert figures["clock_swing_step_pct"] == pytest.approx(20 * np.exp(-0.5), rel=0.03)


def test_pad_sag_known_answer_at_5_ns():
    figures = measured(pad_wave=pads(0.8, sag=0.3, recovery=5e-9))
    # peak-to-peak over 8 UI centred 5 ns after the step reads the swing at the window's end
    window_end = poststep.PROBE_DELAY + poststep.PAD_WINDOW / 2
    assert figures["pad_swing_step_pct"] == pytest.approx(30 * np.exp(-window_end / 5e-9), rel=0.03)
    assert figures["pad_swing_settled_first_mvppd"] == pytest.approx(800.0, rel=1e-3)


def test_vbt_and_vbn_are_not_swapped():
    figures = measured(vbt=bias(0.47, step=-30e-3))
    assert figures["vbn_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vbt_step_mv"] > 10


# worst over the steps

def test_worst_step_in_either_order():
    two = [("a", 20e-9, "post", 8), ("b", 40e-9, "post", 7)]
    small_first = np.where(TIME >= 40e-9, -8e-3, np.where(TIME >= 20e-9, -1e-3, 0.0)) + 0.47
    large_first = np.where(TIME >= 40e-9, -1e-3, np.where(TIME >= 20e-9, -8e-3, 0.0)) + 0.47
    for vbn, worst, size in ((small_first, "b", 7.0), (large_first, "a", 8.0)):
        signals = vectors(clock(0.55), pads(0.8), vbn, bias(0.47))
        figures = poststep.measure(TIME, signals, steps=two, window=15e-9)
        assert figures["vbn_step_mv"] == pytest.approx(figures[f"vbn_step_{worst}_mv"])
        assert figures["vbn_step_mv"] == pytest.approx(size, abs=0.01)


# bad input

def test_window_past_the_run_fails():
    with pytest.raises(MeasurementError):
        poststep.measure(TIME, vectors(clock(0.55), pads(0.8), bias(0.47), bias(0.47)),
                         steps=[("late", 50e-9, "post", 8)], window=30e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        poststep.read_data(tmp_path / "poststep.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "poststep.dat"
    rows = [" ".join(f"{value:.6e}" for value in [t] + [0.5] * len(poststep.VECTORS)) for t in TIME[:200]]
    path.write_text("\n".join(rows) + "\n simulation aborted\n")
    with pytest.raises(MeasurementError):
        poststep.read_data(path)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "poststep.dat"
    rows = [f"{t:.6e} 0.5 0.5" for t in TIME[:200]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        poststep.read_data(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "poststep.dat"
    rows = [" ".join(f"{value:.6e}" for value in [t] + [0.5] * len(poststep.VECTORS)) for t in TIME[:200]]
    rows[50] = rows[50].replace("5.000000e-01", "nan", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        poststep.read_data(path)


def test_good_file_reads_back(tmp_path):
    path = tmp_path / "poststep.dat"
    rows = [" ".join(f"{value:.6e}" for value in [t] + list(range(len(poststep.VECTORS)))) for t in TIME[:200]]
    path.write_text("\n".join(rows) + "\n")
    time, found = poststep.read_data(path)
    assert len(time) == 200
    assert found["v(vbt)"][0] == pytest.approx(poststep.VECTORS.index("v(vbt)"))
