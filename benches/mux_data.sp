multiplexer with interleaved prbs7 data through the clock path

.include header.spice
.include ../cells/bias.sp
.include ../cells/clock_buffer.sp
.include ../cells/gate_trim.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp
.include ../cells/cml_latch.sp
.include ../cells/retimer.sp
.include ../cells/driver.sp

.param duty=0.45 period=800p edge=60p code=30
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

* main multiplexer
XCOUPLE CK_P CK_N VBCK_P VBCK_N G_P G_N VDD 0 clock_coupling
CGP G_P 0 10f
CGN G_N 0 10f
.param vhi={vdd} vlo={vdd-0.55}
* prbs7 split into even (IN0) and odd (IN1) streams, each changed while its half is deselected
VD0P DSRC0_P 0 PWL(0 {vhi} 3035p {vhi} 3085p {vlo} 7835p {vlo} 7885p {vhi} 8635p {vhi} 8685p {vlo} 12635p {vlo} 12685p {vhi} 14235p {vhi} 14285p {vlo})
VD0N DSRC0_N 0 PWL(0 {vlo} 3035p {vlo} 3085p {vhi} 7835p {vhi} 7885p {vlo} 8635p {vlo} 8685p {vhi} 12635p {vhi} 12685p {vlo} 14235p {vlo} 14285p {vhi})
VD1P DSRC1_P 0 PWL(0 {vhi} 2635p {vhi} 2685p {vlo} 5035p {vlo} 5085p {vhi} 5835p {vhi} 5885p {vlo} 7435p {vlo} 7485p {vhi} 8235p {vhi} 8285p {vlo}
+ 9835p {vlo} 9885p {vhi} 11435p {vhi} 11485p {vlo} 12235p {vlo} 12285p {vhi} 13835p {vhi} 13885p {vlo} 14635p {vlo} 14685p {vhi}
+ 15435p {vhi} 15485p {vlo} 16235p {vlo} 16285p {vhi})
VD1N DSRC1_N 0 PWL(0 {vlo} 2635p {vlo} 2685p {vhi} 5035p {vhi} 5085p {vlo} 5835p {vlo} 5885p {vhi} 7435p {vhi} 7485p {vlo} 8235p {vlo} 8285p {vhi}
+ 9835p {vhi} 9885p {vlo} 11435p {vlo} 11485p {vhi} 12235p {vhi} 12285p {vlo} 13835p {vlo} 13885p {vhi} 14635p {vhi} 14685p {vlo}
+ 15435p {vlo} 15485p {vhi} 16235p {vhi} 16285p {vlo})
RD0P DSRC0_P IN0_P 150
RD0N DSRC0_N IN0_N 150
RD1P DSRC1_P IN1_P 150
RD1N DSRC1_N IN1_N 150
XMUX IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDDMUX 0 mux_core
CWOUTP OUT_P 0 15f
CWOUTN OUT_N 0 15f

* post multiplexer, here only a clock and data load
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
tran 1p 17.6n
let od = v(out_p) - v(out_n)
compose even values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0
compose odd values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1

* sample each UI at its centre from the fourth clock on
let errors = 0
let bits = 0
let worst = 1
let cycle = 4
while cycle lt 22
  let t_even = cycle*800p + 290p
  let t_odd = cycle*800p + 690p
  let v_even = -999
  let v_odd = -999
  meas tran v_even find od at=$&t_even
  meas tran v_odd find od at=$&t_odd
  if (v_even eq -999) or (v_odd eq -999)
    echo FAIL sample missing in cycle $&cycle
    quit 1
  end
  let got_even = v_even gt 0
  let got_odd = v_odd gt 0
  let want_even = even[cycle] gt 0.5
  let want_odd = odd[cycle] gt 0.5
  if got_even ne want_even
    let errors = errors + 1
  end
  if got_odd ne want_odd
    let errors = errors + 1
  end
  if abs(v_even) lt worst
    let worst = abs(v_even)
  end
  if abs(v_odd) lt worst
    let worst = abs(v_odd)
  end
  let bits = bits + 2
  let cycle = cycle + 1
end
let centre_margin_mv = 1000*worst

* edges and current over the settled part
foreach name odmax odmin out_rise out_fall imux
  let $name = -999
end
meas tran odmax max od from=8n to=17.6n
meas tran odmin min od from=8n to=17.6n
let od20 = odmin + 0.2*(odmax-odmin)
let od80 = odmin + 0.8*(odmax-odmin)
meas tran out_rise trig od val=od20 rise=1 td=8n targ od val=od80 rise=1 td=8n
meas tran out_fall trig od val=od80 fall=1 td=8n targ od val=od20 fall=1 td=8n
meas tran imux avg i(vmux) from=8n to=17.6n
foreach name odmax odmin out_rise out_fall imux
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end
let mux_ma = -1000*imux
print bits errors centre_margin_mv out_rise out_fall mux_ma
if errors gt 0
  echo FAIL bit errors
  quit 1
end
.endc
.end
