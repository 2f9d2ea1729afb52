cml latch clock-to-q and current, cml data, clocked at the buffer levels

.param vlow={vdd-0.5} vmid={vdd-0.25}

* supplies and tail bias
VDD vdd 0 {vdd}
VLATCH vdd_latch 0 {vdd}
IREF vdd vbn 100u
XREF vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* clock, 60 ps edges through the buffer's 100 ohm, started at mid-level
VCKP cksrc_p 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN cksrc_n 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP cksrc_p ck_p 100
RCKN cksrc_n ck_n 100

* rest of the clock net: five more latches, two coupling networks, divider and wire
* A latch clock pin is about 26 fF and a coupling network into its gate about 48 fF at tt.
CCKP ck_p 0 300f
CCKN ck_n 0 300f

* data from a cml stage, changed while the latch holds
VDP dsrc_p 0 PULSE({vlow} {vdd} 570p 60p 60p 740p 1600p)
VDN dsrc_n 0 PULSE({vdd} {vlow} 570p 60p 60p 740p 1600p)
RDP dsrc_p d_p 200
RDN dsrc_n d_n 200

* latch under test, loaded by the next latch and a multiplexer input with its wire
XDUT d_p d_n ck_p ck_n vbn q_p q_n vdd_latch 0 cml_latch
XNEXT q_p q_n ck_n ck_p vbn n_p n_n vdd 0 cml_latch
CQP q_p 0 41f
CQN q_n 0 41f

.control
tran 1p 3.6n
let ck = v(ck_p) - v(ck_n)
let q = v(q_p) - v(q_n)
foreach name rise_delay fall_delay supply
  let $name = -999
end
meas tran rise_delay trig ck val=0 rise=1 td=2.2n targ q val=0 rise=1 td=2.2n
meas tran fall_delay trig ck val=0 rise=1 td=3.0n targ q val=0 fall=1 td=3.0n
meas tran supply avg i(vlatch) from=2.0n to=3.6n
foreach name rise_delay fall_delay supply
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end
let ck_q_rise_ps = 1e12*rise_delay
let ck_q_fall_ps = 1e12*fall_delay
let ck_q_ps = max(ck_q_rise_ps, ck_q_fall_ps)
let current_ma = -1e3*supply
print ck_q_rise_ps ck_q_fall_ps ck_q_ps current_ma
.endc
.end
