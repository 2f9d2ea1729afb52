replica servo: multiplexer current at the servoed clock gate bias

.include ../cells/bias.sp
.include ../cells/replica_servo.sp
* The coupling networks and cores are drawn, so their extracted netlists are read here directly.
* This configuration does not list them, and would otherwise simulate their schematics.
.include ../build/merged/clock_coupling.spice
.include ../build/merged/mux_core.spice

.param vlow={vdd-0.5} vmid={vdd-0.25} vlo={vdd-0.55}

* supplies and bias
VDD vdd 0 {vdd}
VMUX vdd_mux 0 {vdd}
VPOST vdd_post 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias
XSERVO g_p g_n vbn vbck vdd 0 replica_servo

* clock at the buffer's output levels, 60 ps edges through its 100 ohm, started at mid-level
VCKP cksrc_p 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN cksrc_n 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP cksrc_p ck_p 100
RCKN cksrc_n ck_n 100

* rest of the clock net: seven retimer latches (26 fF each), the divider and wire
CCKP ck_p 0 250f
CCKN ck_n 0 250f

* both coupling networks on VBCK, as the trim leaves them at code 16, with gate wire estimates
XCOUPLE ck_p ck_n vbck vbck g_p g_n vdd 0 clock_coupling
XCOUPLE2 ck_p ck_n vbck vbck h_p h_n vdd 0 clock_coupling
CGP g_p 0 10f
CGN g_n 0 10f
CHP h_p 0 10f
CHN h_n 0 10f

* data held through the last latches' 920 ohm loads
VD0P dsrc0_p 0 {vdd}
VD0N dsrc0_n 0 {vlo}
VD1P dsrc1_p 0 {vlo}
VD1N dsrc1_n 0 {vdd}
RD0P dsrc0_p in0_p 920
RD0N dsrc0_n in0_n 920
RD1P dsrc1_p in1_p 920
RD1N dsrc1_n in1_n 920

* main core into the driver's main pair and wire, post core into the post pair (half as wide)
XMUX in0_p in0_n in1_p in1_n g_p g_n out_p out_n vdd_mux 0 mux_core
COUTP out_p 0 205f
COUTN out_n 0 205f
XPOST in1_p in1_n in0_p in0_n h_p h_n pout_p pout_n vdd_post 0 mux_core
CPOUTP pout_p 0 110f
CPOUTN pout_n 0 110f

.control
tran 2p 40n

* settled figures over the last eight clock periods
foreach name imux ipost vbck_final
  let $name = -999
end
meas tran imux avg i(vmux) from=33.6n to=40n
meas tran ipost avg i(vpost) from=33.6n to=40n
meas tran vbck_final avg v(vbck) from=33.6n to=40n
foreach name imux ipost vbck_final
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end

* settling of VBCK averaged over each clock period, to the end of the last period off by 1 %
let settle_ns = 0
let period = 0
while period lt 42
  let from = period*0.8n
  let to = from + 0.8n
  let level = -999
  meas tran level avg v(vbck) from=$&from to=$&to
  if level eq -999
    echo FAIL measurement of VBCK in period $&period
    quit 1
  end
  echo vbck_period $&period $&level
  if abs(level - vbck_final) gt 0.01*vbck_final
    let settle_ns = 1e9*to
  end
  let period = period + 1
end

let mux_ma = -1e3*imux
let post_ma = -1e3*ipost
let vbck_mv = 1e3*vbck_final
print mux_ma post_ma vbck_mv settle_ns
.endc
.end
