clock buffer output swing and edge into the lane's clock load, from a 2 x 50 ohm source at 1.25 GHz

.include ../cells/bias.sp
.include ../cells/cmos_latch.sp
.include ../cells/divider.sp
.include ../cells/retimer.sp
.include ../build/merged/clock_coupling.spice
.include ../build/merged/cml_latch.spice
.include ../build/merged/mux_core.spice

* open-circuit source levels a side: common mode cm, peak-to-peak amplitude amp
.param cm=0.9 amp=0.6
.param ramp=75p period=800p

* supplies, the buffer on its own pin for its current
VDD vdd 0 {vdd}
VCLOCK vdd_clock 0 {vdd}
VMUX vdd_mux 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* dc-coupled 2 x 50 ohm source, 60 ps 10-90 % edges
* The termination's centre tap has only a capacitor to ground, so the source's own common mode
* is the input common mode. An ac-coupled source would leave the inputs without a dc level.
VCKP cksrc_p 0 PULSE({cm-amp/2} {cm+amp/2} 100p {ramp} {ramp} {period/2-ramp} {period})
VCKN cksrc_n 0 PULSE({cm+amp/2} {cm-amp/2} 100p {ramp} {ramp} {period/2-ramp} {period})
RCKP cksrc_p ckin_p 50
RCKN cksrc_n ckin_n 50
XDUT ckin_p ckin_n vbn ck_p ck_n vdd_clock 0 clock_buffer

* both coupling networks into multiplexer cores holding static data
VVBCK vbck_source 0 0.55
RVBCK vbck_source vbck 1k
XCOUPLE_MAIN ck_p ck_n vbck vbck gmain_p gmain_n vdd 0 clock_coupling
XCOUPLE_POST ck_p ck_n vbck vbck gpost_p gpost_n vdd 0 clock_coupling
VHIGH data_high 0 {vdd}
VLOW data_low 0 {vdd-0.55}
RIN0P data_high in0_p 300
RIN0N data_low in0_n 300
RIN1P data_low in1_p 300
RIN1N data_high in1_n 300
XMUX_MAIN in0_p in0_n in1_p in1_n gmain_p gmain_n dmain_p dmain_n vdd_mux 0 mux_core
XMUX_POST in0_p in0_n in1_p in1_n gpost_p gpost_n dpost_p dpost_n vdd_mux 0 mux_core

* seven retimer latches holding static data, and the divider running
REVEN data_high even 300
REVEN_B data_low even_b 300
RODD data_low odd 300
RODD_B data_high odd_b 300
XRETIMER even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n
+ post0_p post0_n post1_p post1_n vdd 0 retimer
XDIVIDER ck_p ck_n vdd ck1250 ck1250_b ck625 ck625_b ck312 ck312_b vdd 0 divider

* lane wire estimates on the nets between blocks
CW_CK_P ck_p 0 75f
CW_CK_N ck_n 0 75f
CW_GMAIN_P gmain_p 0 10f
CW_GMAIN_N gmain_n 0 10f
CW_GPOST_P gpost_p 0 10f
CW_GPOST_N gpost_n 0 10f
CW_VBCK vbck 0 10f

.control
tran 1p 10.1n
let from = 6.9n
let to = 10.1n
let ck = v(ck_p) - v(ck_n)
foreach name high_p low_p high_n low_n supply rise_p fall_p rise_n fall_n dhigh dlow
  let $name = -999
end
meas tran high_p max v(ck_p) from=$&from to=$&to
meas tran low_p min v(ck_p) from=$&from to=$&to
meas tran high_n max v(ck_n) from=$&from to=$&to
meas tran low_n min v(ck_n) from=$&from to=$&to
meas tran dhigh max ck from=$&from to=$&to
meas tran dlow min ck from=$&from to=$&to
meas tran supply avg i(vclock) from=$&from to=$&to

* 20-80 % of each side's own levels
let p20 = low_p + 0.2*(high_p - low_p)
let p80 = low_p + 0.8*(high_p - low_p)
let n20 = low_n + 0.2*(high_n - low_n)
let n80 = low_n + 0.8*(high_n - low_n)
meas tran rise_p trig v(ck_p) val=$&p20 rise=1 td=$&from targ v(ck_p) val=$&p80 rise=1 td=$&from
meas tran fall_p trig v(ck_p) val=$&p80 fall=1 td=$&from targ v(ck_p) val=$&p20 fall=1 td=$&from
meas tran rise_n trig v(ck_n) val=$&n20 rise=1 td=$&from targ v(ck_n) val=$&n80 rise=1 td=$&from
meas tran fall_n trig v(ck_n) val=$&n80 fall=1 td=$&from targ v(ck_n) val=$&n20 fall=1 td=$&from
foreach name high_p low_p high_n low_n supply rise_p fall_p rise_n fall_n dhigh dlow
  if $name eq -999
    echo FAIL measurement $name
    quit 1
  end
end

* single-ended swing of the weaker side, differential peak-to-peak, slowest edge
let swing_p_mv = 1e3*(high_p - low_p)
let swing_n_mv = 1e3*(high_n - low_n)
let swing_mv = min(swing_p_mv, swing_n_mv)
let swing_diff_mvppd = 1e3*(dhigh - dlow)
let edge_rise_p_ps = 1e12*rise_p
let edge_fall_p_ps = 1e12*fall_p
let edge_rise_n_ps = 1e12*rise_n
let edge_fall_n_ps = 1e12*fall_n
let edge_ps = max(max(edge_rise_p_ps, edge_fall_p_ps), max(edge_rise_n_ps, edge_fall_n_ps))
let high_mv = 1e3*min(high_p, high_n)
let current_ma = -1e3*supply
print swing_p_mv swing_n_mv swing_mv swing_diff_mvppd edge_rise_p_ps edge_fall_p_ps edge_rise_n_ps edge_fall_n_ps edge_ps high_mv current_ma
.endc
.end
