* cml_latch clock-to-Q, swing and current, with CML and rail-to-rail data

.include header.spice
.include ../cells/cml_latch.sp

.param vlow={vdd-0.5} vmid={vdd-0.25}

* supplies and tail gate
VDD vdd 0 {vdd}
VDUT vdd vdd_dut 0
VRAIL vdd_rail 0 {vdd}
IREF vdd vbn 100u
XREF vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* clock at the buffer levels, 60 ps edges through 100 ohm, started at mid-level
VCKP ckp_src 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN ckn_src 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP ckp_src ck_p 100
RCKN ckn_src ck_n 100
CCKP ck_p 0 50f
CCKN ck_n 0 50f

* data, one bit a clock, edges while the latch holds
VDP dp_src 0 PULSE({vlow} {vdd} 570p 60p 60p 740p 1600p)
VDN dn_src 0 PULSE({vdd} {vlow} 570p 60p 60p 740p 1600p)
RDP dp_src d_p 200
RDN dn_src d_n 200
VRP rp_src 0 PULSE(0 {vdd} 570p 60p 60p 740p 1600p)
VRN rn_src 0 PULSE({vdd} 0 570p 60p 60p 740p 1600p)
RRP rp_src r_p 100
RRN rn_src r_n 100

* latches under test, each loaded by a negative latch and a mux input estimate
XCML d_p d_n ck_p ck_n vbn q_p q_n vdd_dut 0 cml_latch
XCMLLOAD q_p q_n ck_n ck_p vbn l1_p l1_n vdd_rail 0 cml_latch
CQP q_p 0 33f
CQN q_n 0 33f
XRAIL r_p r_n ck_p ck_n vbn s_p s_n vdd_rail 0 cml_latch
XRAILLOAD s_p s_n ck_n ck_p vbn l2_p l2_n vdd_rail 0 cml_latch
CSP s_p 0 33f
CSN s_n 0 33f

.control
tran 1p 9.6n
let ck = v(ck_p) - v(ck_n)
let q = v(q_p) - v(q_n)
let s = v(s_p) - v(s_n)
meas tran q_rise when q=0 rise=2
meas tran q_fall when q=0 fall=2
meas tran s_rise when s=0 rise=2
meas tran s_fall when s=0 fall=2
let from_q_rise = q_rise - 400p
let from_q_fall = q_fall - 400p
let from_s_rise = s_rise - 400p
let from_s_fall = s_fall - 400p
meas tran ck_q_rise when ck=0 rise=1 from=$&from_q_rise
meas tran ck_q_fall when ck=0 rise=1 from=$&from_q_fall
meas tran ck_s_rise when ck=0 rise=1 from=$&from_s_rise
meas tran ck_s_fall when ck=0 rise=1 from=$&from_s_fall
meas tran latch_current avg i(VDUT) from=3.2n to=9.6n
meas tran q_high max v(q_p) from=3.2n to=9.6n
meas tran q_low min v(q_p) from=3.2n to=9.6n
meas tran tail_drain min v(xcml.common) from=3.2n to=9.6n
let cml_ck_to_q_rise = q_rise - ck_q_rise
let cml_ck_to_q_fall = q_fall - ck_q_fall
let rail_ck_to_q_rise = s_rise - ck_s_rise
let rail_ck_to_q_fall = s_fall - ck_s_fall
let swing = q_high - q_low
print cml_ck_to_q_rise cml_ck_to_q_fall rail_ck_to_q_rise rail_ck_to_q_fall latch_current swing tail_drain
wrdata latch_wave.txt ck q s v(q_p) v(q_n)
.endc

.end
