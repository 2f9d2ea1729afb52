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
