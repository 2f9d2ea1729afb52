.subckt duty_detector PAD_P PAD_N DCD_CLK VBN DCD_OUT VDD VSS

* limiter
* The pair switches fully on the pad swing, so the filtered level follows the crossing times
* and not the unequal even and odd swings that the trim leaves at the pads.
XLIMP LIM_N PAD_P LIMSRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ small, about 5 fF on each pad
XLIMN LIM_P PAD_N LIMSRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLIMTAIL LIMSRC VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 2x unit, 200 uA
XRLIMP VDD LIM_P VSS rppd w=1u l=7.6u b=0 $ 2 kohm, 0.4 V swing, 30 ps edge
XRLIMN VDD LIM_N VSS rppd w=1u l=7.6u b=0

* two-pole filter
XRF1P LIM_P FIL1_P VSS rppd w=0.5u l=38.8u b=0 $ 20 kohm
XRF1N LIM_N FIL1_N VSS rppd w=0.5u l=38.8u b=0
XCF1P FIL1_P VSS cap_cmim w=14u l=14u $ 0.3 pF
XCF1N FIL1_N VSS cap_cmim w=14u l=14u
XRF2P FIL1_P FIL2_P VSS rppd w=0.5u l=38.8u b=0 $ 20 kohm
XRF2N FIL1_N FIL2_N VSS rppd w=0.5u l=38.8u b=0
XCF2P FIL2_P VSS cap_cmim w=12u l=12u $ 0.2 pF, the preamplifier gate adds the rest
XCF2N FIL2_N VSS cap_cmim w=12u l=12u

* preamplifier
XPREP PRE_N FIL2_P PRESRC VSS sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u $ 160 um2 a side for 0.44 mV sigma
XPREN PRE_P FIL2_N PRESRC VSS sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u
XPRETAIL PRESRC VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRPREP VDD PRE_P VSS rppd w=0.5u l=15.3u b=0 $ 7.9 kohm, gain near 10 into the latch
XRPREN VDD PRE_N VSS rppd w=0.5u l=15.3u b=0

* strobed latch, reset while DCD_CLK is low
XSTAIL STAIL DCD_CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSINP SX_N PRE_P STAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 4 um2, 2.8 mV sigma before the preamplifier's gain
XSINN SX_P PRE_N STAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XSXP SO_N SO_P SX_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSXN SO_P SO_N SX_P VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPP SO_N SO_P VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPN SO_P SO_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSRP SO_P DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRN SO_N DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRXP SX_P DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRXN SX_N DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set-reset hold, DCD_OUT high when PRE_P won
XHP1 HOLD SO_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHP2 HOLD HOLD_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHN1 HOLD SO_N HMID VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHN2 HMID HOLD_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKP1 HOLD_B SO_P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKP2 HOLD_B HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKN1 HOLD_B SO_P KMID VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKN2 KMID HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output buffer
XOP DCD_OUT HOLD_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XON DCD_OUT HOLD_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends duty_detector
