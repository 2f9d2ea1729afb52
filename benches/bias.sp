bias cell supply current with its lane loads

.include ../cells/bias.sp
.include ../cells/tail_dac.sp
.include ../cells/driver.sp
.include ../cells/pad.sp

.param swing=0.55
.param vhi={vdd}
.param vlo={vdd-swing}

* supplies, the bias cell on its own
VBIAS vdd_bias 0 {vdd}
VDD vdd 0 {vdd}
VTAILS vbn_tails 0 0.4

* reference, 100 uA through a 1:1 pmos mirror
IREFIN ref_gate 0 100u
XREFD ref_gate ref_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XREFO ref_out ref_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
VIREF ref_out iref 0

XBIAS iref vbn vbt vdd_bias 0 bias

* VBN gates of the lane
* Clock buffer 71 units, five CML latches 30, duty detector 7 and replica servo 4, each unit
* w=8u l=0.5u; the trim DAC and the retimer's post copy add a quarter unit each.
XVBNLOAD vbn_tails vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=112 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XVBNQUARTER vbn_tails vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VBT load, tail DAC at code 0 under the driver and pads, data static
VPOST0 post0 0 0
VPOST1 post1 0 0
VPOST2 post2 0 0
VPOST3 post3 0 0
VPOST4 post4 0 0
VSWING swing 0 0
VMAINP main_src_p 0 {vhi}
VMAINN main_src_n 0 {vlo}
RMAINP main_src_p main_p 170
RMAINN main_src_n main_n 170
VPOSTP post_src_p 0 {vhi}
VPOSTN post_src_n 0 {vlo}
RPOSTP post_src_p postin_p 170
RPOSTN post_src_n postin_n 170
XDAC post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd 0 tail_dac
XDRV main_p main_n postin_p postin_n tail_main tail_post txp txn vdd 0 driver
XPADP txp vdd 0 pad
XPADN txn vdd 0 pad
RFARP txp vdd 50
RFARN txn vdd 50

* wire estimates between the blocks, as in the lane
CWTAILM tail_main 0 20f
CWTAILP tail_post 0 20f
CWVBT vbt 0 15f
CWTXP txp 0 15f
CWTXN txn 0 15f

* VBT branch probe
* The reference's four half units are copied at their own terminal voltages, so the branch
* current can be read on an extracted bias cell, whose devices lose their names.
ETREFG probe_g 0 vbt 0 1
ETREFD probe_d 0 xbias.vtail 0 1
VPROBE probe_d probe_dd 0
XPROBE probe_dd probe_g 0 0 sg13_lv_nmos w=8.5u l=0.5u ng=2 m=4 ad=1.615p as=2.89p pd=9.26u ps=18.36u

.control
op
let vdd_ua = -1e6 * i(vbias)
let iref_ua = 1e6 * i(viref)
let supply_ma = 1e-3 * (vdd_ua + iref_ua)
let vbt_branch_ua = 1e6 * i(vprobe)
let vbn_v = v(vbn)
let vbt_v = v(vbt)
let vtail_v = v(xbias.vtail)
echo supply_ma = $&supply_ma
echo vdd_ua = $&vdd_ua
echo iref_ua = $&iref_ua
echo vbt_branch_ua = $&vbt_branch_ua
echo vbn_v = $&vbn_v
echo vbt_v = $&vbt_v
echo vtail_v = $&vtail_v
.endc

.end
