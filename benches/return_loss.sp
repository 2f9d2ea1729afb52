driver output return loss

.include ../cells/bias.sp
.include ../cells/tail_dac.sp
.include ../cells/driver.sp
.include ../cells/pad.sp

.param data=0
.param code=0
.param swing=0.55

* supplies and reference
VDD vdd 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* post code, full swing
VPOST0 post0 0 {vdd*(code-2*floor(code/2))}
VPOST1 post1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VPOST2 post2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VPOST3 post3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VPOST4 post4 0 {vdd*floor(code/16)}
VSWING swing 0 0

* static data through the multiplexer's output resistance, the post tap holding the same bit
VMAINP main_src_p 0 {vdd-swing*(1-data)}
VMAINN main_src_n 0 {vdd-swing*data}
VPOSTP post_src_p 0 {vdd-swing*(1-data)}
VPOSTN post_src_n 0 {vdd-swing*data}
RMAINP main_src_p main_p 170
RMAINN main_src_n main_n 170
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

* ports, each also the far end's 50 ohm to VDD
VPORTP txp 0 dc {vdd} portnum 1 z0 50
VPORTN txn 0 dc {vdd} portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
foreach state 0 1
  alterparam data = $state
  reset
  * the pad voltages tell the post script which side conducts
  op
  wrdata return_loss_op{$state}.txt v(txp) v(txn)
  sp dec 40 10meg 2.6g
  wrdata return_loss_data{$state}.txt s_1_1 s_1_2 s_2_1 s_2_2
end
.endc

.end
