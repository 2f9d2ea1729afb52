import numpy as np
import pytest

from lowstack import dacstep
from lowstack.dacstep import MeasurementError

UNIT = 0.2
TOTAL = 16.0


def ideal(weights=(1, 2, 4, 8, 16)):
    post = np.array([UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                     for code in dacstep.CODES])
    return TOTAL - post, post


def write(folder, main, post):
    for code in dacstep.CODES:
        dacstep.code_path(folder, code).write_text(
            " vdd               main_ma           vdd               post_ma\n"
            f" 1.2000000000e+00  {main[code]:.10e}  1.2000000000e+00  {post[code]:.10e}\n")


def figures(folder, capsys):
    assert dacstep.main(["dacstep", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# known answers

def test_ideal_dac_has_no_step_error(tmp_path, capsys):
    write(tmp_path, *ideal())
    result = figures(tmp_path, capsys)
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["lsb_ma"] == pytest.approx(UNIT)
    assert result["post_full_ma"] == pytest.approx(31 * UNIT)
    assert result["total_code0_ma"] == pytest.approx(TOTAL)
    assert result["total_spread_pct"] == pytest.approx(0, abs=1e-6)


def test_heavy_msb_known_answer():
    # the 16 weight at 17 units: the end-point step is 32/31 units, the 15 to 16 step -13 units
    main, post = ideal((1, 2, 4, 8, 17))
    result = dacstep.summarize(main, post)
    lsb = UNIT * 32 / 31
    assert result["lsb_ma"] == pytest.approx(lsb)
    assert result["dnl_worst_code"] == 16
    assert result["step_min_lsb"] == pytest.approx(UNIT / lsb)
    assert result["dnl_max_lsb"] == pytest.approx(abs(2 * UNIT / lsb - 1))
    assert result["step_max_lsb"] == pytest.approx(2 * UNIT / lsb)


def test_half_weight_bit_is_a_large_error():
    # the 2 weight drawn as 1: every odd-to-even step around it loses a unit
    result = dacstep.summarize(*ideal((1, 1, 4, 8, 16)))
    assert result["dnl_max_lsb"] > 0.9
    assert result["step_min_lsb"] < 0.1


def test_swapped_bits_are_not_monotonic():
    result = dacstep.summarize(*ideal((1, 4, 2, 8, 16)))
    assert result["step_min_lsb"] < 0
    assert result["dnl_max_lsb"] > 1.5


def test_scale_does_not_change_the_step_error():
    main, post = ideal((1, 2, 4, 8, 17))
    assert dacstep.summarize(main * 2, post * 2)["dnl_max_lsb"] == pytest.approx(
        dacstep.summarize(main, post)["dnl_max_lsb"])


# the worst step is taken whichever comes first and whichever sign it has

@pytest.mark.parametrize("first, second, worst", [(0.3, -0.1, 2), (-0.1, 0.3, 20), (-0.3, 0.1, 2), (0.1, -0.3, 20)])
def test_worst_step_in_either_order(first, second, worst):
    main, post = ideal()
    post = post.copy()
    post[2:] += first * UNIT
    post[20:] += second * UNIT
    lsb = (31 + first + second) / 31
    error = (1 + (first if worst == 2 else second)) / lsb - 1
    result = dacstep.summarize(main, post)
    assert result["dnl_worst_code"] == worst
    assert result["dnl_max_lsb"] == pytest.approx(abs(error), rel=1e-6)


def test_total_spread_takes_either_end():
    main, post = ideal()
    low = main.copy()
    low[5] -= 0.16
    high = main.copy()
    high[30] += 0.16
    assert dacstep.summarize(low, post)["total_spread_pct"] == pytest.approx(1.0)
    assert dacstep.summarize(high, post)["total_spread_pct"] == pytest.approx(1.0)


# bad input fails

def test_missing_code_fails(tmp_path, capsys):
    write(tmp_path, *ideal())
    dacstep.code_path(tmp_path, 17).unlink()
    assert dacstep.main(["dacstep", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " vdd main_ma vdd post_ma\n", " vdd main_ma vdd post_ma\n 1.2 nan 1.2 0.2\n",
                                  " vdd main_ma vdd post_ma\n 1.2 16.0 1.2\n", " vdd x vdd y\n 1.2 16.0 1.2 0.2\n",
                                  " vdd main_ma vdd post_ma\n 1.2 16.0 1.2 abc\n"])
def test_garbled_code_fails(tmp_path, capsys, text):
    write(tmp_path, *ideal())
    dacstep.code_path(tmp_path, 9).write_text(text)
    assert dacstep.main(["dacstep", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("dacstep:")


def test_falling_post_current_fails():
    main, post = ideal()
    with pytest.raises(MeasurementError):
        dacstep.summarize(main, post[::-1])


def test_too_few_codes_fail():
    main, post = ideal()
    with pytest.raises(MeasurementError):
        dacstep.summarize(main[:16], post[:16])


# gate trim offset

STEP = 8.8


def trim_ideal(weights=(1, 2, 4, 8, 16)):
    return np.array([STEP * (sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - 16)
                     for code in dacstep.CODES])


def write_trim(folder, offset, supply=None):
    supply = np.full(len(offset), 145.0) if supply is None else supply
    for code in dacstep.CODES:
        dacstep.trim_path(folder, code).write_text(
            " vdd               offset_mv         vdd               vbck_mv           vdd               supply_ua\n"
            f" 1.2  {offset[code]:.10e}  1.2  6.0e+02  1.2  {supply[code]:.10e}\n")


def test_ideal_trim_known_answer(tmp_path, capsys):
    write_trim(tmp_path, trim_ideal())
    assert dacstep.main(["dacstep", "--trim", str(tmp_path)]) == 0
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["lsb_mv"] == pytest.approx(STEP)
    assert result["offset_code0_mv"] == pytest.approx(-16 * STEP)
    assert result["offset_code16_mv"] == pytest.approx(0, abs=1e-6)
    assert result["offset_code31_mv"] == pytest.approx(15 * STEP)
    assert result["supply_max_ua"] == pytest.approx(145.0)


def test_trim_heavy_msb_known_answer():
    # the 16 weight at 18 units: end-point step 33/31 units, the 15 to 16 step 3 units
    result = dacstep.summarize_trim(trim_ideal((1, 2, 4, 8, 18)), np.full(32, 145.0))
    lsb = STEP * 33 / 31
    assert result["lsb_mv"] == pytest.approx(lsb)
    assert result["dnl_worst_code"] == 16
    assert result["dnl_max_lsb"] == pytest.approx(3 * STEP / lsb - 1)


def test_trim_swapped_sign_fails():
    # a trim whose offset falls with the code moves the duty the wrong way
    with pytest.raises(MeasurementError):
        dacstep.summarize_trim(-trim_ideal(), np.full(32, 145.0))


@pytest.mark.parametrize("low, high", [(100.0, 200.0), (200.0, 100.0)])
def test_trim_supply_takes_the_largest_code_either_way(low, high):
    supply = np.full(32, 150.0)
    supply[3], supply[28] = low, high
    result = dacstep.summarize_trim(trim_ideal(), supply)
    assert result["supply_max_ua"] == pytest.approx(200.0)
    assert result["supply_min_ua"] == pytest.approx(100.0)


def test_trim_files_are_not_read_as_tail_files(tmp_path, capsys):
    write_trim(tmp_path, trim_ideal())
    assert dacstep.main(["dacstep", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " vdd offset_mv\n 1.2 3.0\n",
                                  " vdd offset_mv vdd supply_ua\n 1.2 inf 1.2 145\n",
                                  " vdd offset_mv vdd supply_ua\n 1.2 3.0 1.2 x\n"])
def test_garbled_trim_code_fails(tmp_path, capsys, text):
    write_trim(tmp_path, trim_ideal())
    dacstep.trim_path(tmp_path, 30).write_text(text)
    assert dacstep.main(["dacstep", "--trim", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("dacstep:")
