.subckt lane D0 D1 D2 D3 D4 D5 D6 D7 CK312 RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 POST0 POST1 POST2 POST3 POST4
+ SWING DCD_EN DCD_CLK DCD_EQ CKIN_P CKIN_N IREF TXP TXN DCD_OUT VDD VDDMUX VSS

* bias and clock
xbias IREF VBN VBT VDD VSS bias
xservo GMAIN_P GMAIN_N VBN VBCK VDD VSS replica_servo
xclock CKIN_P CKIN_N VBN CK_P CK_N VDD VSS clock_buffer
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBCK VBCK_P VBCK_N VDD VSS gate_trim
xdivider CK_P CK_N RST_N CK1250 CK1250_B CK625 CK625_B CK312 CK312_B VDD VSS divider

* data path
xtree D0 D1 D2 D3 D4 D5 D6 D7 CK312 CK312_B CK625 CK625_B CK1250 CK1250_B EVEN EVEN_B ODD ODD_B VDD VSS latch_tree
xretimer EVEN EVEN_B ODD ODD_B CK_P CK_N VBN MAIN0_P MAIN0_N MAIN1_P MAIN1_N
+ POST0_P POST0_N POST1_P POST1_N VDD VSS retimer

* multiplexers on their own supply pin
xcouple_main CK_P CK_N VBCK_P VBCK_N GMAIN_P GMAIN_N VDD VSS clock_coupling
xcouple_post CK_P CK_N VBCK_P VBCK_N GPOST_P GPOST_N VDD VSS clock_coupling
xmux_main MAIN0_P MAIN0_N MAIN1_P MAIN1_N GMAIN_P GMAIN_N DMAIN_P DMAIN_N VDDMUX VSS mux_core
xmux_post POST0_P POST0_N POST1_P POST1_N GPOST_P GPOST_N DPOST_P DPOST_N VDDMUX VSS mux_core

* driver and pads
xdac POST0 POST1 POST2 POST3 POST4 SWING VBT TAIL_MAIN TAIL_POST VDD VSS tail_dac
xdriver DMAIN_P DMAIN_N DPOST_P DPOST_N TAIL_MAIN TAIL_POST TXP TXN VDD VSS driver
xpad_p TXP VDD VSS pad
xpad_n TXN VDD VSS pad

* duty detector on the pads
xdetector TXP TXN DCD_CLK DCD_EN DCD_EQ VBN DCD_OUT VDD VSS duty_detector

* wire estimates, 0.15 fF/um unless noted
* these stay on every net between blocks until that net is drawn and extracted
cw_ck_p CK_P VSS 75f
cw_ck_n CK_N VSS 75f
cw_ck1250 CK1250 VSS 15f
cw_ck1250_b CK1250_B VSS 15f
cw_ck625 CK625 VSS 15f
cw_ck625_b CK625_B VSS 15f
cw_ck312_b CK312_B VSS 15f
cw_ck312 CK312 VSS 30f
cw_even EVEN VSS 10f
cw_even_b EVEN_B VSS 10f
cw_odd ODD VSS 10f
cw_odd_b ODD_B VSS 10f
cw_main0_p MAIN0_P VSS 8f
cw_main0_n MAIN0_N VSS 8f
cw_main1_p MAIN1_P VSS 8f
cw_main1_n MAIN1_N VSS 8f
cw_post0_p POST0_P VSS 8f
cw_post0_n POST0_N VSS 8f
cw_post1_p POST1_P VSS 8f
cw_post1_n POST1_N VSS 8f
cw_vbck VBCK VSS 10f
cw_vbck_p VBCK_P VSS 20f
cw_vbck_n VBCK_N VSS 20f
cw_gmain_p GMAIN_P VSS 10f
cw_gmain_n GMAIN_N VSS 10f
cw_gpost_p GPOST_P VSS 10f
cw_gpost_n GPOST_N VSS 10f
cw_dmain_p DMAIN_P VSS 15f
cw_dmain_n DMAIN_N VSS 15f
cw_dpost_p DPOST_P VSS 15f
cw_dpost_n DPOST_N VSS 15f
cw_tail_main TAIL_MAIN VSS 20f
cw_tail_post TAIL_POST VSS 20f
cw_vbt VBT VSS 15f
cw_txp TXP VSS 15f
cw_txn TXN VSS 15f
cw_dcd_clk DCD_CLK VSS 10f
cw_dcd_eq DCD_EQ VSS 10f
cw_dcd_out DCD_OUT VSS 10f
.ends lane
