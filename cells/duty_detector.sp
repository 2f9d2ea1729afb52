.subckt duty_detector PAD_P PAD_N DCD_CLK DCD_EN DCD_EQ VBN DCD_OUT VDD VSS

* DCD_EN switches each tail at its drain, not at its gate. The tail gates stay on VBN, so turning the
* detector on or off moves little charge on the line that also biases the clock path.

* limiter, two stages
* The pairs steer their whole tails, so the filtered level follows the crossing times and not the
* unequal even and odd swings that the trim leaves at the pads. One stage let 0.04 UI through for
* swings 10 % apart, the second stage brings it to about 0.009 UI.
XLIMP LIM1_N IN_P LIM1SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ small, the pad sees about 13 fF with the protection
XLIMN LIM1_P IN_N LIM1SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLIM1EN LIM1SRC DCD_EN LIM1TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ wide, its source sits near 0.35 V
XLIM1TAIL LIM1TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 2x unit, 200 uA
XRLIM1P VDD LIM1_P VSS rppd w=1u l=7.6u b=0 $ 2 kohm, 0.4 V swing, 40 ps edge
XRLIM1N VDD LIM1_N VSS rppd w=1u l=7.6u b=0
XLIM2P LIM_N LIM1_P LIMSRC VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XLIM2N LIM_P LIM1_N LIMSRC VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XLIMEN LIMSRC DCD_EN LIMTAIL VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u $ wide, this tail has the least headroom at ss_hot
XLIMTAIL LIMTAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=3 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 3x unit, 300 uA

* three-pole filter
* Three short poles replace two long ones. For the same settling time they leave far less of the
* 1.25 GHz ripple, so both hold at every corner.
XRLIMP VDD LIM_P VSS rppd w=6u l=30.4u b=0 $ 1.33 kohm, 0.4 V swing, wide because its mismatch adds straight to the offset
XRLIMN VDD LIM_N VSS rppd w=6u l=30.4u b=0
XCLIM LIM_P LIM_N cap_cmim w=25.8u l=25.8u $ 1 pF across, 2.7 ns with the loads
XRMIDP LIM_P MID_P VSS rppd w=1u l=5.6u b=0 $ 1.5 kohm
XRMIDN LIM_N MID_N VSS rppd w=1u l=5.6u b=0
XCMID MID_P MID_N cap_cmim w=15.8u l=15.8u $ 0.375 pF across
XRFILP MID_P FIL_P VSS rppd w=0.5u l=5.6u b=0 $ 3 kohm into the preamplifier gates
XRFILN MID_N FIL_N VSS rppd w=0.5u l=5.6u b=0

* preamplifier
XPREP PRE_N FIL_P PRESRC VSS sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u $ 160 um2 a side for 0.44 mV sigma, 1.3 pF of gate
XPREN PRE_P FIL_N PRESRC VSS sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u
XPREEN PRESRC DCD_EN PRETAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ the tail keeps 0.2 V of headroom at ss_cold
XPRETAIL PRETAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRPREP VDD PRE_P VSS rppd w=2u l=46.4u b=0 $ 6 kohm, 0.3 V drop keeps the pair saturated, wide for matching
XRPREN VDD PRE_N VSS rppd w=2u l=46.4u b=0

* second gain stage
* The latch's small pairs have millivolts of offset, and their kickback reached the filter as a 2 mV
* spike on each strobe. A second stage divides both by its gain of about four.
XAMPP AMP_N PRE_P AMPSRC VSS sg13_lv_nmos w=40u l=1u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u $ 40 um2 a side, its offset divided by the first stage's gain
XAMPN AMP_P PRE_N AMPSRC VSS sg13_lv_nmos w=40u l=1u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XAMPEN AMPSRC DCD_EN AMPTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ the tail keeps 0.2 V of headroom at ss_cold
XAMPTAIL AMPTAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRAMPP VDD AMP_P VSS rppd w=2u l=46.4u b=0 $ 6 kohm
XRAMPN VDD AMP_N VSS rppd w=2u l=46.4u b=0

* strobed latch, reset while DCD_CLK is low
XSTAIL STAIL DCD_CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSINP SX_N AMP_P STAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ 8 um2, 2 mV sigma before two stages of gain
XSINN SX_P AMP_N STAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XSXP SO_N SO_P SX_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSXN SO_P SO_N SX_P VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPP SO_N SO_P VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPN SO_P SO_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSRP SO_P DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRN SO_N DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRXP SX_P DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSRXN SX_N DCD_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* buffers, so that the hold latch's state never loads one side more than the other
XBPP SET_P SO_P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBPN SET_P SO_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBNP SET_N SO_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBNN SET_N SO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold latch, DCD_OUT high when AMP_P won
XHP1 HMID SET_P VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHP2 HOLD HOLD_B HMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHN1 HOLD SET_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHN2 HOLD HOLD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKP1 KMID SET_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKP2 HOLD_B HOLD KMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKN1 HOLD_B SET_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKN2 HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output buffer
XOP DCD_OUT HOLD_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XON DCD_OUT HOLD_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* secondary protection of the limiter gates, the kit's input pad network on each pad
XRPROTP PAD_P IN_P VSS rppd w=1u l=2u b=0 $ the kit's 2 um by 1 um, 0.58 kohm, 5.5 ps to the gate
XRPROTN PAD_N IN_N VSS rppd w=1u l=2u b=0
XDPROTNP VSS IN_P dantenna l=3.1u w=0.64u $ the kit's diodes, 2.7 fF a pad with the resistor
XDPROTNN VSS IN_N dantenna l=3.1u w=0.64u
XDPROTPP IN_P VDD dpantenna l=0.64u w=4.98u
XDPROTPN IN_N VDD dpantenna l=0.64u w=4.98u

* filter equaliser, on while DCD_EQ is high
* One switch across the preamplifier gates clears the old code's level there. The limiter loads and
* the middle node carry the pad ripple, which a switch released at a random phase of the pattern
* leaves behind as a kick, so they are not switched.
XEQP EQ_B DCD_EQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one switch gate, under 100 ps
XEQN EQ_B DCD_EQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XEQFIL FIL_P EQ_B FIL_N VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos, the gates sit near 1 V
.ends duty_detector
