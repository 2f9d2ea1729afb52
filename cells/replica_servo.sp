.subckt replica_servo G_P G_N VBN VBCK VDD VSS

* reference, four IREF units into VBCK
XCOPY PMIR VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 4 units, 400 uA
XPDIODE PMIR PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 400 uA at about 0.6 V
XPOUT VBCK PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 1:1, long for a high output impedance at VBCK

* clocked replicas of both multiplexer halves
* Each replica's clock gate sits on a multiplexer gate, so it sees the same clock amplitude and
* bias as the core. VBCK settles where the two replicas together carry the reference.
* The replicas are 1/8.4 of a core half rather than 1/9. The reference reaches VBCK as 350 uA
* at ss and 417 uA at ff_cold, because the copy's drain follows VDD, and the core draws about
* 10 % more than its width ratio, so at 1/9 the core drew 4.23 mA at ff_cold (mux_swing bench).
XINP VBCK VDD SP VSS sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u $ on input device, 1/8.4
XCKP SP G_P VSS VSS sg13_lv_nmos w=3.08u l=0.13u ng=1 ad=1.047p as=1.047p pd=6.84u ps=6.84u $ clock device, 1/8.4
XINN VBCK VDD SN VSS sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u
XCKN SN G_N VSS VSS sg13_lv_nmos w=3.08u l=0.13u ng=1 ad=1.047p as=1.047p pd=6.84u ps=6.84u

* loop filter
* The gate bias returns through the coupling resistors, a pole near 5 ns. The series resistor
* puts a zero on it, so the loop settles as a single pole of about C/gm. The small capacitor
* takes the replicas' 2.5 GHz ripple off VBCK.
XRZ VBCK VFILT VSS rppd w=1u l=10.8u b=0 $ 2.8 kohm, zero near 5 ns
XCF VFILT VSS cap_cmim w=20u l=30u $ 0.9 pF, with XCF2 about 3 ns of loop time constant
XCF2 VFILT VSS cap_cmim w=20u l=30u
XCR VBCK VSS cap_cmim w=14u l=14u $ 0.3 pF, ripple
.ends replica_servo
