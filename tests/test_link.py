import json

import numpy as np
import pytest

from lowstack.model import link
from lowstack.model.link import UI, LinkModel, ModelError
from lowstack.model.prbs import prbs7

SAMPLES = 256
SLOTS = 16
RJ_UI = link.RJ_RMS / UI


def rectangles(even_span, odd_span, level=1.0):
    """Ideal pulses, each `level` over [start, stop) UI of its own slot."""
    rows = np.zeros((2, SLOTS * SAMPLES))
    t = np.arange(SLOTS * SAMPLES) / SAMPLES
    for row, (start, stop) in zip(rows, (even_span, odd_span)):
        row[(t - start) % SLOTS < stop - start] = level
    return rows


def width(pulses, rj_ui, threshold=0.0):
    phases, rates = link.statistical_eye(pulses, SAMPLES, rj_ui, threshold)
    return link.bathtub_width(phases, rates)


# statistical eye and bathtub

def test_ideal_pulse_with_gaussian_jitter():
    # random data changes at half the boundaries, so 1e-12 is reached where Q = 2e-12
    pulses = rectangles((0, 1), (0, 1))
    sigma = 0.005
    assert width(pulses, sigma) == pytest.approx(1 - 2 * 6.937 * sigma, abs=0.003)
    assert width(pulses, 2 * sigma) == pytest.approx(1 - 2 * 6.937 * 2 * sigma, abs=0.003)
    assert width(pulses, 0.0) == pytest.approx(1.0, abs=0.01)


def test_gaussian_tail_inverse():
    assert link.q_inverse(1e-12) == pytest.approx(7.034, abs=0.001)
    assert link.q_inverse(2e-12) == pytest.approx(6.937, abs=0.001)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_duty_distortion_closes_the_eye_by_its_shift(shift):
    # odd slots start late (or early) by the shift, so the even bit is longer (or shorter)
    pulses = rectangles((0, 1 + shift), (shift, 1))
    assert width(pulses, 0.0) == pytest.approx(0.9, abs=0.01)
    # at each edge only one parity fails, half the time
    sigma = 0.005
    assert width(pulses, sigma) == pytest.approx(0.9 - 2 * link.q_inverse(4e-12) * sigma, abs=0.004)


def test_rates_with_a_known_post_cursor_and_threshold():
    pulses = rectangles((0, 1), (0, 1))
    t = np.arange(SLOTS * SAMPLES) / SAMPLES
    pulses[:, (t >= 1) & (t < 2)] = 0.3
    for threshold, expected in ((0.75, 0.25), (-0.75, 0.25), (0.5, 0.0), (1.5, 0.5)):
        phases, rates = link.statistical_eye(pulses, SAMPLES, 0.0, threshold)
        middle = rates[np.abs(phases) < 0.3]
        assert np.allclose(middle, expected, atol=1e-9), threshold


def test_weaker_parity_sets_the_rate_in_either_order():
    strong, weak = rectangles((0, 1), (0, 1), 1.0)[0], rectangles((0, 1), (0, 1), 0.6)[0]
    for rows in (np.array([strong, weak]), np.array([weak, strong])):
        phases, rates = link.statistical_eye(rows, SAMPLES, 0.0, 0.7)
        assert np.allclose(rates[np.abs(phases) < 0.3], 0.25, atol=1e-9)


def test_bathtub_width_refuses_garbled_input():
    phases = np.linspace(-1, 1, 101)
    rates = np.where(np.abs(phases) < 0.4, 0.0, 0.5)
    assert link.bathtub_width(phases, rates) == pytest.approx(0.8, abs=0.03)
    with pytest.raises(ModelError):
        link.bathtub_width(phases[::-1], rates)
    with pytest.raises(ModelError):
        link.bathtub_width(phases, np.zeros_like(phases))
    with pytest.raises(ModelError):
        link.bathtub_width(phases, np.where(phases < 0.5, np.nan, 0.5))
    assert link.bathtub_width(phases, np.full_like(phases, 1e-3)) == 0.0
    with pytest.raises(ModelError):
        link.statistical_eye(np.zeros((3, SLOTS * SAMPLES)), SAMPLES, 0.0)


# margined far-end count

def hand_built(levels, edge=0.1, samples=200):
    """Waveform holding each bit's level across its UI (a pair is left and right), with linear edges."""
    pairs = [level if isinstance(level, tuple) else (level, level) for level in levels]
    time, value = [], []
    for n, (left, right) in enumerate(pairs):
        t = np.linspace(n + edge, n + 1 - edge, samples, endpoint=False)
        time.append(t)
        value.append(left + (right - left) * (t - n - edge) / (1 - 2 * edge))
    return np.concatenate(time) * UI, np.concatenate(value)


def test_margined_count_of_a_hand_built_eye():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    levels = [0.030, -0.030, 0.010, 0.050, -0.010, 0.030, -0.030, -0.025]
    time, voltage = hand_built(levels)
    # weak one, weak zero, a zero above zero and a one below it
    count = link.margined_errors(time, voltage, 0.5 * UI, bits, 8, seed=1, rj_rms=0.0)
    assert count == 4
    assert link.margined_errors(time, voltage, 0.5 * UI, bits, 80, seed=1, rj_rms=0.0) == 40


@pytest.mark.parametrize("slope", [(0.030, 0.010), (0.010, 0.030)])
def test_margined_count_checks_both_sides(slope):
    bits = np.array([1, 0, 1, 0])
    time, voltage = hand_built([slope, -0.05, 0.05, -0.05])
    assert link.margined_errors(time, voltage, 0.5 * UI, bits, 4, seed=3, rj_rms=0.0) == 1


def test_margined_count_with_jitter_is_seeded():
    bits = np.array([1, 0] * 8)
    time, voltage = hand_built([0.021 if bit else -0.021 for bit in bits], edge=0.2)
    first = link.margined_errors(time, voltage, 0.5 * UI, bits[:10], 1000, seed=5, rj_rms=2e-12)
    assert first == link.margined_errors(time, voltage, 0.5 * UI, bits[:10], 1000, seed=5, rj_rms=2e-12)
    assert first == 0
    with pytest.raises(ModelError):
        link.margined_errors(time, voltage, 0.5 * UI, np.tile(bits, 2), 10, seed=5)
    with pytest.raises(ModelError):
        link.margined_errors(time, voltage, 0.5 * UI, np.array([1, 2]), 10, seed=5)


# deterministic jitter

@pytest.mark.parametrize("early", [0, 1])
def test_crossing_spread_picks_the_extremes_in_either_order(early):
    bits = np.array([0, 1, 0, 1, 0])
    offsets = [0.0, 0.0, 0.0]
    offsets[0 if early else 2] = -0.05
    offsets[2 if early else 0] = 0.03
    time = np.linspace(0, 5 * UI, 5001)
    voltage = np.full_like(time, -1.0)
    for n, bit in enumerate(bits):
        voltage[(time >= n * UI) & (time < (n + 1) * UI)] = 1.0 if bit else -1.0
    boundaries = [(n + 1 + offset) * UI for n, offset in zip(range(3), offsets)]
    for n, boundary in enumerate(boundaries):
        keep = (time > (n + 0.6) * UI) & (time < (n + 1.4) * UI)
        sign = 1 if bits[n + 1] > bits[n] else -1
        voltage[keep] = sign * np.clip((time[keep] - boundary) / (0.1 * UI), -1, 1)
    spread = link.crossing_spread(time, voltage, bits, 0.5 * UI, range(3))
    assert spread == pytest.approx(0.08, abs=0.002)


def test_crossing_spread_counts_a_missing_crossing_as_closed():
    bits = np.array([0, 1, 0])
    time = np.linspace(0, 3 * UI, 3001)
    voltage = np.full_like(time, -0.1)
    assert link.crossing_spread(time, voltage, bits, 0.5 * UI, range(2)) == 1.0


# the nominal model

@pytest.fixture(scope="module")
def nominal():
    return LinkModel.nominal()


def test_detector_sense(nominal):
    # a 45/55 clock leaves the even UI short, a 55/45 clock long
    assert nominal.even_duty(16, 0.45) < 0.5 < nominal.even_duty(16, 0.55)
    assert nominal.even_duty(8, 0.45) < nominal.even_duty(24, 0.45)
    assert nominal.detector(16, 0.45, 0x55) == 0 and nominal.detector(16, 0.45, 0xAA) == 1
    assert nominal.detector(16, 0.55, 0x55) == 1 and nominal.detector(16, 0.55, 0xAA) == 0


def test_duty_distortion_reaches_the_waveform_with_its_sign(nominal):
    # the current's crossings give the even share exactly; the far end only keeps its sign,
    # because the channel turns the pattern's mean into an offset
    bits = np.tile([1, 0], 100)
    for code, duty in ((0, 0.45), (16, 0.45), (16, 0.55), (31, 0.55)):
        events, ones = nominal.line_events(bits, 0, link.LEAD_UI)
        current = nominal.current(events, 512, code, duty, start=ones)
        time = np.arange(len(current)) * UI / link.SAMPLES_PER_UI
        share = even_share(time, current, duty_level(current))
        assert share == pytest.approx(nominal.even_duty(code, duty), abs=0.004)
        time, voltage = nominal.waveform("4db", bits, 0, code, duty)
        far = even_share(time, voltage, 0.0)
        assert (far - 0.5) * (nominal.even_duty(code, duty) - 0.5) > 0


def duty_level(current):
    middle = current[(link.LEAD_UI + 100) * link.SAMPLES_PER_UI:][:20 * link.SAMPLES_PER_UI]
    return (middle.max() + middle.min()) / 2


def even_share(time, value, level):
    keep = (time > (link.LEAD_UI + 100) * UI) & (time < (link.LEAD_UI + 190) * UI)
    t, v = time[keep], value[keep] - level
    rises = link_crossings(t, v, True)[:20]
    falls = link_crossings(t, v, False)
    return np.mean([falls[falls > rise][0] - rise for rise in rises]) / (2 * UI)


def link_crossings(time, value, rising):
    above = value >= 0
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def test_duty_distortion_narrows_the_model_eye(nominal):
    balanced = min(range(32), key=lambda code: abs(nominal.even_duty(code, 0.45) - 0.5))
    assert nominal.tj_width("14db", 12, balanced, 0.45) > nominal.tj_width("14db", 12, 0, 0.45) + 0.05


def test_post_tap_opens_the_14db_eye(nominal):
    assert nominal.far_end_errors("14db", 12, 16, 0.45, 2000, 1) < nominal.far_end_errors("14db", 2, 16, 0.45, 2000, 1)


def test_tap_currents_over_the_whole_code_range(nominal):
    main, post = nominal.currents(0)
    assert main == pytest.approx(link.POST_UNITS * nominal.main_unit_a) and post == 0.0
    main, post = nominal.currents(31)
    assert main == pytest.approx(49 * nominal.main_unit_a)
    assert post == pytest.approx(31 * nominal.post_unit_a)


@pytest.mark.parametrize("ratio", [0.5, 0.4])
def test_half_swing_scales_both_taps(nominal, ratio):
    data = nominal.to_dict()
    data["swing_ratio"] = ratio
    model = LinkModel.from_dict(data)
    full, half = model.currents(20), model.currents(20, swing=1)
    assert half[0] == pytest.approx(ratio * full[0]) and half[1] == pytest.approx(ratio * full[1])
    assert model.currents(20, swing=0) == full

    # the far end scales with the taps, and the cached full-swing pulse is not reused
    pulses = model.pulses("14db", 20, 16, 0.45)
    assert np.allclose(model.pulses("14db", 20, 16, 0.45, swing=1), ratio * pulses, atol=1e-9)


def test_half_swing_halves_the_20db_eye_height(nominal):
    full, _ = nominal.time_eye("20db", 29, 16, 0.45, 300, 127)
    half, _ = nominal.time_eye("20db", 29, 16, 0.45, 300, 127, swing=1)
    assert full.width_ui > 0.3 and half.width_ui == pytest.approx(full.width_ui, abs=0.01)
    assert half.height_mv == pytest.approx(nominal.swing_ratio * full.height_mv, rel=0.01)
    assert nominal.far_end_errors("20db", 29, 16, 0.45, 2000, 1, swing=1) > nominal.far_end_errors("20db", 29, 16, 0.45, 2000, 1)


def test_pulse_period_holds_the_20db_tail(nominal, monkeypatch):
    # a tail folded back into every bit closes the eye, so a short period must read narrower
    width = nominal.tj_width("20db", 29, 16, 0.45)
    for period, low, high in ((2 * link.PULSE_PERIOD_UI, width - 0.005, width + 0.005), (128, 0.0, width - 0.02)):
        monkeypatch.setattr(link, "PULSE_PERIOD_UI", period)
        model = LinkModel.from_dict(nominal.to_dict())
        assert low < model.tj_width("20db", 29, 16, 0.45) < high, period


def test_waveform_tail_is_settled(nominal):
    bits = prbs7(236)
    time, voltage = nominal.waveform("14db", bits, 20, 16, 0.45)
    events, ones = nominal.line_events(bits, 20, link.LEAD_UI)
    current = nominal.current(events, 8192, 16, 0.45, start=ones)
    _, settled = nominal.far_end("14db", current)
    window = (time > link.LEAD_UI * UI) & (time < (link.LEAD_UI + 236) * UI)
    assert np.abs(voltage[window] - settled[:len(voltage)][window]).max() < 0.5e-3


def test_save_and_load_round_trip(nominal, tmp_path):
    path = tmp_path / "model.json"
    nominal.save(path)
    again = LinkModel.load(path)
    assert again.to_dict() == nominal.to_dict()
    assert again.far_end_errors("14db", 6, 20, 0.45, 500, 2) == nominal.far_end_errors("14db", 6, 20, 0.45, 500, 2)


def garbled(nominal, tmp_path, change):
    data = nominal.to_dict()
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("main_unit_a"),
    lambda data: data.update(extra=1),
    lambda data: data.update(format="other model 2"),
    lambda data: data["shapes"].pop("post_fall"),
    lambda data: data["shapes"]["main_rise"].__setitem__(100, float("nan")),
    lambda data: data.update(main_unit_a=-data["main_unit_a"]),
    lambda data: data.update(duty_points=data["duty_points"][:2]),
    lambda data: data.update(output_conductance_s="0.02"),
    lambda data: data.pop("swing_ratio"),
    lambda data: data.update(swing_ratio=0.0),
    lambda data: data.update(swing_ratio=1.5),
])
def test_garbled_model_fails(nominal, tmp_path, change):
    with pytest.raises(ModelError):
        LinkModel.load(garbled(nominal, tmp_path, change))


def test_missing_or_unreadable_model_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        LinkModel.load(tmp_path / "absent.json")
    (tmp_path / "text.json").write_text("not json")
    with pytest.raises(ModelError):
        LinkModel.load(tmp_path / "text.json")


def test_bad_arguments_fail(nominal):
    with pytest.raises(ModelError):
        nominal.detector(16, 0.45, 0x33)
    with pytest.raises(ModelError):
        nominal.detector(32, 0.45, 0x55)
    with pytest.raises(ModelError):
        nominal.far_end_errors("7db", 4, 16, 0.45, 100, 1)
    with pytest.raises(ModelError):
        nominal.far_end_errors("14db", 32, 16, 0.45, 100, 1)
    with pytest.raises(ModelError):
        nominal.far_end_errors("14db", 4, 16, 0.45, 100, 1, swing=2)
    with pytest.raises(ModelError):
        nominal.currents(4, swing=0.5)
    with pytest.raises(ModelError):
        nominal.far_end_errors("14db", 4, 16, 0.45, 0, 1)


def test_transfer_at_dc(nominal):
    length = link.line_length("14db")
    series = link.channels.DC_RESISTANCE * length
    expected = 1 / (nominal.output_conductance_s * (1 + series / link.FAR_OHM) + 1 / link.FAR_OHM)
    assert nominal.transfer("14db", np.array([0.0]))[0].real == pytest.approx(expected, rel=1e-6)


