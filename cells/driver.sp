.subckt driver MAIN_P MAIN_N POSTIN_P POSTIN_N TAIL_MAIN TAIL_POST OUT_P OUT_N VDD VSS

* loads
XRLP VDD OUT_P VSS rppd w=20u l=3.58u b=0  $ 50 ohm, wide for up to 16 mA
XRLN VDD OUT_N VSS rppd w=20u l=3.58u b=0  $ 50 ohm, wide for up to 16 mA

* main pair
XMP OUT_N MAIN_P TAIL_MAIN VSS sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u  $ tail 50 mV above vdsat at ss_cold
XMN OUT_P MAIN_N TAIL_MAIN VSS sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u  $ tail 50 mV above vdsat at ss_cold

* post pair, crossed to subtract
XPP OUT_P POSTIN_P TAIL_POST VSS sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  $ 6.2 mA at code 31, tail above vdsat at ss_cold
XPN OUT_N POSTIN_N TAIL_POST VSS sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  $ 6.2 mA at code 31, tail above vdsat at ss_cold

.ends driver
