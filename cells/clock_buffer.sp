.subckt clock_buffer CKIN_P CKIN_N VBN CK_P CK_N VDD VSS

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

* output stage
XB1 CK_N S1_P SRC2 VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u $ low overdrive, so the stage limits hard
XB2 CK_P S1_N SRC2 VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XTAIL2 SRC2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=55 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 55x unit, 5.5 mA
XR2P VDD CK_P VSS rppd w=6u l=2.04u b=0 $ 100 ohm, 0.55 V swing
XR2N VDD CK_N VSS rppd w=6u l=2.04u b=0
.ends clock_buffer
