clock buffer, coupling and multiplexer with the clock pattern

.include header.spice
.include ../cells/bias.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_buffer.sp
.include ../cells/gate_trim.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp
.include ../cells/cml_latch.sp
.include ../cells/retimer.sp
.include ../cells/driver.sp

.param duty=0.45 period=800p edge=60p code=16
.param high={duty*period}

* supplies, split to read each block current
VDD VDD 0 {vdd}
VBUF VDDBUF 0 {vdd}
VMUX VDDMUX 0 {vdd}
VPOST VDDPOST 0 {vdd}
VLOAD VDDLOAD 0 {vdd}
IREF VDD IREF 100u

* 50 ohm clock source, starting at its mid-level
VCKP CKSRC_P 0 PWL(0 0.9 {edge/2} 1.2 {high-edge/2} 1.2 {high+edge/2} 0.6 {period-edge/2} 0.6 {period+edge/2} 1.2) r={edge/2}
VCKN CKSRC_N 0 PWL(0 0.9 {edge/2} 0.6 {high-edge/2} 0.6 {high+edge/2} 1.2 {period-edge/2} 1.2 {period+edge/2} 0.6) r={edge/2}
RCKP CKSRC_P CKIN_P 50
RCKN CKSRC_N CKIN_N 50

* trim code
VT0 TRIM0 0 {vdd*floor(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*floor(code/2-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4-2*floor(code/8))}
VT3 TRIM3 0 {vdd*floor(code/8-2*floor(code/16))}
VT4 TRIM4 0 {vdd*floor(code/16-2*floor(code/32))}

XBIAS IREF VBN vbt VDD 0 bias
XSERVO G_P G_N VBN VBCK VDD 0 replica_servo
XCLOCK CKIN_P CKIN_N VBN CK_P CK_N VDDBUF 0 clock_buffer
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBCK VBCK_P VBCK_N VDD 0 gate_trim

* other clock loads: the retimer, the divider input (10 fF) and wire (75 fF)
VEVEN EVEN 0 {vdd}
VEVENB EVEN_B 0 0
VODD ODD 0 0
VODDB ODD_B 0 {vdd}
XRETIMER EVEN EVEN_B ODD ODD_B CK_P CK_N VBN RM0_P RM0_N RM1_P RM1_N RP0_P RP0_N RP1_P RP1_N VDDLOAD 0 retimer
CLOADP CK_P 0 85f
CLOADN CK_N 0 85f

* main multiplexer, clock pattern on its inputs
XCOUPLE CK_P CK_N VBCK_P VBCK_N G_P G_N VDD 0 clock_coupling
CGP G_P 0 10f
CGN G_N 0 10f
VD0P DSRC0_P 0 {vdd}
VD0N DSRC0_N 0 {vdd-0.55}
VD1P DSRC1_P 0 {vdd-0.55}
VD1N DSRC1_N 0 {vdd}
RD0P DSRC0_P IN0_P 150
RD0N DSRC0_N IN0_N 150
RD1P DSRC1_P IN1_P 150
RD1N DSRC1_N IN1_N 150
XMUX IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDDMUX 0 mux_core
CWOUTP OUT_P 0 15f
CWOUTN OUT_N 0 15f

* post multiplexer, one UI later
XCOUPLE2 CK_P CK_N VBCK_P VBCK_N H_P H_N VDD 0 clock_coupling
CHP H_P 0 10f
CHN H_N 0 10f
XPOST IN1_P IN1_N IN0_P IN0_N H_P H_N POUT_P POUT_N VDDPOST 0 mux_core
CWPOUTP POUT_P 0 15f
CWPOUTN POUT_N 0 15f

* driver as the load, main tail from the bench, post tail idle
XDRIVER OUT_P OUT_N POUT_P POUT_N TAIL_MAIN TAIL_POST TXP TXN VDDLOAD 0 driver
ITAILM TAIL_MAIN 0 16m
ITAILP TAIL_POST 0 1u
RLINE TXP TXN 100
CPADP TXP 0 200f
CPADN TXN 0 200f

.control
* trim sweep, each code from a fresh operating point
set codes = ( 16 0 4 8 12 15 17 20 24 28 31 )
foreach code $codes
alterparam code = $code
reset
tran 1p 20n

* a failed measure would keep an old value, so every one starts from a marker
foreach name ckmax ckmin gmax gmin omax omin ck_rise g_rise ck_fall g_fall odmax odmin out_rise out_fall ckr1 ckf1 ckr2 odr1 odf1 odr2 imux clock_vds_min buffer_tail_vds_min input_tail_vds_min ibuf ibias
  let $name = -999
end

* levels and edges over four settled periods
meas tran ckmax max v(ck_p) from=16n to=19.2n
meas tran ckmin min v(ck_p) from=16n to=19.2n
meas tran gmax max v(g_p) from=16n to=19.2n
meas tran gmin min v(g_p) from=16n to=19.2n
meas tran omax max v(out_p) from=16n to=19.2n
meas tran omin min v(out_p) from=16n to=19.2n
let ck_amp = ckmax - ckmin
let g_amp = gmax - gmin
let out_swing = omax - omin
let coupling_loss_db = -20*log10(g_amp/ck_amp)
let ck20 = ckmin + 0.2*ck_amp
let ck80 = ckmin + 0.8*ck_amp
let g20 = gmin + 0.2*g_amp
let g80 = gmin + 0.8*g_amp
meas tran ck_rise trig v(ck_p) val=ck20 rise=1 td=16n targ v(ck_p) val=ck80 rise=1 td=16n
meas tran g_rise trig v(g_p) val=g20 rise=1 td=16n targ v(g_p) val=g80 rise=1 td=16n
meas tran ck_fall trig v(ck_p) val=ck80 fall=1 td=16n targ v(ck_p) val=ck20 fall=1 td=16n
meas tran g_fall trig v(g_p) val=g80 fall=1 td=16n targ v(g_p) val=g20 fall=1 td=16n
let od = v(out_p) - v(out_n)
meas tran odmax max od from=16n to=19.2n
meas tran odmin min od from=16n to=19.2n
let od20 = odmin + 0.2*(odmax-odmin)
let od80 = odmin + 0.8*(odmax-odmin)
meas tran out_rise trig od val=od20 rise=1 td=16n targ od val=od80 rise=1 td=16n
meas tran out_fall trig od val=od80 fall=1 td=16n targ od val=od20 fall=1 td=16n

* crossings and currents
let ckd = v(ck_p) - v(ck_n)
meas tran ckr1 when ckd=0 rise=1 td=16n
meas tran ckf1 when ckd=0 fall=1 td=16n
meas tran ckr2 when ckd=0 rise=2 td=16n
meas tran odr1 when od=0 rise=1 td=16n
meas tran odf1 when od=0 fall=1 td=16n
meas tran odr2 when od=0 rise=2 td=16n
meas tran imux avg i(vmux) from=16n to=19.2n
meas tran clock_vds_min min v(xmux.src0) from=16n to=19.2n
meas tran buffer_tail_vds_min min v(xclock.src2) from=16n to=19.2n
meas tran input_tail_vds_min min v(xclock.src1) from=16n to=19.2n
meas tran ibuf avg i(vbuf) from=16n to=19.2n
meas tran ibias avg i(vdd) from=16n to=19.2n
let missing = 0
foreach name ckmax ckmin gmax gmin omax omin ck_rise g_rise ck_fall g_fall odmax odmin out_rise out_fall ckr1 ckf1 ckr2 odr1 odf1 odr2 imux clock_vds_min buffer_tail_vds_min input_tail_vds_min ibuf ibias
  if $name eq -999
    let missing = missing + 1
  end
end
if missing gt 0
  echo FAIL $&missing measurements failed at code $code
  quit 1
end

* duty of CK_P and the even and odd output UI
let ck_high = ckf1 - ckr1
if ckf1 lt ckr1
  let ck_high = (ckr2 - ckr1) - (ckr1 - ckf1)
end
let ck_duty = 100*ck_high/(ckr2 - ckr1)
let out_even = odf1 - odr1
if odf1 lt odr1
  let out_even = (odr2 - odr1) - (odr1 - odf1)
end
let out_odd = (odr2 - odr1) - out_even
let mux_ma = -1000*imux
let buffer_ma = -1000*ibuf
let bias_ma = -1000*ibias
echo code $code
print ck_amp g_amp coupling_loss_db ck_rise ck_fall g_rise g_fall out_rise out_fall out_swing
print ck_duty out_even out_odd mux_ma buffer_ma bias_ma
print gmax clock_vds_min buffer_tail_vds_min input_tail_vds_min
end
.endc
.end
