.subckt retimer EVEN EVEN_B ODD ODD_B CK_P CK_N VBN MAIN0_P MAIN0_N MAIN1_P MAIN1_N POST0_P POST0_N POST1_P POST1_N VDD VSS

* even stream, master-slave to MAIN0 and one more positive latch to POST1
XE1 EVEN EVEN_B CK_P CK_N VBN even1_p even1_n VDD VSS cml_latch
XE2 even1_p even1_n CK_N CK_P VBN MAIN0_P MAIN0_N VDD VSS cml_latch
XE3 MAIN0_P MAIN0_N CK_P CK_N VBP POST1_P POST1_N VDD VSS cml_latch

* odd stream, master-slave-master to MAIN1 and one more negative latch to POST0
XO1 ODD ODD_B CK_P CK_N VBN odd1_p odd1_n VDD VSS cml_latch
XO2 odd1_p odd1_n CK_N CK_P VBN odd2_p odd2_n VDD VSS cml_latch
XO3 odd2_p odd2_n CK_P CK_N VBN MAIN1_P MAIN1_N VDD VSS cml_latch
XO4 MAIN1_P MAIN1_N CK_N CK_P VBP POST0_P POST0_N VDD VSS cml_latch

* post latches' tail line
* XE3 and XO4 feed only the post multiplexer, whose pair in the driver is the smaller one, so they
* run at two thirds of the unit current from a line of their own. Their swing falls to about
* 0.37 V, which still switches the post multiplexer's inputs.
XPCOPY PMIR VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter unit, 25 uA
XPDIODE PMIR PMIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for matching
XPOUT VBP PMIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:1
XNDIODE VBP VBP VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 quarter units, so a unit tail copies 2/3 of 100 uA
XCVBP VBP VSS cap_cmim w=20u l=20u $ 0.6 pF, as on VBN, against the tails' clock kick

* wire estimates on inner nets
CE1P even1_p VSS 5f
CE1N even1_n VSS 5f
CO1P odd1_p VSS 5f
CO1N odd1_n VSS 5f
CO2P odd2_p VSS 5f
CO2N odd2_n VSS 5f

.ends
