driver launch swing and pad capacitance

.include ../cells/bias.sp
.include ../cells/tail_dac.sp
.include ../cells/driver.sp
.include ../cells/pad.sp

.param swing=0.55
.param vhi={vdd}
.param vlo={vdd-swing}

* supplies and reference
VDD vdd 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* code 0, full swing
VPOST0 post0 0 0
VPOST1 post1 0 0
VPOST2 post2 0 0
VPOST3 post3 0 0
VPOST4 post4 0 0
VSWING swing 0 0

* main data 0011 at 2 ns a bit, 60 ps edges through the multiplexer's output resistance
VMAINP main_src_p 0 pwl(0 {vlo} 3.97n {vlo} 4.03n {vhi} 7.97n {vhi} 8.03n {vlo})
VMAINN main_src_n 0 pwl(0 {vhi} 3.97n {vhi} 4.03n {vlo} 7.97n {vlo} 8.03n {vhi})
RMAINP main_src_p main_p 170
RMAINN main_src_n main_n 170

* post tap idle at code 0, one side held high
VPOSTP post_src_p 0 {vhi}
VPOSTN post_src_n 0 {vlo}
RPOSTP post_src_p postin_p 170
RPOSTN post_src_n postin_n 170

* device under test
XDAC post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd 0 tail_dac
XDRV main_p main_n postin_p postin_n tail_main tail_post txp txn vdd 0 driver
XPADP txp vdd 0 pad
XPADN txn vdd 0 pad

* wire estimates between the blocks, as in the lane
CWTAILM tail_main 0 20f
CWTAILP tail_post 0 20f
CWVBT vbt 0 15f
CWTXP txp 0 15f
CWTXN txn 0 15f

* far end, 2 x 50 ohm to VDD
RFARP txp vdd 50
RFARN txn vdd 50

* a third pad alone at 1.0 V for its small-signal capacitance
VPADT padt 0 dc 1.0 ac 1
XPADT padt vdd 0 pad

.control
set wr_singlescale
tran 1p 10n
let out = v(txp) - v(txn)
meas tran high avg out from=7.0n to=7.9n
meas tran low avg out from=3.0n to=3.9n
let swing_mvppd = 1e3 * (high - low)
echo swing_mvppd = $&swing_mvppd

ac lin 1 1.25g 1.25g
let pad_ff = -1e15 * imag(i(vpadt)) / (2 * pi * 1.25e9)
echo pad_ff = $&pad_ff
.endc

.end
