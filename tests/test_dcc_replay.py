import json
from pathlib import Path

import pytest

from lowstack import training
from lowstack.dccsearch import run_search

LOGIC = Path(__file__).resolve().parent / "logic"


def sequences():
    """Every 5-bit answer on each training byte, paired so that the two searches differ."""
    result = []
    for index in range(32):
        other = (index * 13 + 7) % 32
        bits_55 = [(index >> bit) & 1 for bit in range(5)]
        bits_aa = [(other >> bit) & 1 for bit in range(5)]
        result.append(bits_55 + bits_aa)
    return result


@pytest.fixture(scope="module")
def rtl_codes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    result_path = folder / "codes.json"
    environment = {"REPLAY_DECISIONS": json.dumps(sequences()), "REPLAY_RESULT": str(result_path)}
    results = training.run(folder, "logic_replay", environment, python_paths=[LOGIC])
    verdicts = training.read_results(results)
    assert verdicts and all(passed for _, passed in verdicts), verdicts
    return [tuple(codes) for codes in json.loads(result_path.read_text())]


def test_rtl_follows_rule(rtl_codes):
    for decisions, codes in zip(sequences(), rtl_codes):
        expected = training.duty_search(lambda code, pattern, answers=iter(decisions): next(answers))
        assert codes == expected, (decisions, codes, expected)


def test_rtl_and_bench_search_agree(rtl_codes):
    for decisions, codes in zip(sequences(), rtl_codes):
        assert codes == run_search(decisions), decisions


def test_known_answers():
    # DCD_OUT low throughout: code 31 on 8'h55 and 0 on 8'hAA, so both end at the range's ends
    assert training.duty_search(lambda code, pattern: 0) == (31, 0, 16, True)
    # balanced at code 20 on both bytes
    decide = lambda code, pattern: int(code >= 21) if pattern == 0x55 else int(code < 21)
    assert training.duty_search(decide) == (20, 20, 20, False)
    # codes 10 and 13 average up to 12
    decide = lambda code, pattern: int(code > 10) if pattern == 0x55 else int(code <= 13)
    assert training.duty_search(decide) == (10, 13, 12, False)
