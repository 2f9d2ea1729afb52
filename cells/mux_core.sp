.subckt mux_core IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDD VSS

* loads
XRLP VDD OUT_P VSS rppd w=6u l=3.195u b=0 $ 150 ohm, 0.55 V at 3.7 mA
XRLN VDD OUT_N VSS rppd w=6u l=3.195u b=0

* in0 half, on while G_P is high
XIN0P OUT_N IN0_P SRC0 VSS sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u $ switches 3.7 mA on 0.55 V
XIN0N OUT_P IN0_N SRC0 VSS sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XCK0 SRC0 G_P VSS VSS sg13_lv_nmos w=26u l=0.13u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u $ 13x replica, about 3.7 mA at VBCK + 0.22 V

* in1 half, on while G_N is high
XIN1P OUT_N IN1_P SRC1 VSS sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XIN1N OUT_P IN1_N SRC1 VSS sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XCK1 SRC1 G_N VSS VSS sg13_lv_nmos w=26u l=0.13u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u
.ends mux_core
