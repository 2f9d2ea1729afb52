.subckt latch_tree D0 D1 D2 D3 D4 D5 D6 D7 CK312 CK312_B CK625 CK625_B CK1250 CK1250_B EVEN EVEN_B ODD ODD_B VDD VSS

* word capture on CK312 rising
XW0M D0 CK312_B CK312 VDD w0m w0m_b VDD VSS cmos_latch
XW0S w0m CK312 CK312_B VDD word0 word0_b VDD VSS cmos_latch
XW1M D1 CK312_B CK312 VDD w1m w1m_b VDD VSS cmos_latch
XW1S w1m CK312 CK312_B VDD word1 word1_b VDD VSS cmos_latch
XW2M D2 CK312_B CK312 VDD w2m w2m_b VDD VSS cmos_latch
XW2S w2m CK312 CK312_B VDD word2 word2_b VDD VSS cmos_latch
XW3M D3 CK312_B CK312 VDD w3m w3m_b VDD VSS cmos_latch
XW3S w3m CK312 CK312_B VDD word3 word3_b VDD VSS cmos_latch
XW4M D4 CK312_B CK312 VDD w4m w4m_b VDD VSS cmos_latch
XW4S w4m CK312 CK312_B VDD word4 word4_b VDD VSS cmos_latch
XW5M D5 CK312_B CK312 VDD w5m w5m_b VDD VSS cmos_latch
XW5S w5m CK312 CK312_B VDD word5 word5_b VDD VSS cmos_latch
XW6M D6 CK312_B CK312 VDD w6m w6m_b VDD VSS cmos_latch
XW6S w6m CK312 CK312_B VDD word6 word6_b VDD VSS cmos_latch
XW7M D7 CK312_B CK312 VDD w7m w7m_b VDD VSS cmos_latch
XW7S w7m CK312 CK312_B VDD word7 word7_b VDD VSS cmos_latch

* 8:4, the later bit of each pair waits for CK312 low
XL4 word4 CK312_B CK312 VDD late4 late4_b VDD VSS cmos_latch
XL6 word6 CK312_B CK312 VDD late6 late6_b VDD VSS cmos_latch
XL5 word5 CK312_B CK312 VDD late5 late5_b VDD VSS cmos_latch
XL7 word7 CK312_B CK312 VDD late7 late7_b VDD VSS cmos_latch
XPM04A1 m04_pa word0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM04A2 stream04_b CK312 m04_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM04A2 stream04_b CK312_B m04_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM04A1 m04_na word0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM04B1 m04_pb late4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM04B2 stream04_b CK312_B m04_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM04B2 stream04_b CK312 m04_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM04B1 m04_nb late4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM04O stream04 stream04_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM04O stream04 stream04_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM26A1 m26_pa word2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM26A2 stream26_b CK312 m26_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM26A2 stream26_b CK312_B m26_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM26A1 m26_na word2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM26B1 m26_pb late6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM26B2 stream26_b CK312_B m26_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM26B2 stream26_b CK312 m26_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM26B1 m26_nb late6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM26O stream26 stream26_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM26O stream26 stream26_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM15A1 m15_pa word1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM15A2 stream15_b CK312 m15_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM15A2 stream15_b CK312_B m15_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM15A1 m15_na word1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM15B1 m15_pb late5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM15B2 stream15_b CK312_B m15_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM15B2 stream15_b CK312 m15_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM15B1 m15_nb late5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM15O stream15 stream15_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM15O stream15 stream15_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM37A1 m37_pa word3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM37A2 stream37_b CK312 m37_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM37A2 stream37_b CK312_B m37_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM37A1 m37_na word3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM37B1 m37_pb late7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPM37B2 stream37_b CK312_B m37_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM37B2 stream37_b CK312 m37_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNM37B1 m37_nb late7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPM37O stream37 stream37_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM37O stream37 stream37_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* 4:2 retiming on CK625 rising
XH04M stream04 CK625_B CK625 VDD h04m h04m_b VDD VSS cmos_latch
XH04S h04m CK625 CK625_B VDD hold04 hold04_b VDD VSS cmos_latch
XH26M stream26 CK625_B CK625 VDD h26m h26m_b VDD VSS cmos_latch
XH26S h26m CK625 CK625_B VDD hold26 hold26_b VDD VSS cmos_latch
XH15M stream15 CK625_B CK625 VDD h15m h15m_b VDD VSS cmos_latch
XH15S h15m CK625 CK625_B VDD hold15 hold15_b VDD VSS cmos_latch
XH37M stream37 CK625_B CK625 VDD h37m h37m_b VDD VSS cmos_latch
XH37S h37m CK625 CK625_B VDD hold37 hold37_b VDD VSS cmos_latch
XL26 hold26 CK625_B CK625 VDD late26 late26_b VDD VSS cmos_latch
XL37 hold37 CK625_B CK625 VDD late37 late37_b VDD VSS cmos_latch

* 4:2 select
XPSETA1 set_pa hold04 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSETA2 even_n CK625 set_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSETA2 even_n CK625_B set_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSETA1 set_na hold04 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSETB1 set_pb late26 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSETB2 even_n CK625_B set_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSETB2 even_n CK625 set_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSETB1 set_nb late26 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSEBA1 seb_pa hold04_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSEBA2 even_b_n CK625 seb_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSEBA2 even_b_n CK625_B seb_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSEBA1 seb_na hold04_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSEBB1 seb_pb late26_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSEBB2 even_b_n CK625_B seb_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSEBB2 even_b_n CK625 seb_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSEBB1 seb_nb late26_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSOTA1 sot_pa hold15 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSOTA2 odd_n CK625 sot_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSOTA2 odd_n CK625_B sot_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSOTA1 sot_na hold15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSOTB1 sot_pb late37 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSOTB2 odd_n CK625_B sot_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSOTB2 odd_n CK625 sot_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSOTB1 sot_nb late37 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSOBA1 sob_pa hold15_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSOBA2 odd_b_n CK625 sob_pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSOBA2 odd_b_n CK625_B sob_na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSOBA1 sob_na hold15_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSOBB1 sob_pb late37_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPSOBB2 odd_b_n CK625_B sob_pb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNSOBB2 odd_b_n CK625 sob_nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSOBB1 sob_nb late37_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output retiming on CK1250 rising
* The divider path is too slow and too corner-dependent to place the tree's edges
* between the retimer's sampling edges, so the full-rate clock sets them instead.
XRETM even_n CK1250_B CK1250 VDD retm retm_b VDD VSS cmos_latch
XRETS retm CK1250 CK1250_B VDD even_q even_qb VDD VSS cmos_latch
XREBM even_b_n CK1250_B CK1250 VDD rebm rebm_b VDD VSS cmos_latch
XREBS rebm CK1250 CK1250_B VDD even_b_q even_b_qb VDD VSS cmos_latch
XROTM odd_n CK1250_B CK1250 VDD rotm rotm_b VDD VSS cmos_latch
XROTS rotm CK1250 CK1250_B VDD odd_q odd_qb VDD VSS cmos_latch
XROBM odd_b_n CK1250_B CK1250 VDD robm robm_b VDD VSS cmos_latch
XROBS robm CK1250 CK1250_B VDD odd_b_q odd_b_qb VDD VSS cmos_latch
* output drivers, 2x for a 12 um CML pair and the wire
XPRETO EVEN even_q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNRETO EVEN even_q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPREBO EVEN_B even_b_q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNREBO EVEN_B even_b_q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPROTO ODD odd_q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNROTO ODD odd_q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPROBO ODD_B odd_b_q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNROBO ODD_B odd_b_q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
