duty detector on a 1010 pad wave: ripple, settling after enable, offset, input capacitance and current

.include ../cells/duty_detector.sp

.param period=800p edge=40p share=0.5 strobe_period=10n pad_cm=1.0
.param enabled=1 enable_at=10n
.csparam enable_at={enable_at}
.param even={share*period}
.csparam share={share}

* supplies, the detector on its own
VDD VDD 0 {vdd}
VDET VDDDET 0 {vdd}
IREF VDD VBN 100u
XREF VBN VBN 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* pads as the driver and far end leave them, 25 ohm a side, 8'h55 with the given even share, 0.4 V
* either side of the pad common mode
.param pad_high={pad_cm+0.2} pad_low={pad_cm-0.2}
VPADP PADSRC_P 0 dc {pad_cm} ac 0.5 PWL(0 {pad_cm} {edge/2} {pad_high} {even-edge/2} {pad_high} {even+edge/2} {pad_low} {period-edge/2} {pad_low} {period+edge/2} {pad_high}) r={edge/2}
VPADN PADSRC_N 0 dc {pad_cm} ac -0.5 PWL(0 {pad_cm} {edge/2} {pad_low} {even-edge/2} {pad_low} {even+edge/2} {pad_high} {period-edge/2} {pad_high} {period+edge/2} {pad_low}) r={edge/2}
VOFFSET PADOFF_P PADSRC_P dc 0
RPADP PADOFF_P TXP 25
RPADN PADSRC_N TXN 25
CPADP TXP 0 400f
CPADN TXN 0 400f

* strobe from 100 ns
VSTROBE STROBE_SRC 0 PULSE(0 {vdd} 100n 100p 100p 2n {strobe_period})
RSTROBE STROBE_SRC DCD_CLK 100

* enable, high from the start or raised at enable_at
VENABLE ENABLE_SRC 0 PWL(0 {enabled*vdd} {enable_at} {enabled*vdd} {enable_at+100p} {vdd})
RENABLE ENABLE_SRC DCD_EN 1k

* equaliser off
VEQUALISE EQUALISE_SRC 0 0
REQUALISE EQUALISE_SRC DCD_EQ 1k

VPROBE TXP DETP 0
XDETECTOR DETP TXN DCD_CLK DCD_EN DCD_EQ VBN DCD_OUT VDDDET 0 duty_detector
CWDCDOUT DCD_OUT 0 10f

.options method=gear
.control
* ripple at the null, then the settling on a 47 % even share from the detector's enable at
* 10 ns, to within 0.25 mV of the settled ripple band, with the current before the enable
foreach run 0 1
  if $run = 1
    alterparam share = 0.47
    alterparam enabled = 0
    reset
  end
  tran 1p 104n 0 5p
  let fil = v(xdetector.fil_p) - v(xdetector.fil_n)
  let drop = 2 * v(vdd) - v(xdetector.lim_p) - v(xdetector.lim_n)
  foreach name fil_end fil_max fil_min amplitude detector_current out_high
    let $name = -999
  end
  meas tran fil_end avg fil from=94.4n to=99.2n
  meas tran fil_max max fil from=94.4n to=99.2n
  meas tran fil_min min fil from=94.4n to=99.2n
  meas tran amplitude avg drop from=94.4n to=99.2n
  meas tran detector_current avg i(vdet) from=94.4n to=99.2n
  meas tran out_high find v(dcd_out) at=103n
  if $run = 1
    let off_current = -999
    meas tran off_current avg i(vdet) from=2n to=9.5n
    if off_current eq -999
      echo FAIL measurement off_current
      quit 1
    end
    let off_ua = -1e6 * off_current
    set detector_off_ua = $&off_ua
  end
  foreach name fil_end fil_max fil_min amplitude detector_current out_high
    if $name eq -999
      echo FAIL measurement $name
      quit 1
    end
  end
  if $run = 0
    let ripple = 1000 * (fil_max - fil_min)
    let level = 1000 * fil_end
    set ripple_mv = $&ripple
    set null_level_mv = $&level
    set null_out = $&out_high
  else
    let upper = fil_max + 0.25e-3
    let lower = fil_min - 0.25e-3
    let index = length(time) - 1
    while time[index] gt 99.2n
      let index = index - 1
    end
    while index gt 0 and fil[index] lt upper and fil[index] gt lower
      let index = index - 1
    end
    let settle = 1e9 * (time[index] - enable_at)
    let level = 1000 * fil_end
    let expected = 1000 * amplitude * (2 * 0.47 - 1)
    let swing = 1000 * amplitude
    let current = -1000 * detector_current
    set settle_ns = $&settle
    set step_level_mv = $&level
    set step_expected_mv = $&expected
    set step_out = $&out_high
    set amplitude_mv = $&swing
    set detector_ma = $&current
  end
end
* offset: a successive approximation on a pad offset at the balanced share, 40 ns a step, then
* the filtered level at the last trial against the level of the balanced input
alterparam share = 0.5
alterparam enabled = 1
alterparam strobe_period = 40n
reset
setplot const
let trial = 0
let step = 16m
let reading = 101.5n
stop when time = $&reading
tran 1p 462n 0 5p
foreach bit 1 2 3 4 5 6 7 8 9
  let last = length(v(dcd_out)) - 1
  if v(dcd_out)[last] gt 0.6
    let trial = trial - step
  else
    let trial = trial + step
  end
  let step = step / 2
  alter voffset dc = $&trial
  let reading = reading + 40n
  stop when time = $&reading
  resume
end
let fil = v(xdetector.fil_p) - v(xdetector.fil_n)
let window_end = reading - 1.5n
let window_start = window_end - 4.8n
let trip = -999
meas tran trip avg fil from=$&window_start to=$&window_end
if trip eq -999
  echo FAIL measurement trip
  quit 1
end
let offset = 1000 * trip - $null_level_mv
set offset_mv = $&offset
set trip_pad_mv = $&trial

echo ripple_mv = $ripple_mv
echo null_level_mv = $null_level_mv
echo null_out = $null_out
echo settle_ns = $settle_ns
echo step_level_mv = $step_level_mv
echo step_expected_mv = $step_expected_mv
echo step_out = $step_out
echo amplitude_mv = $amplitude_mv
echo detector_ma = $detector_ma
echo detector_off_ua = $detector_off_ua
echo offset_mv = $offset_mv

* pad load at mid-swing, where the limiter pair is balanced
* the stop conditions of the offset search would stay armed through the .ac run
delete all
op
ac lin 1 1.25g 1.25g
let input_ff = 1e15 * mag(i(vprobe)) / (2 * pi * frequency * mag(v(detp)))
print input_ff
.endc
.include cpu_seconds.ctl
.end
