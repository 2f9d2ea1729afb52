import pytest

from lowstack.dccsearch import consumed, replay, run_search

# DCD_OUT that asks for a higher code below the result and a lower one above it, for each byte
GOOD_CHECK = {0x55: [0, 1], 0xAA: [1, 0]}


def test_known_codes():
    # balanced between codes 20 and 21 on both bytes, both checks answered right
    decisions = [0, 1, 0, 1, 0] + GOOD_CHECK[0x55] + [0, 1, 0, 1, 0] + GOOD_CHECK[0xAA]
    figures = replay(decisions)
    assert figures["trials"] == [16, 24, 20, 22, 21, 20, 22, 16, 8, 12, 10, 11, 9, 11]
    assert run_search(decisions) == (21, 10, 16, False, False)


def test_unequal_codes_in_both_orders():
    assert run_search([1, 0, 1, 1, 0] + GOOD_CHECK[0x55] + [0, 1, 1, 0, 1] + GOOD_CHECK[0xAA]) == (9, 13, 11, False, False)
    assert run_search([0, 1, 0, 0, 1] + GOOD_CHECK[0x55] + [1, 0, 0, 1, 0] + GOOD_CHECK[0xAA]) == (22, 18, 20, False, False)


@pytest.mark.parametrize("pattern", [0x55, 0xAA])
@pytest.mark.parametrize("wrong", [0, 1])
def test_each_wrong_check_answer_fails(pattern, wrong):
    checks = {key: list(value) for key, value in GOOD_CHECK.items()}
    checks[pattern][wrong] ^= 1
    decisions = [0, 1, 0, 1, 0] + checks[0x55] + [0, 1, 0, 1, 0] + checks[0xAA]
    assert run_search(decisions) == (21, 10, 16, False, True)


def test_alternating_detector_starting_low_fails():
    decisions = [index % 2 for index in range(14)]
    assert run_search(decisions) == (21, 21, 21, False, True)


# Listed miss: started high, an alternating detector ends both searches on a "lower" answer, so its
# next two answers are exactly the "higher" and "lower" that the checks ask for, and training passes
# at code 10. The check rule needs another strobe order to catch it.
@pytest.mark.xfail(strict=True, reason="the check below and above passes an alternating detector that starts high")
def test_alternating_detector_starting_high_fails():
    decisions = [(1 + index) % 2 for index in range(14)]
    assert run_search(decisions)[4], run_search(decisions)


def test_end_of_range_flag_without_check():
    # the ends are not checked, so the ignored check answers may be anything
    assert run_search([0] * 14) == (31, 0, 16, True, False)
    assert run_search([1] * 14) == (0, 31, 16, True, False)
    assert run_search([0] * 5 + [1, 0] + [0, 1, 0, 1, 0] + GOOD_CHECK[0xAA]) == (31, 10, 21, True, False)


def test_check_trials_hold_an_end_result():
    figures = replay([0] * 5 + [1, 1] + [0, 1, 0, 1, 0] + GOOD_CHECK[0xAA])
    assert figures["trials"][5:7] == [31, 31]
    assert figures["trials"][12:] == [9, 11]


def test_consumed_drops_only_unchecked_answers():
    decisions = list(range(14))
    assert consumed(decisions, 21, 10) == decisions
    assert consumed(decisions, 31, 10) == decisions[:5] + decisions[7:]
    assert consumed(decisions, 21, 0) == decisions[:12]
    with pytest.raises(ValueError):
        consumed(decisions[:13], 21, 10)


@pytest.mark.parametrize("decisions", [[0] * 13, [0] * 15, [0, 1, 2] + [0] * 11, [], [0] * 10])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        run_search(decisions)
