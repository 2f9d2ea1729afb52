import numpy as np
import pytest

from lowstack import margins
from lowstack.margins import Handoff
from lowstack.model.prbs import prbs7

STEP = 1e-12
PS = 1e-12


def square(time, period, high, delay=0.0, low_level=0.0, high_level=1.2, edge=20e-12):
    """Clock that is high for `high` of each period, starting high at `delay`, with linear edges."""
    phase = (time - delay) % period
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high) / edge + 0.5, 0, 1)
    return low_level + (high_level - low_level) * np.clip(rise - fall, 0, 1)


def steps(time, edges, first=0.0, high=1.2, edge=20e-12):
    """Level that toggles at each time in `edges`, starting at `first`."""
    value = np.full_like(time, first)
    level = first
    for when in edges:
        level = high - level
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        value = np.where(time >= when - edge / 2, (high - level) + (2 * level - high) * ramp, value)
    return value


def latch_case(q_delay=60e-12, hold=100e-12, lag=20e-12, periods=10):
    """A latch open while CK is high (0 to 400 ps of each 800 ps), CK_B lagging by `lag`.

    Data changes `hold` after CK_B rises and reaches Q `q_delay` after the next opening.
    """
    time = np.arange(0, periods * 800e-12, STEP)
    clock = square(time, 800e-12, 400e-12)
    clock_b = 1.2 - square(time, 800e-12, 400e-12, delay=lag)
    data_edges = [420e-12 - 20e-12 + lag + hold + 800e-12 * k for k in range(periods - 1)]
    output_edges = [800e-12 * (k + 1) + q_delay for k in range(periods - 1)]
    return time, clock, clock_b, steps(time, data_edges), steps(time, output_edges)


def test_crossings_interpolate_and_give_the_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 0.0])
    times, sign = margins.crossings(time, value, 0.25)
    assert times == pytest.approx([0.25, 1.75])
    assert list(sign) == [1, -1]


def test_closing_edges_take_the_earlier_and_later_of_the_pair():
    time, clock, clock_b, _, _ = latch_case(lag=30e-12)
    early, late, opening = margins.closing_edges(time, clock, clock_b, 0.6)
    assert early[0] == pytest.approx(400e-12, abs=2 * PS)
    assert late[0] == pytest.approx(430e-12, abs=2 * PS)
    assert opening[opening > 100e-12][0] == pytest.approx(800e-12, abs=2 * PS)
    # the complement leading instead of lagging swaps the roles
    early_b, late_b, _ = margins.closing_edges(time, 1.2 - clock_b, 1.2 - clock, 0.6)
    assert early_b[0] == pytest.approx(400e-12, abs=2 * PS) and late_b[0] == pytest.approx(430e-12, abs=2 * PS)


def test_known_setup_and_hold():
    time, clock, clock_b, data, output = latch_case(q_delay=60e-12, hold=100e-12, lag=20e-12)
    early, late, opening = margins.closing_edges(time, clock, clock_b, 0.6)
    setup, hold = margins.latch_margins(time, data, output, early, late, opening, 0.6, 1e-9, 7e-9)
    # output settles 860 ps into each period and the latch starts to close at 1200 ps
    assert setup == pytest.approx(340e-12, abs=2 * PS)
    # data moves 100 ps after the close ends (CK_B at 420 ps), not after it starts
    assert hold == pytest.approx(100e-12, abs=2 * PS)


def test_output_moving_after_the_close_is_a_negative_setup():
    time = np.arange(0, 8e-9, STEP)
    clock = square(time, 800e-12, 400e-12)
    clock_b = 1.2 - clock
    data = steps(time, [1200e-12 + 800e-12 * k for k in range(8)])
    # the output crosses 30 ps after the latch has closed
    output = steps(time, [1230e-12 + 800e-12 * k for k in range(8)])
    early, late, opening = margins.closing_edges(time, clock, clock_b, 0.6)
    setup, hold = margins.latch_margins(time, data, output, early, late, opening, 0.6, 1e-9, 6e-9)
    assert setup == pytest.approx(-30e-12, abs=2 * PS)


def test_worst_over_latches_in_either_order():
    time, clock, clock_b, data_a, output_a = latch_case(q_delay=60e-12, hold=100e-12)
    _, _, _, data_b, output_b = latch_case(q_delay=200e-12, hold=150e-12)
    signals = {"ck": clock, "ckb": clock_b, "da": data_a, "qa": output_a, "db": data_b, "qb": output_b}
    for order in ([("da", "qa"), ("db", "qb")], [("db", "qb"), ("da", "qa")]):
        handoff = Handoff("test", order, "ck", "ckb")
        setup, hold = margins.handoff_margins(handoff, time, signals, 1.2, 1e-9, 7e-9)
        assert setup == pytest.approx(200, abs=2)
        assert hold == pytest.approx(100, abs=2)


def test_cml_handoff_uses_differential_zero_crossings():
    time, clock, _, data, output = latch_case(q_delay=60e-12, hold=100e-12, lag=0.0)
    signals = {"cp": clock, "cn": 1.2 - clock, "dp": data, "dn": 1.2 - data, "qp": output, "qn": 1.2 - output}
    handoff = Handoff("cml", [(("dp", "dn"), ("qp", "qn"))], "cp", "cn", cml=True)
    setup, hold = margins.handoff_margins(handoff, time, signals, 1.2, 1e-9, 7e-9)
    assert setup == pytest.approx(340, abs=2)
    assert hold == pytest.approx(100, abs=2)


def test_missing_edges_fail():
    time, clock, clock_b, data, output = latch_case()
    early, late, opening = margins.closing_edges(time, clock, clock_b, 0.6)
    flat = np.zeros_like(time)
    assert margins.latch_margins(time, flat, flat, early, late, opening, 0.6, 1e-9, 7e-9) is None
    signals = {"ck": clock, "ckb": clock_b, "d": flat, "q": flat, "d2": data, "q2": output}
    with pytest.raises(RuntimeError):
        margins.handoff_margins(Handoff("flat", [("d", "q")], "ck", "ckb"), time, signals, 1.2, 1e-9, 7e-9)
    # one quiet latch beside a moving one leaves the moving one's figures
    both = Handoff("both", [("d", "q"), ("d2", "q2")], "ck", "ckb")
    assert margins.handoff_margins(both, time, signals, 1.2, 1e-9, 7e-9)[1] == pytest.approx(100, abs=2)
    with pytest.raises(RuntimeError):
        margins.closing_edges(time, flat, clock_b, 0.6)
    # a complement that is a whole half period off is not the latch's clock pair
    with pytest.raises(RuntimeError):
        margins.closing_edges(time, clock, clock, 0.6)


def test_order_errors_find_the_alignment_and_count_wrong_bits():
    reference = prbs7(200)
    bits = reference[37:77].copy()
    assert margins.order_errors(bits, reference)[:2] == (0, 37)
    swapped = bits.copy()
    swapped[[10, 12]] = swapped[[12, 10]]
    if swapped[10] != swapped[12]:
        assert margins.order_errors(swapped, reference)[0] == 2
    with pytest.raises(RuntimeError):
        margins.order_errors(bits[:8], reference)


def test_garbled_or_short_waveform_file_fails(tmp_path):
    path = tmp_path / "margins.dat"
    path.write_text("0 1 2\n1e-12 1 x\n")
    with pytest.raises(ValueError):
        margins.load(path, ["a", "b"])
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(RuntimeError):
        margins.load(path, ["a", "b", "c"])


def test_a_clock_edge_before_the_window_needs_no_partner():
    time, clock, clock_b, _, _ = latch_case()
    # the complement's first closing edge is cut off, as when the waveform is cropped
    clock_b = np.where(time < 500e-12, clock_b[np.searchsorted(time, 500e-12)], clock_b)
    with pytest.raises(RuntimeError):
        margins.closing_edges(time, clock, clock_b, 0.6)
    early, _, _ = margins.closing_edges(time, clock, clock_b, 0.6, start=1e-9)
    assert early[0] == pytest.approx(1200e-12, abs=2 * PS)
