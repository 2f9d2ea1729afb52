.subckt replica_servo G_P G_N VBN VBCK VDD VSS

* reference, four IREF units into VBCK
XCOPY PMIR VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 4 units, 400 uA
XPDIODE PMIR PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 400 uA at about 0.6 V
XPOUT VBCK PMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=4 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 1:1, long for a high output impedance at VBCK

* clocked replicas of both multiplexer halves
* Each replica's clock gate sits on a multiplexer gate, so it sees the same clock amplitude and
* bias as the core, and the two average to 1/9 of the multiplexer current. VBCK settles where
* that equals the reference.
XINP VBCK VDD SP VSS sg13_lv_nmos w=2.66u l=0.13u ng=1 ad=0.904p as=0.904p pd=6.0u ps=6.0u $ on input device, 1/9
XCKP SP G_P VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 ad=0.979p as=0.979p pd=6.44u ps=6.44u $ clock device, 1/9
XINN VBCK VDD SN VSS sg13_lv_nmos w=2.66u l=0.13u ng=1 ad=0.904p as=0.904p pd=6.0u ps=6.0u
XCKN SN G_N VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 ad=0.979p as=0.979p pd=6.44u ps=6.44u

* loop filter
* The gate bias returns through the coupling resistors, a pole near 5 ns. The series resistor
* puts a zero on it, so the loop settles as a single pole of about C/gm. The small capacitor
* takes the replicas' 2.5 GHz ripple off VBCK.
XRZ VBCK VFILT VSS rppd w=1u l=10.8u b=0 $ 2.8 kohm, zero near 5 ns
XCF VFILT VSS cap_cmim w=20u l=30u $ 0.9 pF, with XCF2 about 3 ns of loop time constant
XCF2 VFILT VSS cap_cmim w=20u l=30u
XCR VBCK VSS cap_cmim w=14u l=14u $ 0.3 pF, ripple
.ends replica_servo
