.subckt bias IREF VBN VDD VSS

* reference and tail gate line
XDIODE IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRVBN IREF VBN VSS rppd w=1u l=5u b=0 $ 1.3 kohm, filters tail kick off the gate line
XCVBN VBN VSS cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
