driver de-emphasis bench

.include ../cells/bias.sp
.include ../cells/driver.sp
.include ../cells/tail_dac.sp
.include ../cells/pad.sp

.param code=0
.param swing_code=0
.param swing=0.55
.param vhi={vdd}
.param vlo={vdd-swing}

* supplies
VDD vdd 0 {vdd}
VDRV vdd_drv 0 {vdd}
VTAIL dac_vss 0 0
VTERM vterm 0 {vdd}

* reference
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* post code and swing
VPOST0 post0 0 {vdd*(code-2*floor(code/2))}
VPOST1 post1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VPOST2 post2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VPOST3 post3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VPOST4 post4 0 {vdd*floor(code/16)}
VSWING swing 0 {vdd*swing_code}

* main data, 000000001111111101010000000010111111110100000011 at 400 ps
VMAINP main_src_p 0 pwl(
+ 0p {vlo} 3170p {vlo} 3230p {vhi} 6370p {vhi} 6430p {vlo} 6770p {vlo} 6830p {vhi}
+ 7170p {vhi} 7230p {vlo} 7570p {vlo} 7630p {vhi} 7970p {vhi} 8030p {vlo} 11170p {vlo}
+ 11230p {vhi} 11570p {vhi} 11630p {vlo} 11970p {vlo} 12030p {vhi} 15170p {vhi}
+ 15230p {vlo} 15570p {vlo} 15630p {vhi} 15970p {vhi} 16030p {vlo} 18370p {vlo}
+ 18430p {vhi})
VMAINN main_src_n 0 pwl(
+ 0p {vhi} 3170p {vhi} 3230p {vlo} 6370p {vlo} 6430p {vhi} 6770p {vhi} 6830p {vlo}
+ 7170p {vlo} 7230p {vhi} 7570p {vhi} 7630p {vlo} 7970p {vlo} 8030p {vhi} 11170p {vhi}
+ 11230p {vlo} 11570p {vlo} 11630p {vhi} 11970p {vhi} 12030p {vlo} 15170p {vlo}
+ 15230p {vhi} 15570p {vhi} 15630p {vlo} 15970p {vlo} 16030p {vhi} 18370p {vhi}
+ 18430p {vlo})
RMAINP main_src_p main_p 170
RMAINN main_src_n main_n 170

* post data, the same pattern one UI later
VPOSTP post_src_p 0 pwl(
+ 0p {vlo} 3170p {vlo} 3230p {vhi} 6370p {vhi} 6430p {vlo} 6770p {vlo} 6830p {vhi}
+ 7170p {vhi} 7230p {vlo} 7570p {vlo} 7630p {vhi} 7970p {vhi} 8030p {vlo} 11170p {vlo}
+ 11230p {vhi} 11570p {vhi} 11630p {vlo} 11970p {vlo} 12030p {vhi} 15170p {vhi}
+ 15230p {vlo} 15570p {vlo} 15630p {vhi} 15970p {vhi} 16030p {vlo} 18370p {vlo}
+ 18430p {vhi}) td=400p
VPOSTN post_src_n 0 pwl(
+ 0p {vhi} 3170p {vhi} 3230p {vlo} 6370p {vlo} 6430p {vhi} 6770p {vhi} 6830p {vlo}
+ 7170p {vlo} 7230p {vhi} 7570p {vhi} 7630p {vlo} 7970p {vlo} 8030p {vhi} 11170p {vhi}
+ 11230p {vlo} 11570p {vlo} 11630p {vhi} 11970p {vhi} 12030p {vlo} 15170p {vlo}
+ 15230p {vhi} 15570p {vhi} 15630p {vlo} 15970p {vlo} 16030p {vhi} 18370p {vhi}
+ 18430p {vlo}) td=400p
RPOSTP post_src_p postin_p 170
RPOSTN post_src_n postin_n 170

* device under test
XDAC post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd dac_vss tail_dac
XDRV main_p main_n postin_p postin_n tail_main tail_post txp txn vdd_drv 0 driver
XPADP txp vdd 0 pad
XPADN txn vdd 0 pad

* far end
* The far end returns to VDD, as a DC-coupled receiver would, so the pads idle near VDD - 0.2 V.
RFARP txp vterm 50
RFARN txn vterm 50
CFARP txp 0 200f
CFARN txn 0 200f

* tail reference probe
* One half unit copies the bias cell's reference at the reference's own terminal voltages, since
* an extracted bias cell's devices lose their schematic names.
ETREFG probe_tref_g 0 vbt 0 1
ETREFD probe_tref_d 0 xbias.vtail 0 1
XPROBETREF probe_tref_d probe_tref_g 0 0 sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u

* operating point start
* The bias lines start from 0.5 V. From zero, the rppd on VBN leaves the matrix singular at
* ss_cold, and with the extracted bias cell the solver then reached a wrong operating point
* or aborted the transient at its first step.
.nodeset v(iref)=0.5 v(vbn)=0.5 v(vbt)=0.5

.control
set wr_singlescale
set wr_vecnames

* static headroom of the tails at codes 0 and 31, one input pair fully on
* Both tails use the same half unit on VBT, so one saturation voltage serves both. It is read
* from the probe of the bias cell's reference, four such half units at the same gate voltage.
op
let tail_main_static_margin_mv = 1e3 * (v(tail_main) - @n.xprobetref.nsg13_lv_nmos[vdss])
echo tail_main_static_margin_mv = $&tail_main_static_margin_mv
alterparam code = 31
reset
op
let tail_post_static_margin_mv = 1e3 * (v(tail_post) - @n.xprobetref.nsg13_lv_nmos[vdss])
echo tail_post_static_margin_mv = $&tail_post_static_margin_mv
setplot const
let source_vdsat = @n.xprobetref.nsg13_lv_nmos[vdss]
echo source_vdsat_v = $&source_vdsat

let tail_main_min = 10
let tail_post_min = 10
let index = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 1p 19.2n 0 10p
  let out = v(txp) - v(txn)
  wrdata driver_post{$code}.txt out

  let tail_avg = 0
  let main_min = 0
  let post_min = 0
  meas tran tail_avg avg i(vtail) from=1n to=19.2n
  meas tran main_min min v(tail_main) from=1n to=19.2n
  meas tran post_min min v(tail_post) from=1n to=19.2n
  let tail_ma = 1e3 * tail_avg
  echo tail_ma_code$code = $&tail_ma
  if main_min < tail_main_min
    let tail_main_min = main_min
  end
  if post_min < tail_post_min
    let tail_post_min = post_min
  end

  if index = 0
    meas tran load_avg avg i(vdrv) from=1n to=19.2n
    meas tran main_charge integ i(vmainp) from=3.0n to=3.55n
    meas tran main_before find v(main_src_p) at=3.0n
    meas tran main_after find v(main_src_p) at=3.55n
    let load_ma = -1e3 * load_avg
    let main_input_ff = -1e15 * main_charge / (main_after - main_before)
    echo load_ma = $&load_ma
    echo main_input_ff = $&main_input_ff
  end
  let index = index + 1
end
let tail_main_dip_margin_mv = 1e3 * (tail_main_min - source_vdsat)
let tail_post_dip_margin_mv = 1e3 * (tail_post_min - source_vdsat)
echo tail_main_min_v = $&tail_main_min
echo tail_post_min_v = $&tail_post_min
echo tail_main_dip_margin_mv = $&tail_main_dip_margin_mv
echo tail_post_dip_margin_mv = $&tail_post_dip_margin_mv

* half swing, FFE off
alterparam code = 0
alterparam swing_code = 1
reset
tran 1p 19.2n 0 10p
let out = v(txp) - v(txn)
wrdata driver_half.txt out
meas tran tail_avg avg i(vtail) from=1n to=19.2n
let tail_half_ma = 1e3 * tail_avg
echo tail_ma_half_swing = $&tail_half_ma
.endc

.end
