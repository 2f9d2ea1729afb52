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

* decision timing
* A trial strobes once the gate bias and the detector filter have followed its code step. The
* filter leaves a fixed fraction of each step, so the coarse bits wait longest, and the
* first trial of each byte starts from the operating point or from the byte's change. Each
* check steps one or two codes and waits as bit 1 does.
.param wait4=72n wait3=64n wait2=56n wait1=52n wait0=48n read=1.5n strobe=2n
.param search={wait4+wait3+wait2+wait1+wait0+5*read}
.param check={2*(wait1+read)}
.param settle=20n window=6.4n
.param flip_aa={search+check}
.param trained_at={2*(search+check)}
.param window_aa={trained_at+settle}
.param flip_55={window_aa+window}
.param window_55={flip_55+2n}
.param stop={window_55+window}
.csparam trim_level={vdd}
.csparam wait4={wait4}
.csparam wait3={wait3}
.csparam wait2={wait2}
.csparam wait1={wait1}
.csparam wait0={wait0}
.csparam read={read}
.csparam stop={stop}
.csparam window_aa={window_aa}
.csparam window_55={window_55}
.csparam window={window}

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

* detector strobe, CMOS edges, on the search's schedule
.param s0={wait4} s1={s0+read+wait3} s2={s1+read+wait2} s3={s2+read+wait1} s4={s3+read+wait0}
.param s5={s4+read+wait1} s6={s5+read+wait1}
.param s7={s6+read+wait4} s8={s7+read+wait3} s9={s8+read+wait2} s10={s9+read+wait1} s11={s10+read+wait0}
.param s12={s11+read+wait1} s13={s12+read+wait1}
VSTROBE STROBE_SRC 0 PWL(0 0
+ {s0} 0 {s0+100p} {vdd} {s0+strobe} {vdd} {s0+strobe+100p} 0 {s1} 0 {s1+100p} {vdd} {s1+strobe} {vdd} {s1+strobe+100p} 0
+ {s2} 0 {s2+100p} {vdd} {s2+strobe} {vdd} {s2+strobe+100p} 0 {s3} 0 {s3+100p} {vdd} {s3+strobe} {vdd} {s3+strobe+100p} 0
+ {s4} 0 {s4+100p} {vdd} {s4+strobe} {vdd} {s4+strobe+100p} 0 {s5} 0 {s5+100p} {vdd} {s5+strobe} {vdd} {s5+strobe+100p} 0
+ {s6} 0 {s6+100p} {vdd} {s6+strobe} {vdd} {s6+strobe+100p} 0 {s7} 0 {s7+100p} {vdd} {s7+strobe} {vdd} {s7+strobe+100p} 0
+ {s8} 0 {s8+100p} {vdd} {s8+strobe} {vdd} {s8+strobe+100p} 0 {s9} 0 {s9+100p} {vdd} {s9+strobe} {vdd} {s9+strobe+100p} 0
+ {s10} 0 {s10+100p} {vdd} {s10+strobe} {vdd} {s10+strobe+100p} 0 {s11} 0 {s11+100p} {vdd} {s11+strobe} {vdd} {s11+strobe+100p} 0
+ {s12} 0 {s12+100p} {vdd} {s12+strobe} {vdd} {s12+strobe+100p} 0 {s13} 0 {s13+100p} {vdd} {s13+strobe} {vdd} {s13+strobe+100p} 0)
RSTROBE STROBE_SRC DCD_CLK 100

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

* training byte as the retimer sends it, 8'h55 (even bits 1), then 8'hAA, then 8'h55
VEVENP EVSRC_P 0 PWL(0 {vdd} {flip_aa} {vdd} {flip_aa+edge} {vdd-swing} {flip_55} {vdd-swing} {flip_55+edge} {vdd})
VEVENN EVSRC_N 0 PWL(0 {vdd-swing} {flip_aa} {vdd-swing} {flip_aa+edge} {vdd} {flip_55} {vdd} {flip_55+edge} {vdd-swing})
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
XDETECTOR TXP TXN DCD_CLK DCD_EN VBN DCD_OUT VDD 0 duty_detector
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
echo code_55 = $&code_55
echo code_aa = $&code_aa
echo code = $&code
echo failed = $&failed
echo check_failed = $&check_failed
echo window_aa = $&window_aa
echo window_55 = $&window_55
echo window = $&window
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let value = trials[$index]
  echo trial$index = $&value
  let value = strobes[$index]
  echo strobe$index = $&value
  let value = answers[$index]
  echo answer$index = $&value
end
.endc
.end
