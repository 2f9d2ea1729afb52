.subckt divider CK_P CK_N RST_N CK1250 CK1250_B CK625 CK625_B CK312 CK312_B VDD VSS

* threshold replica for the input bias
* same ratio as the input inverters at half width, about 50 uA
XPR vm vm VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNR vm vm VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cml to cmos
* The clock sits near VDD, which no static CMOS gate can resolve, so each side is
* AC coupled onto an inverter held at its own threshold. 218 fF and 20.6 kohm put the
* high-pass corner near 35 MHz.
XCA ina CK_N cap_cmim w=12u l=12u
XCB inb CK_P cap_cmim w=12u l=12u
XRA ina vm VSS rppd w=0.5u l=40u b=0
XRB inb vm VSS rppd w=0.5u l=40u b=0
XPA1 a1 ina VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA1 a1 ina VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPB1 b1 inb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB1 b1 inb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPA2 a2 a1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA2 a2 a1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPB2 b2 b1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB2 b2 b1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* phase alignment, weak cross-coupled pair
XPXA a2 b2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNXA a2 b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPXB b2 a2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNXB b2 a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* full-rate cmos clock, CK1250 rises as CK_P falls
XPA3 CK1250_B a2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ also clocks the tree's output flip-flops
XNA3 CK1250_B a2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB3 CK1250 b2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XNB3 CK1250 b2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset synchroniser on CK_P rising
* The release lands half a clock away from the divide-by-2 edge, so its removal time is never at risk.
XS1M VSS CK1250 CK1250_B RST_N s1m s1m_b VDD VSS cmos_latch
XS1S s1m CK1250_B CK1250 RST_N s1 s1_b VDD VSS cmos_latch
XS2M s1 CK1250 CK1250_B RST_N s2m s2m_b VDD VSS cmos_latch
XS2S s2m CK1250_B CK1250 RST_N s2 s2_b VDD VSS cmos_latch
XPS rst_n_sync s2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS rst_n_sync s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divide by 2 on CK1250 rising
XD1M d1s_b CK1250_B CK1250 rst_n_sync d1m d1m_b VDD VSS cmos_latch
XD1S d1m CK1250 CK1250_B rst_n_sync d1s d1s_b VDD VSS cmos_latch

* CK625 drivers
* sized for a fanout of about 3 into some 40 fF of tree clock pins, for sharp select edges
XP61 c6 d1s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN61 c6 d1s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP62 c6_b d1s_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN62 c6_b d1s_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP63 CK625 c6 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XN63 CK625 c6 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP64 CK625_B c6_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XN64 CK625_B c6_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP65 CK625 CK625_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN65 CK625 CK625_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP66 CK625_B CK625 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN66 CK625_B CK625 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divide by 2 on CK625 falling
XD2M d2s_b CK625 CK625_B rst_n_sync d2m d2m_b VDD VSS cmos_latch
XD2S d2m CK625_B CK625 rst_n_sync d2s d2s_b VDD VSS cmos_latch

* CK312 drivers
* CK312 also leaves the lane for the data flip-flops, so its final stage is the largest here.
XP31 c3 d2s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN31 c3 d2s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP32 c3_b d2s_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN32 c3_b d2s_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP33 CK312 c3 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u
XN33 CK312 c3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
XP34 CK312_B c3_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
XN34 CK312_B c3_b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XP35 CK312 CK312_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN35 CK312 CK312_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP36 CK312_B CK312 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN36 CK312_B CK312 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends
