.subckt tail_dac POST0 POST1 POST2 POST3 POST4 SWING VBT TAIL_MAIN TAIL_POST VDD VSS

* code inverters
XINVP0 POST0_B POST0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static code, minimum size
XINVN0 POST0_B POST0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static code, minimum size
XINVP1 POST1_B POST1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN1 POST1_B POST1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVP2 POST2_B POST2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN2 POST2_B POST2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVP3 POST3_B POST3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN3 POST3_B POST3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVP4 POST4_B POST4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN4 POST4_B POST4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVPS SWING_B SWING VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVNS SWING_B SWING VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* code gate lines
* Each binary cell has a source on either tail and switches their gates between VBT and VSS,
* so no switch sits in series with the 16 mA. The switches of the 8 and 16 unit cells are
* wider so that every gate line settles in about the same few ns after a code step.
XSMN0 VBT POST0_B GATE_MAIN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMP0 VBT POST0 GATE_MAIN0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMD0 GATE_MAIN0 POST0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPN0 VBT POST0 GATE_POST0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPP0 VBT POST0_B GATE_POST0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPD0 GATE_POST0 POST0_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMN1 VBT POST1_B GATE_MAIN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMP1 VBT POST1 GATE_MAIN1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMD1 GATE_MAIN1 POST1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPN1 VBT POST1 GATE_POST1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPP1 VBT POST1_B GATE_POST1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPD1 GATE_POST1 POST1_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMN2 VBT POST2_B GATE_MAIN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMP2 VBT POST2 GATE_MAIN2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMD2 GATE_MAIN2 POST2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPN2 VBT POST2 GATE_POST2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPP2 VBT POST2_B GATE_POST2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPD2 GATE_POST2 POST2_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMN3 VBT POST3_B GATE_MAIN3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSMP3 VBT POST3 GATE_MAIN3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSMD3 GATE_MAIN3 POST3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPN3 VBT POST3 GATE_POST3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPP3 VBT POST3_B GATE_POST3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPD3 GATE_POST3 POST3_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSMN4 VBT POST4_B GATE_MAIN4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSMP4 VBT POST4 GATE_MAIN4 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSMD4 GATE_MAIN4 POST4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSPN4 VBT POST4 GATE_POST4 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSPP4 VBT POST4_B GATE_POST4 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSPD4 GATE_POST4 POST4_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* swing gate lines
* Every source is split into two equal halves. The second half takes its gate from the first
* half's line through a gate passed while SWING is low, and is pulled to VSS while it is high.
XSFN VBT SWING_B GATE_FIXB VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 49 half units behind it
XSFP VBT SWING GATE_FIXB VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ static, no dc current
XSFD GATE_FIXB SWING VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ static, no dc current
XHMN0 GATE_MAIN0 SWING_B GATE_MAINB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMP0 GATE_MAIN0 SWING GATE_MAINB0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMD0 GATE_MAINB0 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPN0 GATE_POST0 SWING_B GATE_POSTB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPP0 GATE_POST0 SWING GATE_POSTB0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPD0 GATE_POSTB0 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMN1 GATE_MAIN1 SWING_B GATE_MAINB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMP1 GATE_MAIN1 SWING GATE_MAINB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMD1 GATE_MAINB1 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPN1 GATE_POST1 SWING_B GATE_POSTB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPP1 GATE_POST1 SWING GATE_POSTB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPD1 GATE_POSTB1 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMN2 GATE_MAIN2 SWING_B GATE_MAINB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMP2 GATE_MAIN2 SWING GATE_MAINB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMD2 GATE_MAINB2 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPN2 GATE_POST2 SWING_B GATE_POSTB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPP2 GATE_POST2 SWING GATE_POSTB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPD2 GATE_POSTB2 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMN3 GATE_MAIN3 SWING_B GATE_MAINB3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMP3 GATE_MAIN3 SWING GATE_MAINB3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMD3 GATE_MAINB3 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPN3 GATE_POST3 SWING_B GATE_POSTB3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPP3 GATE_POST3 SWING GATE_POSTB3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHPD3 GATE_POSTB3 SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHMN4 GATE_MAIN4 SWING_B GATE_MAINB4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHMP4 GATE_MAIN4 SWING GATE_MAINB4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHMD4 GATE_MAINB4 SWING VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHPN4 GATE_POST4 SWING_B GATE_POSTB4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHPP4 GATE_POST4 SWING GATE_POSTB4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHPD4 GATE_POSTB4 SWING VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* current sources, in half units of 8 mA/80
* The half unit is the shape of the VBT reference device, which runs four of them.
XFIXA TAIL_MAIN VBT VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=49  $ 49 units fixed on main
XFIXB TAIL_MAIN GATE_FIXB VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=49
XSRCM0 TAIL_MAIN GATE_MAIN0 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=1  $ 1 unit
XSRCMB0 TAIL_MAIN GATE_MAINB0 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=1
XSRCP0 TAIL_POST GATE_POST0 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=1
XSRCPB0 TAIL_POST GATE_POSTB0 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=1
XSRCM1 TAIL_MAIN GATE_MAIN1 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=2  $ 2 units
XSRCMB1 TAIL_MAIN GATE_MAINB1 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=2
XSRCP1 TAIL_POST GATE_POST1 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=2
XSRCPB1 TAIL_POST GATE_POSTB1 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=2
XSRCM2 TAIL_MAIN GATE_MAIN2 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=4  $ 4 units
XSRCMB2 TAIL_MAIN GATE_MAINB2 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=4
XSRCP2 TAIL_POST GATE_POST2 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=4
XSRCPB2 TAIL_POST GATE_POSTB2 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=4
XSRCM3 TAIL_MAIN GATE_MAIN3 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=8  $ 8 units
XSRCMB3 TAIL_MAIN GATE_MAINB3 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=8
XSRCP3 TAIL_POST GATE_POST3 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=8
XSRCPB3 TAIL_POST GATE_POSTB3 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=8
XSRCM4 TAIL_MAIN GATE_MAIN4 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=16  $ 16 units
XSRCMB4 TAIL_MAIN GATE_MAINB4 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=16
XSRCP4 TAIL_POST GATE_POST4 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=16
XSRCPB4 TAIL_POST GATE_POSTB4 VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u m=16

.ends tail_dac
