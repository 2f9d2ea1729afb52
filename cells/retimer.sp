.subckt retimer EVEN EVEN_B ODD ODD_B CK_P CK_N VBN MAIN0_P MAIN0_N MAIN1_P MAIN1_N POST0_P POST0_N POST1_P POST1_N VDD VSS

* even stream, master-slave to MAIN0 and one more positive latch to POST1
XE1 EVEN EVEN_B CK_P CK_N VBN even1_p even1_n VDD VSS cml_latch
XE2 even1_p even1_n CK_N CK_P VBN MAIN0_P MAIN0_N VDD VSS cml_latch
XE3 MAIN0_P MAIN0_N CK_P CK_N VBN POST1_P POST1_N VDD VSS cml_latch

* odd stream, master-slave-master to MAIN1 and one more negative latch to POST0
XO1 ODD ODD_B CK_P CK_N VBN odd1_p odd1_n VDD VSS cml_latch
XO2 odd1_p odd1_n CK_N CK_P VBN odd2_p odd2_n VDD VSS cml_latch
XO3 odd2_p odd2_n CK_P CK_N VBN MAIN1_P MAIN1_N VDD VSS cml_latch
XO4 MAIN1_P MAIN1_N CK_N CK_P VBN POST0_P POST0_N VDD VSS cml_latch

* wire estimates on inner nets
CE1P even1_p VSS 5f
CE1N even1_n VSS 5f
CO1P odd1_p VSS 5f
CO1N odd1_n VSS 5f
CO2P odd2_p VSS 5f
CO2N odd2_n VSS 5f

.ends
