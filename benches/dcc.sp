duty trim loop on the training byte, detector decisions and checks, even and odd UI at the trained code

.include ../cells/bias.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_buffer.sp
.include ../cells/gate_trim.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp
.include ../cells/cml_latch.sp
.include ../cells/retimer.sp
.include ../cells/tail_dac.sp
.include ../cells/driver.sp
.include ../cells/pad.sp
.include ../cells/duty_detector.sp

.param clk_duty=0.45
.param period=800p edge=60p
.param high={clk_duty*period}
.param swing=0.55

* duty loop timing in CK312 cycles, the RTL's reset values
* TRIM steps, DCD_EQ rises with the step for equalise cycles, DCD_CLK rises duty_wait + 2 cycles after
* the step and stays high for the synchroniser's guard and two agreeing samples, and TRIM moves one
* cycle after it falls. The logic's first trial waits SETTLE because DCD_EN rises with it; here the
* detector starts enabled at its operating point and the first trial waits as the others do.
.param cycle=3.2n duty_wait=14 equalise=7 strobe_cycles=5 pattern_delay=3 check_wait=0
.param settle=20n window=6.4n
.csparam trim_level={vdd}
.csparam cycle={cycle}
.csparam wait_cycles={duty_wait+2}
.csparam equalise={equalise}
.csparam strobe_cycles={strobe_cycles}
.csparam pattern_delay={pattern_delay}
.csparam check_wait={check_wait}
.csparam settle={settle}
.csparam window={window}
.csparam swing={swing}
.csparam edge={edge}

* supplies, the far end on its own
VDD VDD 0 {vdd}
VTERM VTERM 0 {vdd}
IREF VDD IREF 100u

* 50 ohm clock source, started at its mid-level
.param ramp={edge/0.8}
VCKP CKSRC_P 0 PWL(0 0.9 {ramp/2} 1.2 {high-ramp/2} 1.2 {high+ramp/2} 0.6 {period-ramp/2} 0.6 {period+ramp/2} 1.2) r={ramp/2}
VCKN CKSRC_N 0 PWL(0 0.9 {ramp/2} 0.6 {high-ramp/2} 0.6 {high+ramp/2} 1.2 {period-ramp/2} 1.2 {period+ramp/2} 0.6) r={ramp/2}
RCKP CKSRC_P CKIN_P 50
RCKN CKSRC_N CKIN_N 50

* trim code, stepped by the search
VTRIM0 TSRC0 0 dc 0
VTRIM1 TSRC1 0 dc 0
VTRIM2 TSRC2 0 dc 0
VTRIM3 TSRC3 0 dc 0
VTRIM4 TSRC4 0 dc {vdd}
RTRIM0 TSRC0 TRIM0 1k
RTRIM1 TSRC1 TRIM1 1k
RTRIM2 TSRC2 TRIM2 1k
RTRIM3 TSRC3 TRIM3 1k
RTRIM4 TSRC4 TRIM4 1k

* detector strobe and equaliser, CMOS edges, on the schedule that the search sets
VSTROBE STROBE_SRC 0 PWL(0 0 1n 0)
RSTROBE STROBE_SRC DCD_CLK 100
VEQUALISE EQUALISE_SRC 0 PWL(0 0 1n 0)
REQUALISE EQUALISE_SRC DCD_EQ 100

* clock path
XBIAS IREF VBN VBT VDD 0 bias
XSERVO GMAIN_P GMAIN_N VBN VBCK VDD 0 replica_servo
XCLOCK CKIN_P CKIN_N VBN CK_P CK_N VDD 0 clock_buffer
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBCK VBCK_P VBCK_N VDD 0 gate_trim
CWCKP CK_P 0 75f
CWCKN CK_N 0 75f
CWVBCKP VBCK_P 0 20f
CWVBCKN VBCK_N 0 20f

* retimer and divider input as the other clock loads
* Each static input comes through 1 kohm, as the trim inputs do. Fed straight from their sources, these
* inputs were where a mismatch sample stalled at 65 ns (timestep too small).
VEVEN EVEN_SRC 0 {vdd}
VEVENB EVEN_B_SRC 0 0
VODD ODD_SRC 0 0
VODDB ODD_B_SRC 0 {vdd}
REVEN EVEN_SRC EVEN 1k
REVENB EVEN_B_SRC EVEN_B 1k
RODD ODD_SRC ODD 1k
RODDB ODD_B_SRC ODD_B 1k
XRETIMER EVEN EVEN_B ODD ODD_B CK_P CK_N VBN RM0_P RM0_N RM1_P RM1_N RP0_P RP0_N RP1_P RP1_N VDD 0 retimer
CDIVP CK_P 0 10f
CDIVN CK_N 0 10f

* training byte as the retimer sends it, on the schedule that the search sets
VEVENP EVSRC_P 0 PWL(0 {vdd} 1n {vdd})
VEVENN EVSRC_N 0 PWL(0 {vdd-swing} 1n {vdd-swing})
REV0P EVSRC_P MAIN0_P 150
REV0N EVSRC_N MAIN0_N 150
REV1P EVSRC_P POST1_P 150
REV1N EVSRC_N POST1_N 150
ROD0P EVSRC_N MAIN1_P 150
ROD0N EVSRC_P MAIN1_N 150
ROD1P EVSRC_N POST0_P 150
ROD1N EVSRC_P POST0_N 150

* multiplexers
XCOUPLE_MAIN CK_P CK_N VBCK_P VBCK_N GMAIN_P GMAIN_N VDD 0 clock_coupling
XCOUPLE_POST CK_P CK_N VBCK_P VBCK_N GPOST_P GPOST_N VDD 0 clock_coupling
XMUX_MAIN MAIN0_P MAIN0_N MAIN1_P MAIN1_N GMAIN_P GMAIN_N DMAIN_P DMAIN_N VDD 0 mux_core
XMUX_POST POST0_P POST0_N POST1_P POST1_N GPOST_P GPOST_N DPOST_P DPOST_N VDD 0 mux_core
CWGMP GMAIN_P 0 10f
CWGMN GMAIN_N 0 10f
CWGPP GPOST_P 0 10f
CWGPN GPOST_N 0 10f
CWDMP DMAIN_P 0 15f
CWDMN DMAIN_N 0 15f
CWDPP DPOST_P 0 15f
CWDPN DPOST_N 0 15f

* driver at post code 0 and full swing, pads and far end
XDAC 0 0 0 0 0 0 VBT TAIL_MAIN TAIL_POST VDD 0 tail_dac
XDRIVER DMAIN_P DMAIN_N DPOST_P DPOST_N TAIL_MAIN TAIL_POST TXP TXN VDD 0 driver
XPADP TXP VDD 0 pad
XPADN TXN VDD 0 pad
CWTXP TXP 0 15f
CWTXN TXN 0 15f
CFARP TXP 0 200f
CFARN TXN 0 200f
RFARP TXP VTERM 50
RFARN TXN VTERM 50

* detector, enabled throughout
VENABLE ENABLE_SRC 0 {vdd}
RENABLE ENABLE_SRC DCD_EN 1k
XDETECTOR TXP TXN DCD_CLK DCD_EN DCD_EQ VBN DCD_OUT VDD 0 duty_detector
CWDCDOUT DCD_OUT 0 10f

.options method=gear rshunt=1e12
.include dcc_search.ctl

.control
* even and odd UI at the trained code, both polarities, and the detector's view of them
let tx = v(txp) - v(txn)
let fil = v(xdetector.fil_p) - v(xdetector.fil_n)
let drop = 2 * v(vdd) - v(xdetector.lim_p) - v(xdetector.lim_n)
set wr_singlescale
option numdgt=12
wrdata dcc_windows.dat tx fil drop
if check_wait gt 0
  let amp = v(xdetector.amp_p) - v(xdetector.amp_n)
  wrdata dcc_check.dat amp
end
echo code_55 = $&code_55
echo code_aa = $&code_aa
echo code = $&code
echo failed = $&failed
echo check_failed = $&check_failed
echo window_aa = $&window_aa
echo window_55 = $&window_55
echo window = $&window
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = trials[$index]
  echo trial$index = $&value
  let value = readings[$index]
  echo reading$index = $&value
  let value = answers[$index]
  echo answer$index = $&value
  if check_wait gt 0
    let value = settled[$index]
    echo settled$index = $&value
  end
end
.endc

.include cpu_seconds.ctl
.end
