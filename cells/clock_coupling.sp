.subckt clock_coupling CK_P CK_N VBCK_P VBCK_N G_P G_N VDD VSS

* bottom plates face the buffer so that their substrate capacitance loads CK, not the gate
XCP G_P CK_P cap_cmim w=20u l=20u $ 0.6 pF, 6x the gate side
XCN G_N CK_N cap_cmim w=20u l=20u
XRP VBCK_P G_P VSS rppd w=0.5u l=15.3u b=0 $ 7.9 kohm, corner near 30 MHz
XRN VBCK_N G_N VSS rppd w=0.5u l=15.3u b=0
.ends clock_coupling
