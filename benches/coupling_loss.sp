clock coupling loss into the multiplexer clock gate

.include ../cells/bias.sp
.include ../cells/replica_servo.sp

* supply and bias
VDD vdd 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias
XSERVO g_p g_n vbn vbck vdd 0 replica_servo

* clock buffer output, 100 ohm a side, at its mid-level
VCKP cksrc_p 0 dc {vdd-0.25} ac 0.5
VCKN cksrc_n 0 dc {vdd-0.25} ac -0.5
RCKP cksrc_p ck_p 100
RCKN cksrc_n ck_n 100

* network under test, gate wire estimate
XCOUPLE ck_p ck_n vbck vbck g_p g_n vdd 0 clock_coupling
CGP g_p 0 10f
CGN g_n 0 10f

* multiplexer as the gate load, data held, driver main pair and wire on its outputs
VIN0P in0_p 0 {vdd}
VIN0N in0_n 0 {vdd-0.55}
VIN1P in1_p 0 {vdd-0.55}
VIN1N in1_n 0 {vdd}
XMUX in0_p in0_n in1_p in1_n g_p g_n out_p out_n vdd 0 mux_core
COUTP out_p 0 205f
COUTN out_n 0 205f

.control
ac dec 50 1meg 10g
foreach name peak_gain corner_hz clock_gain
  let $name = -999
end
let gain = vdb(g_p) - vdb(ck_p)
meas ac peak_gain max gain
let corner_level = peak_gain - 3
meas ac corner_hz when gain=corner_level rise=1
meas ac clock_gain find gain at=1.25g
foreach name peak_gain corner_hz clock_gain
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end
let loss_db = -clock_gain
let corner_mhz = corner_hz/1e6
print loss_db corner_mhz
.endc
.end
