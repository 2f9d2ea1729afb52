from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

from lowstack import logicbench, training
from lowstack.model import dutyloop, prbs

CASES = Path(__file__).resolve().parent / "cases"


def test_rank_fewest_errors():
    assert training.preset_rank({0: 9, 1: 4, 2: 6, 3: 5}) == 1
    assert training.preset_rank({4: 3, 5: 3, 6: 0, 7: 2}) == 6


def test_rank_middle_of_longest_run():
    counts = {code: 0 if 9 <= code <= 13 else 5 for code in range(16)}
    assert training.preset_rank(counts) == 11


def test_rank_longest_run_in_both_orders():
    short_first = {0: 0, 1: 0, 2: 3, 3: 0, 4: 0, 5: 0, 6: 0, 7: 3}
    long_first = {0: 0, 1: 0, 2: 0, 3: 0, 4: 3, 5: 0, 6: 0, 7: 3}
    assert training.preset_rank(short_first) == 4
    assert training.preset_rank(long_first) == 1


def test_rank_even_run_and_equal_runs():
    assert training.preset_rank({0: 1, 1: 0, 2: 0, 3: 0, 4: 0, 5: 1}) == 2
    assert training.preset_rank({0: 0, 1: 0, 2: 2, 3: 0, 4: 0}) == 0


def test_rank_without_counts_fails():
    with pytest.raises(ValueError):
        training.preset_rank({})


def test_prbs7_check():
    bits = [int(bit) for bit in prbs.prbs7(128)]
    assert training.is_prbs7(bits)
    assert training.is_prbs7(bits[37:37 + 40])
    flipped = list(bits)
    flipped[50] ^= 1
    assert not training.is_prbs7(flipped)
    assert not training.is_prbs7(bits[::-1])
    assert not training.is_prbs7([0] * 64)
    assert not training.is_prbs7(bits[:10])


def test_byte_swapped_prbs7_fails():
    bits = [int(bit) for bit in prbs.prbs7(128)]
    swapped = [bit for start in range(0, 128, 8) for bit in reversed(bits[start:start + 8])]
    assert not training.is_prbs7(swapped)


def test_results_counted():
    cases = training.read_results(CASES / "logic_results_mixed.xml")
    assert cases == [
        ("short_mode_on_4db", True),
        ("long_mode_on_14db", False),
        ("bias_wait_times_out", False),
        ("detector_times_out", False),
    ]


@pytest.mark.parametrize("name, error", [
    ("logic_results_empty.xml", ValueError),
    ("logic_results_truncated.xml", ParseError),
    ("logic_results_missing.xml", FileNotFoundError),
])
def test_bad_results_fail(name, error):
    with pytest.raises(error):
        training.read_results(CASES / name)


def test_reset_test_covers_every_output():
    assert logicbench.outputs() == ["word_clock", "d", "trim", "post", "swing", "dcd_en", "dcd_clk", "dcd_eq", "bus_read_data",
                                    "ready", "failed"]


def test_tally_counts_misses_apart():
    cases = [("a", True), ("b", False), ("c", False), ("d", True)]
    assert logicbench.tally(cases, {"c": "known", "d": "known"}) == (["b"], ["c"], ["d"])
    assert logicbench.tally(cases, {}) == (["b", "c"], [], [])


def test_tally_refuses_a_listed_case_not_run():
    with pytest.raises(RuntimeError):
        logicbench.tally([("a", True)], {"b": "known"})


def monotone(threshold_55, threshold_aa):
    """DCD_OUT of a detector balanced between threshold - 1 and threshold on each byte."""
    return lambda code, pattern: int(code >= threshold_55) if pattern == 0x55 else int(code < threshold_aa)


def test_duty_check_passes_a_monotone_detector():
    result = dutyloop.duty_training(monotone(21, 14))
    assert (result["code_55"], result["code_aa"], result["trim"], result["cause"]) == (20, 13, 17, 0)
    assert result["strobes"][5:8] == [(19, 0x55), (19, 0x55), (22, 0x55)]
    assert result["strobes"][13:] == [(12, 0xAA), (12, 0xAA), (15, 0xAA)]


def test_duty_check_fails_each_wrong_answer():
    for index in (5, 6, 7, 13, 14, 15):
        answers = []

        def decide(code, pattern, index=index):
            out = monotone(21, 14)(code, pattern)
            answers.append(out)
            return 1 - out if len(answers) - 1 == index else out

        assert dutyloop.duty_training(decide)["cause"] == dutyloop.CHECK_FAILURE, index


def test_duty_check_on_alternating_detector():
    def alternating(first):
        state = [1 - first]

        def decide(code, pattern):
            state[0] = 1 - state[0]
            return state[0]
        return decide

    assert dutyloop.duty_training(alternating(0))["cause"] == dutyloop.CHECK_FAILURE
    assert dutyloop.duty_training(alternating(1))["cause"] == dutyloop.CHECK_FAILURE


def test_duty_check_skipped_at_range_ends():
    result = dutyloop.duty_training(lambda code, pattern: 0)
    assert (result["code_55"], result["code_aa"], result["cause"]) == (31, 0, dutyloop.RANGE_FAILURE)
    assert len(result["strobes"]) == 10
    one_end = dutyloop.duty_training(monotone(32, 14))
    assert (one_end["code_55"], one_end["cause"], len(one_end["strobes"])) == (31, dutyloop.RANGE_FAILURE, 13)
