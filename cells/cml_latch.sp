.subckt cml_latch D_P D_N CK_P CK_N VBN Q_P Q_N VDD VSS

* loads
XRP VDD Q_P VSS rppd w=2u l=6.9u b=0 $ 920 ohm, 0.55 V at 0.6 mA
XRN VDD Q_N VSS rppd w=2u l=6.9u b=0

* track pair
XNT1 Q_N D_P track VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u $ low vgs, the source sits near 0.43 V
XNT2 Q_P D_N track VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u

* hold pair
XNH1 Q_N Q_P hold VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u $ as the track pair, so the hold phase keeps the same common node
XNH2 Q_P Q_N hold VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u

* clock pair
* The on device runs in triode so that the common node stays high enough to cut off the
* other side at the clock low level of VDD - 0.5 V.
XNC1 track CK_P common VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u
XNC2 hold CK_N common VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u

* tail
XNT common VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u m=6 $ 6 units, 0.6 mA

.ends
