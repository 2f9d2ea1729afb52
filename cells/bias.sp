.subckt bias IREF VBN VBCK VDD VSS

* reference and tail gate line
XDIODE IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRVBN IREF VBN VSS rppd w=1u l=5u b=0 $ 1.3 kohm, filters tail kick off the gate line
XCVBN VBN VSS cap_cmim w=20u l=20u $ 0.6 pF

* copy of the reference
XCOPY PMIR VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XPDIODE PMIR PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 100 uA at about 0.6 V
XPOUT VBCK PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 1:1

* clock transistor replica
XREPLICA VBCK VBCK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1/13 of a mux clock transistor
XCVBCK VBCK VSS cap_cmim w=20u l=20u $ 0.6 pF, holds VBCK against the coupling resistors
.ends bias
