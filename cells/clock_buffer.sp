.subckt clock_buffer CKIN_P CKIN_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN CK_P CK_N VDD VSS

* input termination
XRTP CKIN_P CKCM VSS rppd w=8u l=1.27u b=0 $ 50 ohm
XRTN CKIN_N CKCM VSS rppd w=8u l=1.27u b=0
XCCM CKCM VSS cap_cmim w=20u l=20u $ 0.6 pF, ac ground for the centre tap

* first stage
XA1 S1_N CKIN_P SRC1 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u $ switches 1.6 mA fully on 0.6 Vppd
XA2 S1_P CKIN_N SRC1 VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XTAIL1 SRC1 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=16 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 16x unit, 1.6 mA
XR1P VDD S1_P VSS rppd w=2u l=2.045u b=0 $ 300 ohm, 0.48 V swing
XR1N VDD S1_N VSS rppd w=2u l=2.045u b=0

* duty trim sources, 25 uA a step
XI0 T0 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter unit, 25 uA
XI1 T1 VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half unit, 50 uA
XI2 T2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XI3 T3 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 2x unit, 200 uA
XI4 T4 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 4x unit, 400 uA
XI5 T5 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fixed step, so that code 16 is balanced

* trim steering, a set bit pulls S1_N down and lengthens the CK_P high phase
XS0N S1_N TRIM0 T0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS0P S1_P TRIM0_B T0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1N S1_N TRIM1 T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1P S1_P TRIM1_B T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2N S1_N TRIM2 T2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P S1_P TRIM2_B T2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3N S1_N TRIM3 T3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS3P S1_P TRIM3_B T3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS4N S1_N TRIM4 T4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS4P S1_P TRIM4_B T4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS5P S1_P VDD T5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim complements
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

* output stage
XB1 CK_N S1_P SRC2 VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u $ low overdrive, so the stage limits hard
XB2 CK_P S1_N SRC2 VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XTAIL2 SRC2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=55 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 55x unit, 5.5 mA
XR2P VDD CK_P VSS rppd w=6u l=2.04u b=0 $ 100 ohm, 0.55 V swing
XR2N VDD CK_N VSS rppd w=6u l=2.04u b=0
.ends clock_buffer
