multiplexer output swing and current with clocked data into the driver input

.include ../cells/bias.sp
.include ../cells/replica_servo.sp

.param vlow={vdd-0.5} vmid={vdd-0.25} vhi={vdd} vlo={vdd-0.55}

* supplies and bias
VDD vdd 0 {vdd}
VMUX vdd_mux 0 {vdd}
IREF vdd iref 100u
XBIAS iref vbn vbt vdd 0 bias
XSERVO g_p g_n vbn vbck vdd 0 replica_servo

* clock, 60 ps edges through the buffer's 100 ohm, started at mid-level
VCKP cksrc_p 0 PWL(0 {vmid} 30p {vdd} 370p {vdd} 430p {vlow} 770p {vlow} 830p {vdd} r=30p)
VCKN cksrc_n 0 PWL(0 {vmid} 30p {vlow} 370p {vlow} 430p {vdd} 770p {vdd} 830p {vlow} r=30p)
RCKP cksrc_p ck_p 100
RCKN cksrc_n ck_n 100

* rest of the clock net: seven retimer latches, the other coupling network, divider and wire
* A latch clock pin is about 26 fF and a coupling network into its gate about 48 fF at tt.
CCKP ck_p 0 300f
CCKN ck_n 0 300f

* coupling network, gate wire estimate
XCOUPLE ck_p ck_n vbck vbck g_p g_n vdd 0 clock_coupling
CGP g_p 0 10f
CGN g_n 0 10f

* data from the retimer's last latches (920 ohm loads), changed 150 ps after the deselecting edge
* even 1101001011010010 on in0, odd 0100110101001101 on in1
VD0P dsrc0_p 0 PWL(0p {vhi} 1320p {vhi} 1380p {vlo} 2120p {vlo} 2180p {vhi} 2920p {vhi} 2980p {vlo} 4520p {vlo}
+ 4580p {vhi} 5320p {vhi} 5380p {vlo} 6120p {vlo} 6180p {vhi} 7720p {vhi} 7780p {vlo} 8520p {vlo}
+ 8580p {vhi} 9320p {vhi} 9380p {vlo} 10920p {vlo} 10980p {vhi} 11720p {vhi} 11780p {vlo})
VD0N dsrc0_n 0 PWL(0p {vlo} 1320p {vlo} 1380p {vhi} 2120p {vhi} 2180p {vlo} 2920p {vlo} 2980p {vhi} 4520p {vhi}
+ 4580p {vlo} 5320p {vlo} 5380p {vhi} 6120p {vhi} 6180p {vlo} 7720p {vlo} 7780p {vhi} 8520p {vhi}
+ 8580p {vlo} 9320p {vlo} 9380p {vhi} 10920p {vhi} 10980p {vlo} 11720p {vlo} 11780p {vhi})
VD1P dsrc1_p 0 PWL(0p {vlo} 920p {vlo} 980p {vhi} 1720p {vhi} 1780p {vlo} 3320p {vlo} 3380p {vhi} 4920p {vhi}
+ 4980p {vlo} 5720p {vlo} 5780p {vhi} 6520p {vhi} 6580p {vlo} 7320p {vlo} 7380p {vhi} 8120p {vhi}
+ 8180p {vlo} 9720p {vlo} 9780p {vhi} 11320p {vhi} 11380p {vlo} 12120p {vlo} 12180p {vhi})
VD1N dsrc1_n 0 PWL(0p {vhi} 920p {vhi} 980p {vlo} 1720p {vlo} 1780p {vhi} 3320p {vhi} 3380p {vlo} 4920p {vlo}
+ 4980p {vhi} 5720p {vhi} 5780p {vlo} 6520p {vlo} 6580p {vhi} 7320p {vhi} 7380p {vlo} 8120p {vlo}
+ 8180p {vhi} 9720p {vhi} 9780p {vlo} 11320p {vlo} 11380p {vhi} 12120p {vhi} 12180p {vlo})
RD0P dsrc0_p in0_p 920
RD0N dsrc0_n in0_n 920
RD1P dsrc1_p in1_p 920
RD1N dsrc1_n in1_n 920
CW0P in0_p 0 8f
CW0N in0_n 0 8f
CW1P in1_p 0 8f
CW1N in1_n 0 8f

* multiplexer into the driver's main pair and 15 fF of wire
* The main pair takes 185 to 193 fF of charge over a 0.55 V input step at the four corners.
XMUX in0_p in0_n in1_p in1_n g_p g_n out_p out_n vdd_mux 0 mux_core
COUTP out_p 0 205f
COUTN out_n 0 205f

.control
tran 1p 12.8n
let od = v(out_p) - v(out_n)
compose even values 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0
compose odd values 0 1 0 0 1 1 0 1 0 1 0 0 1 1 0 1

* level of the right sign at each UI centre, after the servo has settled
* The centres lie 200 ps after the output crossings, which trail the source clock edges by a
* delay that moves with the corner.
let first_cross = -999
meas tran first_cross when od=0 cross=1 td=6.45n
if first_cross eq -999
  echo FAIL measurement first_cross
  quit 1
end
let delay = first_cross - 400p*floor(first_cross/400p)
let worst = 10
let cycle = 8
while cycle lt 16
  let t_even = cycle*800p + delay + 200p
  let t_odd = cycle*800p + delay + 600p
  let v_even = -999
  let v_odd = -999
  meas tran v_even find od at=$&t_even
  meas tran v_odd find od at=$&t_odd
  if (v_even eq -999) or (v_odd eq -999)
    echo FAIL sample missing in cycle $&cycle
    quit 1
  end
  let level_even = v_even*(2*even[cycle] - 1)
  let level_odd = v_odd*(2*odd[cycle] - 1)
  let worst = min(worst, min(level_even, level_odd))
  let cycle = cycle + 1
end

let supply = -999
meas tran supply avg i(vmux) from=6.4n to=12.8n
if supply eq -999
  echo FAIL measurement supply
  quit 1
end
let delay_ps = 1e12*delay
let swing_mv = 1e3*worst
let current_ma = -1e3*supply
print delay_ps swing_mv current_ma
.endc
.end
