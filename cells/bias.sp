.subckt bias IREF VBN VBT VDD VSS

* reference and tail gate line
XDIODE IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ unit, 100 uA
XRVBN IREF VBN VSS rppd w=1u l=5u b=0 $ 1.3 kohm, filters tail kick off the gate line
XCVBN VBN VSS cap_cmim w=20u l=20u $ 0.6 pF

* tail dac branch
XCOPY PMIR IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 1:1 off the unit diode
XPDIODE PMIR PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 100 uA
XPOUT VBT PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=4 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 1:4, 400 uA

* The reference device's drain sits under a copy of the driver's on device, scaled to 400 uA,
* so it works at the driver tail's voltage. Without it the tails run 150 to 290 mV below the
* reference and deliver 13 mA at ss_cold.
XREP VBT VDD VTAIL VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ driver pair / 40
XTREF VTAIL VBT VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2 m=4 ad=1.615p as=2.89p pd=9.26u ps=18.36u $ four dac half units
XCVBT1 VBT VSS cap_cmim w=40u l=40u $ 2.4 pF
XCVBT2 VBT VSS cap_cmim w=40u l=40u $ 2.4 pF

.ends bias
