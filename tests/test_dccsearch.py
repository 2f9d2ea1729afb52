import pytest

from lowstack.dccsearch import replay, run_search


def test_known_codes():
    # balanced between codes 20 and 21 on both bytes
    figures = replay([0, 1, 0, 1, 0, 1, 0, 1, 0, 1])
    assert figures["trials"] == [16, 24, 20, 22, 21, 16, 24, 20, 22, 21]
    assert run_search([0, 1, 0, 1, 0, 1, 0, 1, 0, 1]) == (21, 21, 21, False)


def test_unequal_codes_in_both_orders():
    assert run_search([1, 0, 1, 1, 0, 0, 1, 1, 0, 1]) == (9, 13, 11, False)
    assert run_search([0, 1, 0, 0, 1, 1, 0, 0, 1, 0]) == (22, 18, 20, False)


def test_end_of_range_flag():
    assert run_search([0] * 10) == (31, 0, 16, True)
    assert run_search([1] * 10) == (0, 31, 16, True)


@pytest.mark.parametrize("decisions", [[0] * 9, [0] * 11, [0, 1, 2, 0, 1, 0, 1, 0, 1, 0], []])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        run_search(decisions)
