import re

import numpy as np
import pytest

from lowstack import modelbench
from lowstack.blocks import modelblocks
from lowstack.blocks.modelblocks import (DATA_DELAY, RETIMER_LATENCY, SAMPLE, SETTLE_PERIODS, SHAPE_BEFORE, STEP_PERIODS,
                                         TIGHT_PERIODS, BlockError, data_pairs, even_duty, on_grid, plateau_middle,
                                         provisional_trim, shape_figures, stream_pwl, swing_ratio, transmitter_deck)
from lowstack.blocks.timing import CLOCK_START
from lowstack.model.link import LinkModel, ModelError

PERIOD = 800e-12
EDGE = 40e-12


def square(high_share, top, bottom, periods=8, step=1e-12):
    """Output current of the clock pattern: linear edges, top while in0 is selected."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    high = high_share * PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return time, bottom + (top - bottom) * (rise - fall)


def test_share_at_the_midpoint_of_equal_edges():
    time, current = square(0.46, 10e-3, -14e-3)
    assert even_duty(time, current, PERIOD, 7 * PERIOD, -2e-3) == pytest.approx(0.46, abs=1e-4)


def test_share_at_a_level_off_the_midpoint():
    # zero lies 14/24 up the rising edge and 10/24 down the falling one
    time, current = square(0.46, 10e-3, -14e-3)
    expected = (0.46 * PERIOD - EDGE * (14 - 10) / 24) / PERIOD
    assert even_duty(time, current, PERIOD, 7 * PERIOD, 0.0) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("top, bottom", [(10e-3, -14e-3), (14e-3, -10e-3)])
def test_shares_either_side_of_half_keep_their_side(top, bottom):
    middle = (top + bottom) / 2
    for share in (0.46, 0.54):
        time, current = square(share, top, bottom)
        assert even_duty(time, current, PERIOD, 7 * PERIOD, middle) == pytest.approx(share, abs=1e-4)


def test_level_outside_the_swing_fails():
    time, current = square(0.46, 10e-3, -14e-3)
    with pytest.raises(BlockError):
        even_duty(time, current, PERIOD, 7 * PERIOD, 12e-3)


def test_flat_or_short_input_fails():
    time, current = square(0.46, 10e-3, -14e-3)
    with pytest.raises(BlockError):
        even_duty(time, np.zeros_like(time), PERIOD, 7 * PERIOD, 0.0)
    with pytest.raises(BlockError):
        even_duty(time[:5], current[:5], 0, PERIOD, -2e-3)


def test_plateau_middle_of_unequal_levels():
    time, current = square(0.46, 10e-3, -14e-3)
    assert plateau_middle(time, current, PERIOD, 7 * PERIOD) == pytest.approx(-2e-3, abs=1e-5)
    time, current = square(0.54, 14e-3, -10e-3)
    assert plateau_middle(time, current, PERIOD, 7 * PERIOD) == pytest.approx(2e-3, abs=1e-5)


def test_plateau_middle_refuses_a_flat_line():
    time, _ = square(0.46, 10e-3, -14e-3)
    with pytest.raises(BlockError):
        plateau_middle(time, np.full_like(time, 3e-3), PERIOD, 7 * PERIOD)


def test_swing_ratio_of_a_known_sweep():
    # 16 mA at full swing and 8.4 mA at half swing, the held sides carrying the difference
    assert swing_ratio([0.0, 1.2], [-4e-3, -2e-3], [12e-3, 6.4e-3]) == pytest.approx(8.4 / 16)


@pytest.mark.parametrize("levels, hold_p, hold_n", [
    ([1.2, 0.0], [-2e-3, -4e-3], [6.4e-3, 12e-3]),      # sweep the wrong way round
    ([0.0, 1.2], [-2e-3, -4e-3], [6.4e-3, 12e-3]),      # half-swing current above the full one
    ([0.0, 1.2], [4e-3, 2e-3], [-12e-3, -6.4e-3]),      # tap current of the wrong sign
    ([0.0], [-4e-3], [12e-3]),                          # one point
    ([0.0, 1.2], [-4e-3, np.nan], [12e-3, 6.4e-3]),     # garbled
])
def test_swing_ratio_refuses_a_wrong_sweep(levels, hold_p, hold_n):
    with pytest.raises(BlockError):
        swing_ratio(levels, hold_p, hold_n)


def test_step_references_follow_the_retimer():
    pairs, references = data_pairs(True)
    latency = RETIMER_LATENCY
    # the data before and after each step, read at the pair that reaches the tap at the reference
    main = {name: period - latency for name, period in references.items() if name.startswith("main")}
    assert pairs[main["main_fall"] - 1] == (1, 1) and pairs[main["main_fall"]] == (0, 0)
    assert pairs[main["main_rise"] - 1] == (0, 0) and pairs[main["main_rise"]] == (1, 1)
    # the post tap carries the odd bit of the pair before, in the even slot
    post = {name: period - latency - 1 for name, period in references.items() if name.startswith("post")}
    assert pairs[post["post_fall"] - 1][1] == 1 and pairs[post["post_fall"]] == (1, 0)
    assert pairs[post["post_rise"] - 1][1] == 0 and pairs[post["post_rise"]] == (0, 1)
    assert sorted(references.values()) == [references[name] for name in ("main_fall", "main_rise", "post_fall",
                                                                       "post_rise")]
    assert all(later - earlier == STEP_PERIODS + (name == "post_fall")
               for (name, later), earlier in zip(list(references.items())[1:], list(references.values())[:-1]))
    assert len(pairs) >= references["post_rise"] - latency - 1 + STEP_PERIODS
    assert data_pairs(False) == ([(1, 0)] * len(data_pairs(False)[0]), {})


def test_stream_changes_after_the_clock_falls():
    points = re.findall(r"(\S+) \{vdd \* (\d)\}", stream_pwl([1, 1, 0, 0, 1], 0.45))
    times = [float(time) for time, _ in points]
    assert [level for _, level in points] == ["1", "1", "0", "0", "1"]
    fall = CLOCK_START + 2 * PERIOD + 0.45 * PERIOD + DATA_DELAY
    rise = CLOCK_START + 4 * PERIOD + 0.45 * PERIOD + DATA_DELAY
    assert times[0] == 0
    assert (times[1] + times[2]) / 2 == pytest.approx(fall, abs=1e-15)
    assert (times[3] + times[4]) / 2 == pytest.approx(rise, abs=1e-15)


def test_provisional_trim_at_the_half_crossing():
    # even share 0.43 at code 0, 0.47 at 16 and 0.51 at 31: 0.5 is crossed at 16 + 3/4 * 15 = 27.25
    points = [[16, 0.45, 0.47], [0, 0.45, 0.43], [31, 0.45, 0.51], [16, 0.55, 0.55]]
    assert provisional_trim(points, 0.45) in (27, 28)
    # the search takes a higher code to lengthen the even UI, so a duty that falls with the code
    # runs it to the end of its range
    points = [[16, 0.45, 0.47], [0, 0.45, 0.51], [31, 0.45, 0.43], [16, 0.55, 0.55]]
    assert provisional_trim(points, 0.45) == 31


def synthetic_steps(main_amplitude, post_amplitude, edge=40e-12, delay=80e-12):
    """Held currents of the step deck with linear edges `delay` after each reference."""
    _, references = data_pairs(True)
    time = np.arange(0, CLOCK_START + (references["post_rise"] + STEP_PERIODS + 1) * PERIOD, SAMPLE)
    main = np.full_like(time, main_amplitude)
    post = np.full_like(time, -post_amplitude)
    ramp = lambda at: np.clip((time - at - delay) / edge + 0.5, 0, 1)
    reference = lambda name: CLOCK_START + references[name] * PERIOD
    main += -2 * main_amplitude * ramp(reference("main_fall")) + 2 * main_amplitude * ramp(reference("main_rise"))
    post += 2 * post_amplitude * ramp(reference("post_fall")) - 2 * post_amplitude * ramp(reference("post_rise"))
    values = np.zeros((len(time), 11))
    values[:, 1], values[:, 3] = main, post
    return time, values


def test_shape_figures_take_each_tap_at_its_reference():
    time, values = synthetic_steps(14e-3, 4e-3)
    found = shape_figures(time, values)
    assert found["main_amplitude"] == pytest.approx(14e-3, rel=1e-3)
    assert found["post_amplitude"] == pytest.approx(-4e-3, rel=1e-3)
    for name, shape in found["shapes"].items():
        shape = np.asarray(shape)
        middle = SHAPE_BEFORE + np.flatnonzero(shape >= 0.5)[0] * SAMPLE
        assert middle == pytest.approx(80e-12, abs=2e-12), name
        assert shape[0] == pytest.approx(0, abs=1e-6) and shape[-1] == pytest.approx(1, abs=1e-6)


def test_shape_figures_refuse_a_step_a_period_early():
    time, values = synthetic_steps(14e-3, 4e-3, delay=80e-12 - PERIOD)
    with pytest.raises(BlockError):
        shape_figures(time, values)


def test_model_bench_leaves_out_the_rows_of_a_failed_training():
    model = LinkModel.nominal()
    model.figures.setdefault("shape_trim_code", 25)
    codes = {"trim": 25, "post_14db": 12, "swing_14db": 0, "failed_14db": False, "post_4db": 3, "swing_4db": 1,
             "failed_4db": True, "post_20db": 29, "swing_20db": 0, "failed_20db": False}
    values = modelbench.figures(model, codes)
    assert "dj_4db_ui" not in values and "eye_width_4db_ui" not in values
    assert values["tj_eye_width_20db_ui"] > 0 and values["tj_eye_width_ui"] > 0
    assert values["trim_failed"] == 1 and values["post_code_20db"] == 29 and values["swing_4db"] == 1


def test_from_corner_builds_the_link_model_that_the_block_simulations_give(monkeypatch, tmp_path):
    parameters = {name: value for name, value in LinkModel.nominal().to_dict().items() if name != "format"}
    calls = []
    monkeypatch.setattr(modelblocks, "simulate", lambda *arguments: calls.append(arguments) or dict(parameters))
    model = modelblocks.from_corner("header.spice", "cells.spice", tmp_path, workers=1)
    assert calls == [("header.spice", "cells.spice", tmp_path, 1)]
    assert isinstance(model, LinkModel) and model.to_dict() == LinkModel.nominal().to_dict()
    parameters["main_unit_a"] = -1.0
    with pytest.raises(ModelError):
        modelblocks.from_corner("header.spice", "cells.spice", tmp_path)


def test_on_grid_interpolates_between_time_points():
    time = np.array([0.0, 3e-12, 10e-12, 10.5e-12])
    values = np.column_stack([[0.0, 3.0, 10.0, 2.0], [1.0, 1.0, 1.0, 1.0]])
    grid, resampled = on_grid(time, values)
    assert np.allclose(grid, np.arange(11) * SAMPLE)
    assert np.allclose(resampled[:, 0], np.arange(11.0)) and np.allclose(resampled[:, 1], 1.0)


def test_on_grid_refuses_a_long_step_once_the_limit_is_back():
    tight = CLOCK_START + (SETTLE_PERIODS - TIGHT_PERIODS) * PERIOD
    settle = np.arange(0, tight, 100e-12)
    limited = np.arange(settle[-1] + 10e-12, tight + 2e-9, 10e-12)
    values = np.zeros((len(settle) + len(limited), 1))
    assert len(on_grid(np.concatenate([settle, limited]), values)[0]) > 0
    late = np.concatenate([settle, limited[:50], limited[51:]])
    with pytest.raises(BlockError, match="after the step limit came back"):
        on_grid(late, values[:-1])


def test_transmitter_deck_limits_the_step_before_the_duty_window():
    ports = {"bias": ["IREF", "VBN", "VDD", "VSS"], "clock_buffer": ["CKIN_P", "CKIN_N", "CK_P", "CK_N"],
             "gate_trim": ["VBCK", "VBCK_P", "VBCK_N"], "clock_coupling": ["CK_P", "VBCK_P", "G_P", "G_N"],
             "replica_servo": ["G_P", "G_N", "VBN", "VBCK"], "mux_core": ["IN0_P", "IN1_P", "OUT_P", "G_P"],
             "tail_dac": ["POST0", "SWING", "TAIL_MAIN"], "driver": ["MAIN_P", "POSTIN_P", "OUT_P"], "pad": ["PAD"]}
    text = transmitter_deck("header.spice", "cells.spice", ports, 16, 0.45, False)
    window = CLOCK_START + SETTLE_PERIODS * PERIOD
    stop = float(re.search(r"^stop when time > (\S+)$", text, re.M).group(1))
    assert window - 3 * PERIOD < stop < window
    control = text[text.index(".control"):].splitlines()
    assert control.index("set nostepsizelimit") < control.index("run") < control.index("unset nostepsizelimit") \
        < control.index("resume")
    assert re.search(r"^\.tran 1e-11 \S+$", text, re.M)
