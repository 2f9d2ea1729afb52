.subckt gate_trim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBCK VBCK_P VBCK_N VDD VSS

* cell references, 3.1 uA a cell
XREF PREF VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter unit, 25 uA
XPREF PREF PREF VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ eight source cells
XPCOPY NREF PREF VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNREF NREF NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ eight sink cells, long for matching

* sources, 16 cells into each side
XPP VBCK_P PREF VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 50 uA
XPN VBCK_N PREF VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* binary sinks
XN0 T0 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1 T1 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 T2 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 T3 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN4 T4 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN5 T5 NREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fixed cell on the P side, so that code 16 is balanced

* steering, a set bit sinks from VBCK_N and raises VBCK_P - VBCK_N
* Switch widths follow the cell weights, so every sink sees the same drain voltage and the step
* from code 15 to 16 stays one cell.
XS0N VBCK_N TRIM0 T0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS0P VBCK_P TRIM0_B T0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1N VBCK_N TRIM1 T1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS1P VBCK_P TRIM1_B T1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS2N VBCK_N TRIM2 T2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2P VBCK_P TRIM2_B T2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3N VBCK_N TRIM3 T3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XS3P VBCK_P TRIM3_B T3 VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XS4N VBCK_N TRIM4 T4 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XS4P VBCK_P TRIM4_B T4 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XS5P VBCK_P VDD T5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code complements
XV0P TRIM0_B TRIM0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XV0N TRIM0_B TRIM0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XV1P TRIM1_B TRIM1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XV1N TRIM1_B TRIM1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XV2P TRIM2_B TRIM2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XV2N TRIM2_B TRIM2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XV3P TRIM3_B TRIM3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XV3N TRIM3_B TRIM3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XV4P TRIM4_B TRIM4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XV4N TRIM4_B TRIM4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* offset resistors about VBCK
* Sources and sinks cancel at VBCK, so the replica's operating point does not move with the code.
XRP VBCK VBCK_P VSS rppd w=1u l=4.9u b=0 $ 1.33 kohm, 8.8 mV of VBCK_P - VBCK_N a code, range for a 45/55 clock at ss_cold
XRN VBCK VBCK_N VSS rppd w=1u l=4.9u b=0
XCP VBCK_P VSS cap_cmim w=20u l=20u $ 0.6 pF, takes the in-phase gate current of both networks
XCN VBCK_N VSS cap_cmim w=20u l=20u
.ends gate_trim
