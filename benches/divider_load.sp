* divider alone, loaded by the tree and the data flip-flops, reset release and current

.include header.spice
.include ../cells/cmos_latch.sp
.include ../cells/divider.sp
.include ../cells/latch_tree.sp
.include sg13g2_stdcell.spice

.param vlow={vdd-0.5} vmid={vdd-0.25}

VDD vdd 0 {vdd}
VDIV vdd vdd_div 0

* clock at the buffer levels, 60 ps edges through 100 ohm, started at mid-level
VCKP ckp_src 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN ckn_src 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP ckp_src ck_p 100
RCKN ckn_src ck_n 100
CWCKP ck_p 0 75f
CWCKN ck_n 0 75f

* lane reset, released at 3 ns
VRST rst_src 0 PWL(0 0 3n 0 3.1n {vdd})
RRST rst_src rst_n 100

XDIV ck_p ck_n rst_n ck1250 ck1250_b ck625 ck625_b ck312 ck312_b vdd_div 0 divider
CW1250 ck1250 0 15f
CW1250B ck1250_b 0 15f
CW625 ck625 0 15f
CW625B ck625_b 0 15f
CW312 ck312 0 30f
CW312B ck312_b 0 15f
CPIN312 ck312 0 50f

* clock loads, a quiet tree and the data flip-flops
XTREE 0 0 0 0 0 0 0 0 ck312 ck312_b ck625 ck625_b ck1250 ck1250_b even even_b odd odd_b vdd 0 latch_tree
XF0 q0 qn0 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF1 q1 qn1 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF2 q2 qn2 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF3 q3 qn3 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF4 q4 qn4 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF5 q5 qn5 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF6 q6 qn6 ck312 0 vdd vdd 0 sg13g2_dfrbp_1
XF7 q7 qn7 ck312 0 vdd vdd 0 sg13g2_dfrbp_1

.control
tran 2p 16n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2
let ck = v(ck_p) - v(ck_n)

meas tran release when v(rst_n)=$&half rise=1
meas tran ck625_first_fall when v(ck625)=$&half fall=1 from=3n
meas tran ck312_first_fall when v(ck312)=$&half fall=1 from=3n
meas tran ck312_first_rise when v(ck312)=$&half rise=1 from=3n
let ck312_first_rise_after_release = ck312_first_rise - release

* delay from CK falling to each divider edge
meas tran ck_fall when ck=0 fall=1 from=12n
meas tran ckc_rise when v(ck1250)=$&half rise=1 from=$&ck_fall
meas tran ck625_edge when v(ck625)=$&half cross=1 from=$&ck_fall
meas tran ck312_edge when v(ck312)=$&half cross=1 from=10.4n
meas tran ck625_fall when v(ck625)=$&half fall=1 from=10n
let ck_to_ckc = ckc_rise - ck_fall
let ck_to_ck625 = ck625_edge - ck_fall
let ck625_to_ck312 = ck312_edge - ck625_fall

meas tran divider_current avg i(VDIV) from=9.6n to=16n
print release ck625_first_fall ck312_first_fall ck312_first_rise ck312_first_rise_after_release
print ck_to_ckc ck_to_ck625 ck625_to_ck312 divider_current
wrdata divider_wave.txt ck v(xdiv.ina) v(xdiv.a1) v(ck1250) v(xdiv.d1s) v(ck625) v(ck312) v(xdiv.rst_n_sync)
.endc

.end
