import numpy as np
import pytest

from lowstack.modelblocks import BlockError, even_duty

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
