tail dac post current over the 32 codes at the driver's static operating point

.include ../cells/bias.sp
.include ../cells/tail_dac.sp
.include ../cells/driver.sp
.include ../cells/pad.sp

.param code=0

* supplies and reference
VDD vdd 0 {vdd}
VTERM vterm 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias

* codes, full swing
VPOST0 post0 0 {vdd*(code-2*floor(code/2))}
VPOST1 post1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VPOST2 post2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VPOST3 post3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VPOST4 post4 0 {vdd*floor(code/16)}
VSWING swing 0 0

* dac and driver, main data high and post data low, far end to VDD
VMAIN tail_main dac_main 0
VPOST tail_post dac_post 0
XDAC post0 post1 post2 post3 post4 swing vbt dac_main dac_post vdd 0 tail_dac
VINMP main_p 0 {vdd}
VINMN main_n 0 {vdd-0.55}
VINPP postin_p 0 {vdd-0.55}
VINPN postin_n 0 {vdd}
XDRV main_p main_n postin_p postin_n tail_main tail_post txp txn vdd 0 driver
XPADP txp vdd 0 pad
XPADN txn vdd 0 pad
RFARP txp vterm 50
RFARN txn vterm 50

.control
set wr_vecnames
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  op
  let main_ma = 1e3 * i(vmain)
  let post_ma = 1e3 * i(vpost)
  wrdata tail_dac_code{$value}.txt main_ma post_ma
end
.endc

.end
