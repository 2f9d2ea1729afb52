import json
from pathlib import Path

import pytest

from lowstack import training
from lowstack.dccsearch import consumed, run_search
from lowstack.model import dutyloop

LOGIC = Path(__file__).resolve().parent / "logic"

# check answers for each byte: right, wrong first below, wrong second below, wrong above
CHECKS = {0x55: ([0, 0, 1], [1, 0, 1], [0, 1, 1], [0, 0, 0]), 0xAA: ([1, 1, 0], [0, 1, 0], [1, 0, 0], [1, 1, 1])}


def slots():
    """Every 5-bit answer on each byte with each kind of check answer, one answer a strobe slot of the bench."""
    result = []
    for index in range(32):
        other = (index * 13 + 7) % 32
        bits_55 = [(index >> bit) & 1 for bit in range(5)]
        bits_aa = [(other >> bit) & 1 for bit in range(5)]
        result.append(bits_55 + CHECKS[0x55][index % 4] + bits_aa + CHECKS[0xAA][(index // 4) % 4])
    return result


@pytest.fixture(scope="module")
def bench_codes():
    return [run_search(decisions) for decisions in slots()]


def rtl_inputs(bench_codes):
    """The answers that the RTL reads: it does not strobe the checks of a result at 0 or 31."""
    return [consumed(decisions, codes[0], codes[1]) for decisions, codes in zip(slots(), bench_codes)]


@pytest.fixture(scope="module")
def rtl_codes(tmp_path_factory, bench_codes):
    folder = tmp_path_factory.mktemp("replay")
    result_path = folder / "codes.json"
    environment = {"REPLAY_DECISIONS": json.dumps(rtl_inputs(bench_codes)), "REPLAY_RESULT": str(result_path)}
    results = training.run(folder, "logic_replay", environment, python_paths=[LOGIC])
    verdicts = training.read_results(results)
    assert verdicts and all(passed for _, passed in verdicts), verdicts
    return [tuple(codes) for codes in json.loads(result_path.read_text())]


def test_cases_cover_every_outcome(bench_codes):
    outcomes = {(codes[3], codes[4]) for codes in bench_codes}
    assert outcomes == {(False, False), (False, True), (True, False), (True, True)}


def test_bench_follows_rule(bench_codes):
    for decisions, inputs, codes in zip(slots(), rtl_inputs(bench_codes), bench_codes):
        expected = dutyloop.duty_training(lambda code, pattern, answers=iter(inputs): next(answers))
        cause = dutyloop.RANGE_FAILURE if codes[3] else dutyloop.CHECK_FAILURE if codes[4] else 0
        assert (codes[0], codes[1], codes[2], cause) == (expected["code_55"], expected["code_aa"], expected["trim"],
                                                         expected["cause"]), decisions
        assert len(expected["strobes"]) == len(inputs), decisions


def test_rtl_and_bench_search_agree(rtl_codes, bench_codes):
    for decisions, codes, bench in zip(slots(), rtl_codes, bench_codes):
        assert codes == (bench[0], bench[1], bench[2], bench[3] or bench[4]), decisions


def test_dcc_bench_runs_on_the_rtl_reset_schedule():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "dcc.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(".param cycle="))
    values = dict(word.split("=") for word in line.split()[1:])
    assert float(values["cycle"].rstrip("n")) == pytest.approx(training.PERIOD_NS)
    assert int(values["duty_wait"]) == training.DUTY_WAIT
    assert int(values["equalise"]) == training.EQUALISE
    assert int(values["strobe_cycles"]) == training.STROBE_CYCLES
    assert int(values["check_wait"]) == 0
