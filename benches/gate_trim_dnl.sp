gate trim offset of VBCK_P - VBCK_N and supply current over the 32 codes, servo and coupling networks at their operating point

.include ../cells/bias.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_buffer.sp
.include ../cells/gate_trim.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp

.param code=0

* supplies and reference
VDD VDD 0 {vdd}
VTRIMSUPPLY VDD VDD_TRIM 0
IREF VDD IREF 100u

* clock source at rest at its mid-level
VCKP CKSRC_P 0 0.9
VCKN CKSRC_N 0 0.9
RCKP CKSRC_P CKIN_P 50
RCKN CKSRC_N CKIN_N 50

* codes, full swing through 1 kohm
VTRIM0 TSRC0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TSRC1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TSRC2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 TSRC3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTRIM4 TSRC4 0 {vdd*floor(code/16)}
RTRIM0 TSRC0 TRIM0 1k
RTRIM1 TSRC1 TRIM1 1k
RTRIM2 TSRC2 TRIM2 1k
RTRIM3 TSRC3 TRIM3 1k
RTRIM4 TSRC4 TRIM4 1k

* clock path
XBIAS IREF VBN VBT VDD 0 bias
XSERVO GMAIN_P GMAIN_N VBN VBCK VDD 0 replica_servo
XCLOCK CKIN_P CKIN_N VBN CK_P CK_N VDD 0 clock_buffer
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBCK VBCK_P VBCK_N VDD_TRIM 0 gate_trim
CWCKP CK_P 0 75f
CWCKN CK_N 0 75f
CWVBCKP VBCK_P 0 20f
CWVBCKN VBCK_N 0 20f

* multiplexers as the gate load, data held at one level
VDATP DSRC_P 0 {vdd}
VDATN DSRC_N 0 {vdd-0.55}
RD0P DSRC_P IN0_P 150
RD0N DSRC_N IN0_N 150
RD1P DSRC_N IN1_P 150
RD1N DSRC_P IN1_N 150
XCOUPLE_MAIN CK_P CK_N VBCK_P VBCK_N GMAIN_P GMAIN_N VDD 0 clock_coupling
XCOUPLE_POST CK_P CK_N VBCK_P VBCK_N GPOST_P GPOST_N VDD 0 clock_coupling
XMUX_MAIN IN0_P IN0_N IN1_P IN1_N GMAIN_P GMAIN_N DMAIN_P DMAIN_N VDD 0 mux_core
XMUX_POST IN0_P IN0_N IN1_P IN1_N GPOST_P GPOST_N DPOST_P DPOST_N VDD 0 mux_core
CWGMP GMAIN_P 0 10f
CWGMN GMAIN_N 0 10f
CWGPP GPOST_P 0 10f
CWGPN GPOST_N 0 10f
CWDMP DMAIN_P 0 15f
CWDMN DMAIN_N 0 15f
CWDPP DPOST_P 0 15f
CWDPN DPOST_N 0 15f

.control
set wr_vecnames
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  op
  let offset_mv = 1e3 * (v(vbck_p) - v(vbck_n))
  let vbck_mv = 1e3 * v(vbck)
  let supply_ua = 1e6 * i(vtrimsupply)
  wrdata gate_trim_code{$value}.txt offset_mv vbck_mv supply_ua
end
.endc

.end
