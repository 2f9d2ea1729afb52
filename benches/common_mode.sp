driver output common mode and headroom

.include ../cells/bias.sp
.include ../cells/driver.sp
.include ../cells/tail_dac.sp
.include ../cells/pad.sp

.param swing=0.55
.param vhi={vdd}
.param vlo={vdd-swing}
.param tap=0.01

* supplies and reference
VDD vdd 0 {vdd}
VTERM vterm 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* FFE off, full swing
VPOST0 post0 0 0
VPOST1 post1 0 0
VPOST2 post2 0 0
VPOST3 post3 0 0
VPOST4 post4 0 0
VSWING swing 0 0

* main data, the driver bench's pattern at 400 ps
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

* post inputs idle, their tail is off at code 0
VPOSTP post_src_p 0 {vlo}
VPOSTN post_src_n 0 {vhi}
RPOSTP post_src_p postin_p 170
RPOSTN post_src_n postin_n 170

* device under test
XDAC post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd 0 tail_dac
XDRV main_p main_n postin_p postin_n tail_main tail_post txp txn vdd 0 driver
XPADP txp vdd 0 pad
XPADN txn vdd 0 pad

* wire estimates, as in the lane
CWTAILM tail_main 0 20f
CWTAILP tail_post 0 20f
CWVBT vbt 0 15f
CWTXP txp 0 15f
CWTXN txn 0 15f

* far end, 2 x 50 ohm with its centre tap on VDD, or floating 100 ohm with tap at 1 Gohm
RFARP txp centre 50
RFARN txn centre 50
RTAP centre vterm {tap}
CFARP txp 0 200f
CFARN txn 0 200f

* saturation probes
* Each probe copies the terminal voltages of a tail unit or of one main transistor through
* unloading controlled sources, so its Vdsat can be read from the bench after the blocks are
* drawn and their devices renamed by the extractor.
ETAILG probe_tail_g 0 vbt 0 1
ETAILD probe_tail_d 0 tail_main 0 1
XPROBETAIL probe_tail_d probe_tail_g 0 0 sg13_lv_nmos w=8.5u l=0.5u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u
EPG probe_p_g 0 main_p 0 1
EPD probe_p_d 0 txn 0 1
EPS probe_p_s 0 tail_main 0 1
XPROBEP probe_p_d probe_p_g probe_p_s 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u
ENG probe_n_g 0 main_n 0 1
END probe_n_d 0 txp 0 1
ENS probe_n_s 0 tail_main 0 1
XPROBEN probe_n_d probe_n_g probe_n_s 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u

.control
set wr_singlescale
set wr_vecnames
save all @n.xprobetail.nsg13_lv_nmos[vdss] @n.xprobep.nsg13_lv_nmos[vdss] @n.xproben.nsg13_lv_nmos[vdss]

foreach floating 0 1
  if $floating = 1
    set termination = float
    alterparam tap = 1e9
  else
    set termination = tied
    alterparam tap = 0.01
  end
  reset

  * static, the pattern's first bits hold TXP low through the conducting XMN
  op
  let tail_static = 1e3 * (v(tail_main) - @n.xprobetail.nsg13_lv_nmos[vdss])
  let pair_static = 1e3 * (v(txp) - v(tail_main) - @n.xproben.nsg13_lv_nmos[vdss])
  let cm_static = (v(txp) + v(txn)) / 2
  echo tail_static_margin_{$termination}_mv = $&tail_static
  echo pair_static_margin_{$termination}_mv = $&pair_static
  echo cm_static_{$termination}_v = $&cm_static

  * during data, kept from 1 ns on
  tran 1p 19.2n 1n 5p
  wrdata common_mode_{$termination}.txt v(txp) v(txn) v(main_p) v(main_n) v(tail_main) @n.xprobetail.nsg13_lv_nmos[vdss] @n.xprobep.nsg13_lv_nmos[vdss] @n.xproben.nsg13_lv_nmos[vdss]
end
.endc

.end
