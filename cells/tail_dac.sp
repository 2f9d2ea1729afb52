.subckt tail_dac POST0 POST1 POST2 POST3 VBN TAIL_MAIN TAIL_POST VDD VSS

* code inverters
XINVP0 POST0_B POST0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static code, minimum size
XINVN0 POST0_B POST0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static code, minimum size
XINVP1 POST1_B POST1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN1 POST1_B POST1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVP2 POST2_B POST2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN2 POST2_B POST2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XINVP3 POST3_B POST3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XINVN3 POST3_B POST3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate steering
* Each binary cell has a source on either tail and switches their gates between VBN and VSS,
* so no switch sits in series with the 16 mA.
XSMN0 VBN POST0_B GATE_MAIN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMP0 VBN POST0 GATE_MAIN0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMD0 GATE_MAIN0 POST0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPN0 VBN POST0 GATE_POST0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPP0 VBN POST0_B GATE_POST0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSPD0 GATE_POST0 POST0_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, no dc current
XSMN1 VBN POST1_B GATE_MAIN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMP1 VBN POST1 GATE_MAIN1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMD1 GATE_MAIN1 POST1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPN1 VBN POST1 GATE_POST1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPP1 VBN POST1_B GATE_POST1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPD1 GATE_POST1 POST1_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMN2 VBN POST2_B GATE_MAIN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMP2 VBN POST2 GATE_MAIN2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMD2 GATE_MAIN2 POST2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPN2 VBN POST2 GATE_POST2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPP2 VBN POST2_B GATE_POST2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPD2 GATE_POST2 POST2_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMN3 VBN POST3_B GATE_MAIN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMP3 VBN POST3 GATE_MAIN3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSMD3 GATE_MAIN3 POST3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPN3 VBN POST3 GATE_POST3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPP3 VBN POST3_B GATE_POST3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSPD3 GATE_POST3 POST3_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* current sources
* The unit is 3.26 times the width of the VBN diode rather than 3.08, because the tails sit
* near 0.33 V against the 0.47 V diode and output conductance costs about 6 % of the current.
XFIX TAIL_MAIN VBN VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=37  $ 37 units fixed on main
XSRCM0 TAIL_MAIN GATE_MAIN0 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=1  $ 1 unit
XSRCP0 TAIL_POST GATE_POST0 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=1  $ 1 unit
XSRCM1 TAIL_MAIN GATE_MAIN1 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=2  $ 2 units
XSRCP1 TAIL_POST GATE_POST1 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=2  $ 2 units
XSRCM2 TAIL_MAIN GATE_MAIN2 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=4  $ 4 units
XSRCP2 TAIL_POST GATE_POST2 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=4  $ 4 units
XSRCM3 TAIL_MAIN GATE_MAIN3 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=8  $ 8 units
XSRCP3 TAIL_POST GATE_POST3 VSS VSS sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.264p pd=28.38u ps=37.68u m=8  $ 8 units

.ends tail_dac
