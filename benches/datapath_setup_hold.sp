* setup and hold of D[7:0] against CK312 at the lane pins

.include header.spice
.include ../cells/cmos_latch.sp
.include ../cells/divider.sp
.include ../cells/latch_tree.sp

* tedge is the second CK312 rising edge after reset at tt, where the trials start. The
* offsets printed are measured at the pins, so a drift of tedge only moves the range.
.param vlow={vdd-0.5} vmid={vdd-0.25} half={vdd/2}
.param tedge=10.02n step=10p period={3.2n+step}

VDD vdd 0 {vdd}

* clock at the buffer levels, 60 ps edges through 100 ohm, started at mid-level
VCKP ckp_src 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN ckn_src 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP ckp_src ck_p 100
RCKN ckn_src ck_n 100
CWCKP ck_p 0 75f
CWCKN ck_n 0 75f
VRST rst_src 0 PWL(0 0 3n 0 3.1n {vdd})
RRST rst_src rst_n 100

XDIV ck_p ck_n rst_n ck1250 ck1250_b ck625 ck625_b ck312 ck312_b vdd 0 divider
CW1250 ck1250 0 15f
CW1250B ck1250_b 0 15f
CW625 ck625 0 15f
CW625B ck625_b 0 15f
CW312 ck312 0 30f
CW312B ck312_b 0 15f
CPIN312 ck312 0 90f
XTREE d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck312_b ck625 ck625_b ck1250 ck1250_b even even_b odd odd_b vdd 0 latch_tree
CWEVEN even 0 10f
CWEVENB even_b 0 10f
CWODD odd 0 10f
CWODDB odd_b 0 10f

* setup trials on D0 to D3, rising 300 to 60 ps ahead of the edge, 10 ps later each cycle
* (the pulse period is 10 ps longer than CK312)
VS0 s0 0 PULSE(0 {vdd} {tedge-300p-30p} 60p 60p 1.5n {period})
VS1 s1 0 PULSE(0 {vdd} {tedge-220p-30p} 60p 60p 1.5n {period})
VS2 s2 0 PULSE(0 {vdd} {tedge-140p-30p} 60p 60p 1.5n {period})
VS3 s3 0 PULSE(0 {vdd} {tedge-60p-30p} 60p 60p 1.5n {period})

* hold trials on D4 to D7, falling 260 ps ahead of the edge to 50 ps after it
* The master closes on CK312_B, which leads the heavily loaded CK312 pin, so the hold
* time is negative and the trials start well ahead of the edge.
VH4 h4 0 PULSE({vdd} 0 {tedge-260p-30p} 60p 60p 1.5n {period})
VH5 h5 0 PULSE({vdd} 0 {tedge-180p-30p} 60p 60p 1.5n {period})
VH6 h6 0 PULSE({vdd} 0 {tedge-100p-30p} 60p 60p 1.5n {period})
VH7 h7 0 PULSE({vdd} 0 {tedge-20p-30p} 60p 60p 1.5n {period})
RD0 s0 d0 100
RD1 s1 d1 100
RD2 s2 d2 100
RD3 s3 d3 100
RD4 h4 d4 100
RD5 h5 d5 100
RD6 h6 d6 100
RD7 h7 d7 100

.control
tran 2p 40n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran edge0 when v(ck312)=$&half rise=2 from=3n
let setup_pass = 1
let setup_fail = -1
let hold_pass = 1
let hold_fail = -1
let cycle = 0
while cycle lt 8
  let search = edge0 + cycle * 3.2n - 1.2n
  let edge = -1
  meas tran edge when v(ck312)=$&half rise=1 from=$&search
  if edge lt 0
    echo CK312 edge missing
    quit 1
  end
  let after = edge + 1.4n
  let before = edge - 1.2n
  let bit = 0
  while bit lt 8
    if bit lt 4
      let crossing = -1
      meas tran crossing when v(d$&bit)=$&half rise=1 from=$&before
      if crossing lt 0
        echo data edge missing
        quit 1
      end
      let offset = edge - crossing
      meas tran captured find v(xtree.word$&bit) at=$&after
      if captured gt half
        if offset lt setup_pass
          let setup_pass = offset
        end
      else
        if offset gt setup_fail
          let setup_fail = offset
        end
      end
    else
      let crossing = -1
      meas tran crossing when v(d$&bit)=$&half fall=1 from=$&before
      if crossing lt 0
        echo data edge missing
        quit 1
      end
      let offset = crossing - edge
      meas tran captured find v(xtree.word$&bit) at=$&after
      if captured gt half
        if offset lt hold_pass
          let hold_pass = offset
        end
      else
        if offset gt hold_fail
          let hold_fail = offset
        end
      end
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* a search that never saw both outcomes is not a measurement
if setup_fail = -1
  echo setup trials never failed, widen the range
  quit 1
end
if hold_fail = -1
  echo hold trials never failed, widen the range
  quit 1
end
print edge0 setup_pass setup_fail hold_pass hold_fail
.endc

.end
