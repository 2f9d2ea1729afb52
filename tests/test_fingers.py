import pytest

from lowstack import fingers

CELL = """* pair, extracted by Magic
.subckt pair D1 D2 G1 G2 S VSS
X0 D1 G1 S VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X1 S G1 D1 VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 D2 G2 S VSS sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 D2 G2 S VSS sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=67.7p pd=0.457m as=0 ps=0 w=3u l=0.13u pre_layout=0
X5 VDD D1 VSS rppd l=3u w=6u b=0
Cw0 D1 D2 1.5e-15
Rfloat0 net_1 0 1e15
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_in_either_orientation():
    merged = devices(fingers.merge(CELL))
    first = [words for words in merged if words[2] == "G1"]
    assert len(first) == 1
    words = first[0]
    assert words[1:5] == ["D1", "G1", "S", "VSS"]
    values = params(words)
    assert fingers.value(values["w"]) == pytest.approx(6e-6)
    assert values["ng"] == "2"
    # the second finger is drawn source first, so its areas swap
    assert fingers.value(values["ad"]) == pytest.approx(1.14e-12)
    assert fingers.value(values["as"]) == pytest.approx(2.04e-12)
    assert fingers.value(values["pd"]) == pytest.approx(6.76e-6)
    assert fingers.value(values["ps"]) == pytest.approx(13.36e-6)


def test_other_lengths_stay_apart_and_dummies_go():
    merged = devices(fingers.merge(CELL))
    lengths = sorted(params(words)["l"] for words in merged if words[2] == "G2")
    assert lengths == ["0.13u", "0.5u"]
    assert not [words for words in merged if words[1] == words[2] == words[3] == "VSS"]
    assert len(merged) == 3


def test_everything_else_is_copied():
    text = fingers.merge(CELL)
    for line in ("X5 VDD D1 VSS rppd l=3u w=6u b=0", "Cw0 D1 D2 1.5e-15", "Rfloat0 net_1 0 1e15", ".ends pair"):
        assert line in text
    assert text.index(".subckt pair") < text.index("XF0") < text.index("X5 VDD")


@pytest.mark.parametrize("broken", [
    CELL.replace(" w=2u l=0.5u", " l=0.5u"),
    CELL.replace("ad=0.4p pd=2u", "ad=0.4q pd=2u"),
    CELL.replace("pre_layout=0\nX4", "pre_layout\nX4"),
    CELL.replace(".ends pair\n", ""),
    CELL.replace("l=0.13u pre_layout=0\nX1", "l=0.13u m=2\nX1"),
    "* no cell\nX0 D G S B sg13_lv_nmos w=1u l=0.13u ad=0 as=0 pd=0 ps=0\n",
    "",
])
def test_garbled_netlists_are_refused(broken):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(broken)


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main([str(tmp_path), str(tmp_path / "out"), "mux_core"])
