coupling network response into a biased multiplexer

.include header.spice
.include ../cells/bias.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp

VDD VDD 0 {vdd}
IREF VDD IREF 100u
XBIAS IREF VBN vbt VDD 0 bias
XSERVO G_P G_N VBN VBCK VDD 0 replica_servo

* clock buffer output impedance, 100 ohm a side
VCK CKSRC_P 0 dc 0.93 ac 0.5
VCKN CKSRC_N 0 dc 0.93 ac -0.5
RCKP CKSRC_P CK_P 100
RCKN CKSRC_N CK_N 100

XCOUPLE CK_P CK_N VBCK VBCK G_P G_N VDD 0 clock_coupling
CGP G_P 0 10f
CGN G_N 0 10f

* data held, output into a lumped driver input estimate
VIN0P IN0_P 0 1.2
VIN0N IN0_N 0 0.65
VIN1P IN1_P 0 0.65
VIN1N IN1_N 0 1.2
XMUX IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDD 0 mux_core
COUTP OUT_P 0 250f
COUTN OUT_N 0 250f

.control
ac dec 50 1meg 10g
foreach name peak corner_hz loss_db
  let $name = -999
end
let gain = vdb(g_p) - vdb(ck_p)
meas ac peak max gain
let corner_level = peak - 3
meas ac corner_hz when gain=corner_level rise=1
meas ac loss_db find gain at=1.25g
foreach name peak corner_hz loss_db
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end
print corner_hz loss_db
.endc
.end
