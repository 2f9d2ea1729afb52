import pytest

from lowstack.blocks.netcheck import BehaviouralElement, check_files, find_behavioural

CLEAN = """.subckt inv Y A VDD VSS
* e-field comment
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
+ ad=1p
C1 Y VSS 5f
.ends
"""


def test_clean_netlist_passes(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text(CLEAN)
    assert find_behavioural(CLEAN) == []
    assert check_files([path]) == 1


@pytest.mark.parametrize("card", ["E1 out 0 in 0 10", "Bx out 0 V=v(in)*2", "g1 o 0 i 0 1m",
                                  "F1 a b vsense 2", "H1 a b vsense 50", "a1 [in] [out] buffer"])
def test_each_behavioural_element_is_refused(tmp_path, card):
    path = tmp_path / "bad.sp"
    path.write_text(CLEAN.replace(".ends", card + "\n.ends"))
    with pytest.raises(BehaviouralElement, match="bad.sp:7"):
        check_files([path])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_files([tmp_path / "absent.sp"])
