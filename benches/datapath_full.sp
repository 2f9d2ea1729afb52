* data path from D[7:0] to the multiplexer inputs: reset, currents, bit order and sampling margin

.include header.spice
.include ../cells/cmos_latch.sp
.include ../cells/divider.sp
.include ../cells/latch_tree.sp
.include ../cells/cml_latch.sp
.include ../cells/retimer.sp
.include ../cells/bias.sp
.include ../cells/replica_servo.sp
.include ../cells/clock_coupling.sp
.include ../cells/mux_core.sp
.include sg13g2_stdcell.spice

.param vlow={vdd-0.5} vmid={vdd-0.25} half={vdd/2}

* supplies, one ammeter per block
VDD vdd 0 {vdd}
VDIV vdd vdd_div 0
VTREE vdd vdd_tree 0
VRET vdd vdd_ret 0
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias
XSERVO gm_p gm_n vbn vbck vdd 0 replica_servo

* clock at the buffer levels, 60 ps edges through 100 ohm, started at mid-level
VCKP ckp_src 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN ckn_src 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP ckp_src ck_p 100
RCKN ckn_src ck_n 100
CWCKP ck_p 0 75f
CWCKN ck_n 0 75f

* lane reset, released at 3 ns
VRST rst_src 0 PWL(0 0 3n 0 3.1n {vdd})
RRST rst_src rst_n 100

* divider and tree
XDIV ck_p ck_n rst_n ck1250 ck1250_b ck625 ck625_b ck312 ck312_b vdd_div 0 divider
CW1250 ck1250 0 15f
CW1250B ck1250_b 0 15f
CW625 ck625 0 15f
CW625B ck625_b 0 15f
CW312 ck312 0 30f
CW312B ck312_b 0 15f
CPIN312 ck312 0 50f
XTREE d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck312_b ck625 ck625_b ck1250 ck1250_b even even_b odd odd_b vdd_tree 0 latch_tree
CWEVEN even 0 10f
CWEVENB even_b 0 10f
CWODD odd 0 10f
CWODDB odd_b 0 10f

* data flip-flops on CK312
* Constant and toggling bits give the two words 10010110 and 11001100 (D0 first) in turn.
XF0 d0 f0_n ck312 vdd rst_n vdd 0 sg13g2_dfrbp_1
XF1 d1 f1_n ck312 f1_n rst_n vdd 0 sg13g2_dfrbp_1
XF2 d2 f2_n ck312 0 rst_n vdd 0 sg13g2_dfrbp_1
XF3 f3 d3 ck312 d3 rst_n vdd 0 sg13g2_dfrbp_1
XF4 d4 f4_n ck312 f4_n rst_n vdd 0 sg13g2_dfrbp_1
XF5 d5 f5_n ck312 vdd rst_n vdd 0 sg13g2_dfrbp_1
XF6 f6 d6 ck312 d6 rst_n vdd 0 sg13g2_dfrbp_1
XF7 d7 f7_n ck312 0 rst_n vdd 0 sg13g2_dfrbp_1

* retimer
XRET even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n post0_p post0_n post1_p post1_n vdd_ret 0 retimer
CWM0P main0_p 0 8f
CWM0N main0_n 0 8f
CWM1P main1_p 0 8f
CWM1N main1_n 0 8f
CWP0P post0_p 0 8f
CWP0N post0_n 0 8f
CWP1P post1_p 0 8f
CWP1N post1_n 0 8f

* multiplexers as the retimer load, driver input estimate on their outputs
XCPM ck_p ck_n vbck vbck gm_p gm_n vdd 0 clock_coupling
XCPP ck_p ck_n vbck vbck gp_p gp_n vdd 0 clock_coupling
XMUXM main0_p main0_n main1_p main1_n gm_p gm_n line_p line_n vdd 0 mux_core
XMUXP post0_p post0_n post1_p post1_n gp_p gp_n postline_p postline_n vdd 0 mux_core
CLP line_p 0 100f
CLN line_n 0 100f
CPP postline_p 0 100f
CPN postline_n 0 100f

.control
tran 2p 36n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let bad = 0

* reset release and first CK312 edge
meas tran release when v(rst_n)=$&half rise=1
meas tran ck625_first_fall when v(ck625)=$&half fall=1 from=3n
meas tran ck312_first_fall when v(ck312)=$&half fall=1 from=3n
meas tran ck312_first_rise when v(ck312)=$&half rise=1 from=3n
let ck312_first_rise_after_release = ck312_first_rise - release

* block currents over four CK312 periods
meas tran divider_current avg i(VDIV) from=22.4n to=35.2n
meas tran tree_current avg i(VTREE) from=22.4n to=35.2n
meas tran retimer_current avg i(VRET) from=22.4n to=35.2n
let latch_current = retimer_current / 7

let ck = v(ck_p) - v(ck_n)
let main0 = v(main0_p) - v(main0_n)
let main1 = v(main1_p) - v(main1_n)
let post0 = v(post0_p) - v(post0_n)
let post1 = v(post1_p) - v(post1_n)
let line = v(line_p) - v(line_n)
let even_diff = v(even) - v(even_b)
let odd_diff = v(odd) - v(odd_b)

* clock-to-Q of the even slave, which changes after CK falls
meas tran main0_edge when main0=0 cross=6 from=22n
let search_from = main0_edge - 0.4n
meas tran ck_fall_before when ck=0 fall=1 from=$&search_from
let main0_ck_to_q = main0_edge - ck_fall_before
meas tran main0_high max v(main0_p) from=22n to=36n
meas tran main0_low min v(main0_p) from=22n to=36n
let main0_swing = main0_high - main0_low

* sampling margin of the first latches, tree edges against CK falling
* A failed measure keeps its old value, so every one in a loop starts from a sentinel.
meas tran ck_fall0 when ck=0 fall=1 from=22n
let margin_even = 1
let margin_odd = 1
let n = 1
while n le 12
  let even_edge = -1
  meas tran even_edge when even_diff=0 cross=$&n from=22n
  let odd_edge = -1
  meas tran odd_edge when odd_diff=0 cross=$&n from=22n
  if even_edge lt 0
    let bad = 1
  end
  if odd_edge lt 0
    let bad = 1
  end
  let phase = even_edge - ck_fall0 - 800p * floor((even_edge - ck_fall0) / 800p)
  let margin = phase
  if 800p - phase lt margin
    let margin = 800p - phase
  end
  if margin lt margin_even
    let margin_even = margin
  end
  let phase = odd_edge - ck_fall0 - 800p * floor((odd_edge - ck_fall0) / 800p)
  let margin = phase
  if 800p - phase lt margin
    let margin = 800p - phase
  end
  if margin lt margin_odd
    let margin_odd = margin
  end
  let n = n + 1
end
let even_phase_after_ck_fall = even_edge - ck_fall0 - 800p * floor((even_edge - ck_fall0) / 800p)
let odd_phase_after_ck_fall = odd_edge - ck_fall0 - 800p * floor((odd_edge - ck_fall0) / 800p)

* bit order, each input sampled mid-way through its multiplexer phase
let bits_main = vector(32)
let bits_post = vector(32)
let bits_line = vector(32)
let k = 0
while k lt 16
  let t0 = ck_fall0 - 200p + 800p * k
  let t1 = t0 + 400p
  meas tran s0 find main0 at=$&t0
  meas tran s1 find main1 at=$&t1
  meas tran p0 find post0 at=$&t0
  meas tran p1 find post1 at=$&t1
  meas tran l0 find line at=$&t0
  meas tran l1 find line at=$&t1
  let bits_main[2 * k] = s0 gt 0
  let bits_main[2 * k + 1] = s1 gt 0
  let bits_post[2 * k] = p0 gt 0
  let bits_post[2 * k + 1] = p1 gt 0
  let bits_line[2 * k] = l0 gt 0
  let bits_line[2 * k + 1] = l1 gt 0
  let k = k + 1
end

* the post stream must repeat the main stream one UI later
let post_errors = 0
let k = 1
while k lt 32
  if bits_post[k] ne bits_main[k - 1]
    let post_errors = post_errors + 1
  end
  let k = k + 1
end
let line_errors = 0
let k = 0
while k lt 32
  if bits_line[k] ne bits_main[k]
    let line_errors = line_errors + 1
  end
  let k = k + 1
end

* the line must carry the two words in turn, 10010110 and 11001100, D0 first
compose pattern values 1 0 0 1 0 1 1 0 1 1 0 0 1 1 0 0
let order_errors = 32
let alignment = -1
let r = 0
while r lt 16
  let errors = 0
  let k = 0
  while k lt 32
    let index = k + r - 16 * floor((k + r) / 16)
    if bits_main[k] ne pattern[index]
      let errors = errors + 1
    end
    let k = k + 1
  end
  if errors lt order_errors
    let order_errors = errors
    let alignment = r
  end
  let r = r + 1
end

print release ck625_first_fall ck312_first_fall ck312_first_rise ck312_first_rise_after_release
print divider_current tree_current retimer_current latch_current
print main0_ck_to_q main0_swing
print margin_even margin_odd even_phase_after_ck_fall odd_phase_after_ck_fall
print order_errors alignment post_errors line_errors
print bits_main bits_post bits_line > bits.txt
wrdata datapath_wave.txt ck even_diff odd_diff main0 main1 post0 post1 line v(ck312) v(ck625) v(d0) v(d1)
if bad = 1
  echo a tree edge was not found
  quit 1
end
if order_errors + post_errors gt 0
  quit 1
end
.endc

.end
