Design failures
===============

Each entry gives what failed on the way to the first transistor lane, the cause and the fix. All runs are schematic unless stated.

Channel SPICE view 12 % off the FFT on the 4 dB channel
   The stock SPICE writer of the vector fit puts every state on a 1 F capacitor, so the fastest pole needs a resistor below 1e-12 ohm, which ngspice clamps with only a warning. The project's own writer scales each state by its pole magnitude on a capacitor of 1/\|p\|. The same change cut the channel's run time from 42 s to 1.6 s for 236 UI, because the sparse solver no longer factored a nearly dense matrix.

Channel fit error at low frequency
   An exact DC sample made the pole relocation ill-conditioned (1.5 to 3 % pulse error), and starting the fit at 10 MHz left the 14 dB DC gain 2.7 % low. The fit now uses a logarithmic grid from 10 kHz evaluated directly from the RLGC model.

Channel response ahead of the delay
   With the delay taken at 20 GHz, 2.3 % of the 4 dB cursor arrived before it. The delay is now taken at 40 GHz.

Driver main pair without headroom
   A 72 um main pair, sized for about 110 fF of input capacitance, needed about 0.95 V of gate-source voltage at 16 mA, which left the tail at 0.23 V and gave only 14.3 mA and about 700 mVppd. The pair is now 128 um, which puts the tail at 0.32 V at tt and 0.22 V at ss_cold, at the cost of 187 fF of input capacitance.

Tail DAC current short by 6 %
   A unit source at 3.08 times the bias diode's width gave 15.1 mA instead of 16 mA, because the 0.5 um source loses current between the diode's 0.47 V and the tail's 0.32 V. The unit is now 3.26 times the diode.

Post pair starving its sources
   A post pair of 28 to 40 um pulled TAIL_POST to 0.185 V at ss_cold at code 15, and code 15 gave only 7.26 dB at tt. The pair is now 48 um, which puts the post tail level with the main tail at code 15 and gives 7.38 dB.

Clock buffer too weak
   The first buffer gave 0.40 V per side with 100 ps edges, because the first stage swung only 0.27 V and had been slowed on purpose to gain trim range. The first stage now has a 40 um pair into 300 ohm with no added capacitance, and the second an 80 um pair at 5.5 mA into 100 ohm.

Duty trim undone by the coupling network
   The trim moves the CK_P duty from 36.7 % to 52.6 %, but each coupling network removes the clock's mean, and with edges of about 90 ps against a 400 ps half period most of the crossing shift goes with it. For a 45/55 input the multiplexer output moves only from 45.0 % to 48.7 %. The trim now acts after the coupling, as a differential offset between the two gate bias resistors from the gate trim DAC, and the clock buffer has none (see the duty trim entries below).

Multiplexer output edge over 80 ps (open)
   The multiplexer drives the driver's 187 fF main pair, and its 20-80 % edge is 96 to 102 ps at tt (77 to 80 ps into 100 fF). The load resistors cannot be lowered within the 4 mA budget. Resizing the driver pair and the multiplexer load together was tried later and did not reach the budget (entry "Multiplexer output edge set by the gate clock" below).

Multiplexer current over budget
   With 28 um clock transistors the multiplexer drew 4.08 mA. They are now 26 um (13 times the replica), giving 3.84 mA.

Failed measures passing silently
   A measure that failed in a development bench kept its old value. Every measure in the clock and multiplexer benches now starts from a marker, and a failed measure or a bit error ends the run with a non-zero exit code.

First CML latch leaking while holding
   The first latch (1.1 mA, 4 um input pair, 6 um clock pair, 500 ohm) let its output drift 0.2 V before the clock edge and pushed its tail out of saturation. The lv nmos needs about 0.85 V of gate-source voltage with body effect, so the common node fell to 0.1 to 0.2 V and the clock device that should be off still conducted at a low level of VDD - 0.5 V. The latch now runs at 0.6 mA with 920 ohm loads, 12 um input and hold pairs and a 20 um clock pair, and its common node sits at 0.38 V at tt.

No static converter for the clock
   A differential pair with a mirror load cannot pull below about 0.75 V when the clock's high level is near VDD. The divider's converter couples the clock through cap_cmim onto inverters that are biased at their threshold by a replica through rppd.

Tree edges too close to the sampling edge
   The tree's data edges first came 600 ps after the falling clock edge, a margin of 196 ps at tt that shrinks at slow corners, because the divider path is slow (420 ps to CK625 and 358 ps more to CK312). EVEN and ODD are now retimed by flip-flops on CK1250, which puts the margin at 375 ps at tt.

Data-path bench faults
   Two toggle flip-flops of the test pattern were wired with D = Q, ngspice took ``>`` in ``let`` as output redirection, a parameter in braces was not evaluated in ``.control``, and clock-to-Q was first paired with the wrong edge. The order check caught the first, and the others were found when the figures did not make sense. A hold search whose range never failed stops with an error rather than a pass.

Lane transient stalling at clock breakpoints
   The first lane runs stopped with "timestep too small" at the start of a clock ramp, 66 to 91 ns into the run, with the trouble reported on the bench flip-flops' supply. At tt, gear integration alone and a 1 Tohm shunt on every node alone each stalled on the deck with post code 8. Gear with the shunt finished that deck but stalled on the deck with post code 4 and at the other corners, and neither an iteration limit of 100 nor a clock from PULSE sources in place of the piecewise-linear one helped it. Gear with the shunt and a 20 ps step limit, and trapezoidal integration with an iteration limit of 100, each finished the post-4 deck. The lane bench now runs with the first and repeats a stalled run with the second, and prints ``solver_retries``. The cause inside ngspice was not found. The shunt draws 1.2 pA a node at VDD. Steps of a few attoseconds also gave two samples at one printed instant, so the deck prints 12 digits and the waveform reader keeps the later of two samples at one instant.

Lane bench reading a header line as data
   ``set wr_vecnames`` put the vector names in the first line of the waveform file, and the reader, which refuses any non-numeric line, stopped. The lane deck no longer writes the names.

Lane power counting the far-end termination
   The far-end resistors first returned to the bench's VDD source, so the printed lane power (43.5 mW at tt) included the share of the driver current that the far end supplies. The far end now has a termination source of its own.

Lane run costing over the plan's figure
   A 236 UI lane14 run at tt (schematic, run outside signoff on the netlist of commit fa3605c) took 458 CPU s, 1.94 CPU s a simulated UI, against the plan's one second a bit. The operating point took 39 s of it, because dynamic and true gmin stepping both fail at every locked corner before source stepping converges, and the transient 415 s for 6,420 time points and 25,642 Newton iterations. Matrix load took 86 % of the analysis time. Every transistor is evaluated on every iteration whether it switches or not, at about 11 µs each, so the load divides among the blocks by transistor count. The block decks now settle without a step limit and the runs are sized for 136 compared bits, and in the clean-clone CI run on commit 7b4980a (extracted blocks) the lane runs took 0.89 to 0.92 CPU s a simulated UI at tt and up to 1.18 at ff_cold.

   ======================================  ===========  =================
   Block                                   Transistors  Share of the load
   ======================================  ===========  =================
   Latch tree                              536          45 %
   Bit source (8 kit flip-flops, 9 gates)  362          31 %
   Divider                                 140          12 %
   Retimer                                 49           4 %
   Tail DAC                                41           3 %
   Clock buffer                            33           3 %
   Multiplexers, driver and bias           21           2 %
   ======================================  ===========  =================

   The split was checked on 25 ns decks at tt in which one block was replaced for the measurement. With D held by sources in place of the bit source the load fell from 14.4 to 9.6 ms an iteration, and with ideal sources in place of the latch tree to 7.8 ms, against 10.0 and 7.9 ms from the count. Neither the bit source nor the channel (replaced by two 50 ohm resistors) changed the number of time points by more than 1 %. Half of the steps sit at the 20 ps limit and the rest crowd after the clock edges. The CPU time of one deck varied by up to 25 % from run to run on the shared machine, so settings were compared by time points and iterations, which repeat exactly.

   On the same 25 ns deck a 40 ps step limit removed 17 % of the settled time points but needed more iterations a point (6,754 iterations against 6,680). A truncation tolerance (trtol) of 14 and a relative tolerance of 2e-3 saved 2 % and 4 % of the iterations and moved the pad voltage by up to 8 mV. An abstol of 1e-10 with a vntol of 1e-5 saved 1 %, and trapezoidal integration saved 4 % but moved the first far-end crossings by 31 ps. None of these was kept. With gminsteps=0 a run to the first time point took 7 to 13 CPU s instead of 46 to 53 s at the four corners, with the same operating point within 4 µV. KLU in place of the sparse solver cut factor and solve from 1.7 to 0.7 ms an iteration and gave the same waveform at tt. At ss_cold, however, KLU leaves the latch tree's latches that have no reset in the opposite state at time zero (80 nodes a full swing apart). The first bits then differ, and on a 30 ns deck the pads agree within about 7 mV only after 20 ns, before the compare window opens (at about 29 ns at tt).

   The lane bench's first solver setting now adds gminsteps=0 and KLU, and the trapezoidal retry is unchanged. The full lane14 run at tt gave the same 164 bits without error, the same eye (0.8003 UI and 157.7 mV, equal to within 1e-6), the same time points and iterations, and no retry, in 367 CPU s (1.56 CPU s a simulated UI). Of the 91 s saved, 68 s come from the operating point and from factor and solve, and the rest is the machine's scatter in load time. Also without a retry, lane14 with post code 4 at tt, the deck that first stalled, took 363 CPU s, lane14 at ss_hot 309 CPU s with the 26 errors in 164 bits already recorded, and lane4 at tt 301 CPU s with no error in 189 bits. The muxdrv4 bench, which takes the same settings, gave every figure within 1e-6 of the old setting at all four corners, also without a retry. The rest of the cost is transistor evaluation, so the plan's figure needs fewer transistors in the deck (the latch tree and the bit source hold 76 % of them) or a shorter run, not a solver setting.

   The lane benches now print the cost of each part. With the machine shared by five to eight other simulations, one deck's CPU time moved by up to a factor of two between runs an hour apart (the lane transient of lane14 at ss_cold took 448.9 and 231.9 CPU s for the same 28,932 iterations), so parts are compared by iterations and by two runs side by side. lane14 at ss_cold on the extracted blocks, the code before and after the two changes below run side by side (signoff sim on commits 79ee5c0 and 9a5b036):

   ======================================  ===================  ===================
   Part                                    Before               After
   ======================================  ===================  ===================
   Three duty decks, 29.8 ns each          32,057 it., 80.9 s   21,151 it., 51.7 s
   Steps deck, 48.2 ns                     17,330 it., 40.7 s   13,704 it., 27.0 s
   Clock, impedance and swing decks        5.3 s                4.1 s
   Training in Icarus                      8.4 s                7.9 s
   Lane transient                          28,932 it., 231.9 s  22,849 it., 197.6 s
   Measurement and comparison              1.3 s                1.4 s
   Whole bench                             370.2 s, 383 s wall  291.0 s, 305 s wall
   ======================================  ===================  ===================

   The transmitter decks spent 32 of their 37 or 60 clock periods settling the coupling networks under the 10 ps step limit, although no edge is measured there. They now settle with no step limit and take it two periods before the duty window, which moved the duty points by at most 0.006 % of duty, the tap units by at most 0.01 % where the steps deck ran at the same code, and the model bench's 1e-12 widths by at most 0.002 UI at tt, ss_hot and ss_cold. At ss_hot the even share at TRIM 26 is 50.00 % (0.49996 before, 0.50001 after), so the training's rule now finds 25 there, and the block simulation reruns its steps deck at that code. The lane runs were 260, 248 and 270 UI long, sized for a pulse fit since dropped, and compared 182 to 203 bits. They are now 206, 181 and 224 UI, which compare 136 bits: 127 for a PRBS7 period, 8 for a handoff that would take one CK312 word later and 1 for the sampling phase. Runs at the new lengths (lane14 at the four corners, lane20 at ss_hot and ff_cold, lane4 at tt) compared 136 bits without error and met every lane row, and an old run cut at the new length gives the new run's eye, power and 1e-12 width exactly (lane20 at ff_cold), which is how the ss_cold figures of lane20 were checked. The cost a UI is unchanged, about 110 iterations a UI at tt, ss_hot and ss_cold and 136 at ff_cold, where the lane transient is slowest on 14 and 20 dB.

Far end counting for a candidate that was never raised
   In the logic bench case that stops CK312 during reset (a development run against a stand-in model), the far end counted and wrote back for candidate number 0, because the number restarts at 0 after reset and the far end took any change of number as a new candidate. Zero now means that no candidate has been raised since reset. The RTL skips 0 when the number wraps, and the far end ignores it.

Preset search and duty loop too slow for CK312 at the slow corner
   OpenSTA on the first RTL, mapped by Yosys to the kit's 1.08 V, 125 °C cells with a 5 % derate and no placement, gave -1.2 ns from register to register, from a compare against SETTLE into the 16-bit far-end wait counter. After that was mended, a quick OpenROAD placement showed the duty decision feeding every trim register as the worst path. Each wait now loads a timer that runs down past zero and ends on its top bit, and the duty decision and the preset ranking each take a cycle of their own. The preset search now also compares the far end's number a cycle after the write. The same placement of the present RTL, with ideal clocks and 0.8 ns input and output delays, gave -0.93 ns after repair_design, on the sequencer's state decode, and 0.00 ns after repair_timing. No clock tree or routing was run.

Trim one step from its end on a 45/55 clock (open)
   With the nominal link model (model, tt) the even UI at the pads moves from 42.6 % at code 0 to 50.3 % at code 31 for a 45/55 clock, so the RTL trains to code 30, and to code 2 for a 55/45 clock. That leaves about 0.26 % of duty to either end, where the plan asks for at least 1 %. The logic bench's 45/55 and 55/45 cases pass because they check the codes against the duty loop rule on the model and not the margin to the ends. The range belongs to the gate trim DAC and is not changed here.

Duty loop failing at ss_cold on a 45/55 clock
   With the first gate trim DAC, whose steering switches were all 1 um wide, the link model at ss_cold (model, schematic blocks, ``signoff sim signoff/lane.toml model --corner ss_cold``) left an even share of only 49.9 % at TRIM 31 for a 45/55 clock. The 8'h55 search ended at code 31, so the RTL raised the failure flag with cause 2 and ran no preset search. With the switches scaled to their cells the same bench trains to TRIM 30 at ss_cold.

Link model trim taken past its probe
   The first link model measured the even share at TRIM 16 and 24 only and extrapolated in a straight line, while the RTL trained to code 30 on it. The block decks now probe TRIM 0 and 31 as well, so every code lies between measured points, and the cost rose from 90 to about 130 CPU s a corner.

Link model step level taken inside a clock kick
   The model took the current ahead of each driver step from the first 40 ps of its window, which fell just after a clock edge. The other half of each multiplexer kicks the driver current by about 0.3 mA at every clock edge, so the settling check failed at tt and ss_hot once the trim switches were scaled. The level is now taken over 50 ps between two clock edges and ahead of the in0 change, because the in0 change already moves the current by about 0.2 mA through the deselected half, and that part belongs to the step.

Multiplexer current following the clock amplitude
   With VBCK from the static replica in the bias cell, the muxdrv4 bench (schematic) gave 3.59 mA at tt, 2.90 mA at ss_hot (-19 %) and 4.36 mA at ff_cold_wcs (+21 %), outside the +-20 % that the plan allows. The replica sets only the gate bias, while the on-current follows the clock amplitude at the gate, which grows with the clock buffer's rppd loads. VBCK now comes from a servo whose replicas sit on the main multiplexer's gates and whose average current is held to four IREF units. The same bench then gives 3.30 to 4.09 mA against 3.71 mA at tt (-11 % to +10 %) over the locked and crossed corners.

Replica servo slow and loosely tracking
   A first servo with 1/36 replicas and 4.8 pF on VBCK took about 30 ns to settle after the clock started (muxdrv4, tt), because the loop acts through the coupling networks' bias pole near 5 ns and the small replicas gave little transconductance. The replicas are now 1/9 of the core and a 2.8 kohm resistor in series with the filter capacitor puts a zero on that pole, so the current settles in about 15 ns. Replicas of the clock device alone, with their drains at VBCK, gave -15 % at ss_hot and +13 % at ff_cold_wcs, so each replica now stacks an input device with its gate at VDD over the clock device, as in the core (-11 % and +7 % in runs of the same bench).

Multiplexer output edge set by the gate clock (open)
   The muxdrv4 bench measures the main multiplexer's 20-80 % output edge at 106 to 113 ps (mean of every full transition) over the locked corners in the clean-clone CI run on commit 7671e55, against the 80 ps budget (103 to 108 ps in an earlier run with the 1.1 kohm trim resistors). In that earlier run the clock at the multiplexer gates had a 20-80 % edge of 76 to 82 ps itself. Before the servo was added, a 64 um driver main pair gave 87 ps at tt, a 96 um pair 95 ps and 120 ohm multiplexer loads 97 ps, so neither the driver pair nor the load brings the edge within budget, and the driver is left unchanged. A clock buffer output stage of 70 ohm at 7.9 mA, tried on a copy at tt, sharpened the gate edge from 78 to 73 ps but the output edge only from 104 to 99 ps. The eye keeps its margin at the slow corners (474 mV at ss_hot and 509 mV at ss_cold on the 4 dB channel, against 200 mV).

Latch tree capturing the 8:4 streams half a CK625 period after they move
   The first tree lost bits at the slow corners (26 errors in 164 bits at ss_hot on the lane). The margin bench on that tree gave -50 to -57 ps of setup at the 4:2 flip-flops at ss_hot and 8 order errors in 40 line bits, with 344 ps at ff_cold (schematic). The 8:4 streams move on CK312 edges, which come 493 ps after the CK625 fall that makes them at ss_hot, and the 4:2 flip-flops took them on the next CK625 rise, only 800 ps after that fall. The 4:2 flip-flops now capture on CK625 falling, the edge that makes the next CK312 edge, so the streams have a whole CK625 period (568 ps of setup at ss_hot and 241 ps of hold at ff_cold in the margin bench).

Retiming window eaten by the divider and a slow master
   With the 4:2 capture mended, the CK1250 retiming flip-flops kept only 92 ps of setup at ss_hot (margin bench, schematic). The 4:2 select moved 441 to 528 ps after the CK1250 rise that makes CK625, and the minimum-size master with its reset NAND took another 177 to 190 ps. Larger CK625 drivers did not shorten the first part (421 to 440 ps against 402 to 423 ps), because the divider latch then drives a larger first stage, and they were kept for the sharper CK625 edges and the retiming hold at ff_cold. The retiming flip-flops are now reset-free, each half a clocked inverter and an inverter, on a local two-inverter clock buffer, which gives 206 ps of setup at ss_hot, 224 ps at ss_cold and 175 ps of hold at ff_cold.

Hold of the word capture and the late latches at ff_cold
   The first tree held the word capture by only 114 ps at ff_cold, because the bench flip-flops launch D on the CK312 edge that closes the word masters, and the late latches behind the word flip-flops and the 4:2 flip-flops held by 17 ps and 63 ps, one clock-to-Q each (margin bench, schematic). The 8:4 select now passes the first bit of each pair straight from its flip-flop while CK312 is high, so the word's late latches are gone. Slow inverter pairs (0.5/0.5 um) ahead of the word masters and of the 4:2 late latches give 269 ps and 215 ps at ff_cold.

Margin bench operating point at ss_cold
   The margin bench's operating point failed at ss_cold on the IREF node with gear integration alone. It now runs with the 1 Tohm shunt on every node, as the lane bench does.

Margin bench pairing a clock edge with one cut off
   At tt_hot_low the margin bench stopped with a CK625 fall that had no CK625_B rise within 250 ps, 2.6 ns into the run. The waveform had been cropped two CK312 periods ahead of the measured window, and the partner edge lay 33 ps before the crop. Clock edges are now paired only from one CK312 period ahead of the window, and the same run then gave 274 ps of setup and 272 ps of hold.

Crossed runner reading a figure as an ngspice error
   The first crossed run marked the multiplexer data bench failed at every crossed corner although it printed 0 bit errors and ngspice ended normally. The runner took any line that starts with "error" for an ngspice error, and the bench prints ``errors = 0``. Only a line whose first word is error or fatal counts now, and the bench was run again at every crossed corner.

Trim search never moving the trim
   The first dcc run at tt (45/55 clock) ended at codes 31 and 3 with the failure flag, and VBCK_P - VBCK_N stayed at -2.2 mV throughout. In ``.control`` the name ``vdd`` stood for the supply node's waveform once the transient had run, so every ``alter`` of a trim source received a whole vector and was refused. The search now takes the supply level from ``trim_level`` (``.csparam``), reads the applied code back from the TRIM pins, and the replay deck carries a node named ``vdd`` so that its tests would show the same fault.

Gate trim step of 0.11 % from code 15 to 16
   At ss_hot with a 50 % clock the step from code 15 to 16 was 0.11 % of duty against about 0.30 % elsewhere (trim sweep, schematic). The 16-cell sink had the same 1 um switch as the one-cell sink, so it sat at a lower drain voltage and gave less than 16 cells of current. The switches now scale with their cells, and the sweep at tt gives steps of 0.27 to 0.29 % over all 32 codes.

Detector filter loaded by the preamplifier gates
   A 160 um2 preamplifier pair has about 1.35 pF of gate a side. Behind a 20 kohm resistor it added a slow pole, and the filter settled with a 13 to 15 ns tail (detector bench, tt). With the pair ahead of the second pole instead, its 0.34 pF gate-to-drain transcapacitance carried the 1.25 GHz ripple past the filter. The first pole now sits on the limiter loads (2.8 pF across 1.33 kohm), the second is 5.5 kohm into the gates, and the detector settles in 54 ns with 0.48 mV pp of ripple (detector bench, tt).

Hold latch repeating the last decision
   The detector gave the previous decision again for inputs up to about 1.3 mV at the filter (detector bench variant with a stepped pad offset, tt). The NAND hold latch loaded the two strobed-latch outputs unequally, depending on the state it held. Inverters now sit between the strobed latch and a NOR hold latch, and the detector follows a 0.5 mV input.

One limiter stage passing the swing difference
   With one limiter stage the detector read 0.04 UI of even-to-odd mismatch that was not at the crossings, for pad levels 10 % apart (detector bench with unequal levels and 100 ps edges, tt). A second stage brings the bench case to 0.009 UI. A development variant with an ideal current source as the first stage's tail gave 0.0036 UI, so most of the rest comes from that tail's node, which is charged to a different level after each unequal pad level. In the dcc bench at tt the detector's null now lies 0.3 code (0.003 UI) below the crossing null for a 45/55 clock and 0.4 code above it for a 55/45 clock.

Gate trim range short of 4.5 % at three corners (open)
   With all 32 codes swept at a 50 % clock (trim sweep, schematic), the even share moves 4.23 % above code 16 at tt, 3.92 % at ss_cold, 4.39 % at ss_hot and 4.25 % at ff_cold, while the largest step is 0.307 % at ss_hot. The multiplexer's duty gain is nearly the same at every corner (0.039 to 0.041 % a millivolt), but the DAC's step is 6.67 mV at ss_cold and 7.41 mV at ss_hot against 7.15 mV at tt, because its 2 um reference copy of VBN gives 11 % less current at ss_cold and the rppd resistors move by up to 8 %. With 15 codes above 16, 4.5 % of range and a step of at most 0.3 % can both hold only if the step is the same at every corner, so the step was set near 0.3 % at the corner of highest gain and the range falls short. The trained codes of the 45/55 and 55/45 clocks still lie at least 4 codes (1.05 % at ss_cold) inside the ends in the dcc bench without mismatch. A reference current that follows 1/R of rppd, from a voltage that holds over the corners, would remove most of the spread.

dcc decisions taken before the detector had settled
   With one 32 ns period between strobes, the search at ss_cold (45/55 clock) stopped at code 28, on the wrong side of the crossing null at 27.7, and at tt the detector's reading lagged the crossings by 0.013 UI after a two-code step. The two-pole filter needs about 50 ns to follow a step closely, and the pads themselves take about 10 ns to follow a code. The strobes now come 72, 64, 56, 52 and 48 ns after the previous reading, for bits 4 to 0, which makes the dcc transient 634 ns and a sample about 7.4 CPU minutes (0.70 CPU s a ns at tt).

Detector offset of several millivolts under mismatch (open)
   In the first mismatch samples of the dcc bench at tt (signoff sim, sample 1 at 45/55 and sample 2 at 55/45), the searches on 8'h55 and 8'hAA ended 8 and 7 codes apart (22 and 30, 9 and 2), which is a detector offset near 9 mV at the filter. The averaged codes still gave 0.0099 and 0.0061 UI. The narrow rppd loads of the second limiter stage (1.5 um) and of the preamplifier (0.5 um) were taken as the main cause, from the kit's mismatch parameters for rppd (1.5 % of sheet resistance and 0.01 um of width); no run separated the contributions. These loads are now 6 um and 2 um wide, and the latch pair is twice as wide. In the detector bench at tt with the kit's mismatch (three seeds of a development header), the offset is still -5.9, +0.3 and +1.6 mV, about half of it in the limiter's level for a balanced wave, so the plan's 0.6 mV sigma is not met. The contributions of the limiter pairs, which turn a threshold offset into a crossing shift, have not been separated.

Detector settling and ripple outside the plan at the corners
   The detector bench gives 54 ns of settling and 0.48 mV pp of ripple at tt, but 65 ns at ss_hot, 62 ns at ss_cold and 0.58 mV pp at ff_cold. Settling runs from the operating point to within 0.25 mV of the settled ripple band on a 47 % share. Both filter poles follow the rppd and cap_cmim corners, so a single RC choice cannot hold 60 ns at the slow corners and 0.5 mV pp at the fast one. With its waits of 72 to 48 ns the dcc bench still ended within 0.7 code of the crossing null at every corner without mismatch. The three-pole filter with its second gain stage holds both. In the clean-clone CI run on commit 7b4980a (drawn detector with its secondary protection, extracted, pad common modes 0.94, 1.0 and 1.05 V) it settled in 33.2 to 41.3 ns with 0.173 to 0.366 mV pp of ripple.

Duty loop at its end at ss_cold once the servo set VBCK
   With VBCK from the replica servo in place of the bias cell's static replica, the model bench at ss_cold (``signoff run signoff/lane.toml``, model, schematic blocks) left an even share of only 49.9 % at TRIM 31 for a 45/55 clock, so the RTL ran the 8'h55 search to code 31 and raised cause 2, and lane14 at ss_cold ran at TRIM 31 and POST 15 with the failure flag raised (it still compared 166 bits without error). The gate trim's range above code 16 was already short at ss_cold (3.92 % with 1.1 kohm offset resistors). The resistors are now 1.33 kohm, 8.8 mV a code, which gives 5.14 % below and 4.81 % above code 16 at ss_cold (``lowstack.dutytrim``, codes 0, 16 and 31), and the model bench at ss_cold then trains to TRIM 28 with no flag and 0.571 UI at 1e-12. The largest step grows to 0.35 % at ss_hot (codes 15 to 17), above the plan's 0.3 %.

Link model's trim gain below the dcc bench's at ss_cold
   The link model trained a 45/55 clock to TRIM 28 at ss_cold (lane14 in the clean-clone CI run on commit 7671e55), while the dcc bench on the transistor detector trained it to TRIM 25 (``signoff sim signoff/lane.toml dcc --corner ss_cold --samples 0 --at clk_duty=0.45``, schematic). Before the replica servo the two were TRIM 30 and 27. The model's even shares were read too early and at the wrong level. Its block decks read them 18 clock periods (14.4 ns) after the clock started, a little over two of the coupling's 6.4 ns time constants at ss_cold, and at the midpoint of the output current's 5th and 95th percentiles. With the trim offset the two halves' swings differ, so that midpoint is not the current at which the main tap is split evenly. On the decks of the CI run on commit 83ab62c at ss_cold, reading after 40 periods moved the share at TRIM 31 from 50.66 % to 51.12 %, and taking the crossings at the balanced current of the main deck moved it to 51.43 %, against 51.62 % on the dcc bench's circuit (``python3 -m lowstack.dutytrim --corner ss_cold --duty 0.45 --codes 16 25 28 31``, which gave 46.70 % at TRIM 16 and the crossings balanced near TRIM 26.3). The model now reads the shares after 32 periods at the balanced current, and the model bench at ss_cold trains the same clock to TRIM 26 (``signoff sim signoff/lane.toml model --corner ss_cold``), while the dcc bench on the same cells with the drawn blocks extracted trains TRIM 25 with its crossing null at 25.7 (the dcc command above). Its block decks now cost 165 CPU s at ss_cold, where the lane14 run at tt before the change reported 103 s (both on a shared machine).

Drawn latch's clock-to-Q over 100 ps
   The first extracted cml_latch gave 97 to 114 ps of clock-to-Q at the four corners (``signoff run signoff/mux.toml``, ``benches/latch_clock_q.sp``), against 78 to 91 ps on its schematic. Each row's Metal2 source and drain bars ran the whole row, dummies included, 0.33 um from the next bar, so the two outputs sat beside each other and beside the track and hold nodes, and every contact stripe was widened to 0.29 um over its whole finger. The bars now span only the units that they join, the output bars are 0.9 um from the source bar, the clock row's bars are 1.2 um apart with the common bar between track and hold, the tail has one ground bar, and stripes are widened only under their vias. The output columns are 0.4 um wide and the data buses start at the first data unit. This gave 84 to 98.7 ps on Magic's netlist, and 72 to 84.7 ps once the fingers were merged (next entry).

Unconnected dummies in the first drawn multiplexer
   The first LVS of mux_core found the dummies' gates and the data row's dummy stripes unconnected, so they were compared as real devices. The clock row's dummy gates stopped 0.2 um into the ground bus, too little for a via, and the side substrate taps ended below the data row's gate straps. The gate stubs now reach 0.6 um into the bus, and the side taps run past the straps.

Via arrays of one net that met
   Where two overlaps of one net lay side by side (a tap's Metal1 and the bridge over its corner), the script placed two arrays that were closer than the Via1 space. It now keeps a via only where no via of the same layer lies within the space.

Extracted lane stalled or ran out of time
   With the drawn blocks simulated from Magic's netlist, lane14 at ss_cold failed its operating point under both solver settings of the lane bench and lane14 at ss_hot had not finished after 30 minutes (``signoff sim signoff/lane.toml lane14``). Magic extracts each finger as a device and keeps the dummies, which made the model bench's transmitter deck at ss_hot take 155 CPU s against 47 s, and KLU failed the operating point at ss_cold and at ss_hot and stalled in the transient at ss_hot even with the capacitors of the floating resistor bodies removed. The operating point converged without KLU. The lane benches now simulate the extracted netlists with the fingers merged (``lowstack/fingers.py``), and the lane bench's first solver setting no longer asks for KLU.

dcc transient stalled on the extracted blocks
   In the clean-clone CI run on commit ebf34e4, two of the dcc bench's twelve mismatch samples (55/45 clock, samples 4 and 5 at tt) stopped at 65 ns with a timestep too small, so the row had no value. Both decks ran past the stall with ``rshunt=1e12`` added to the bench's gear option (ngspice by hand on the decks of that run), which is now in ``benches/dcc.sp``.

Derate refused by the flow's SDC reader
   Synthesis stopped at ``read_sdc`` with STA-0110, because OpenSTA takes the early and late derates of ``set_timing_derate`` in separate commands. The SDC and the timing script now give them in two lines.

Multiplexer edge over 80 ps
   The muxdrv4 bench gives a 20-80 % edge of 100.1 ps (rise) and 100.3 ps (fall) at tt at the main multiplexer's output into the driver, on the extracted multiplexer and coupling network (``signoff sim signoff/lane.toml muxdrv4 --corner tt``). With the clock nets saved, the clock buffer's output edge is 76 ps and the gate's after the coupling 75 to 76 ps, so the coupling costs amplitude (0.9 dB) but almost no edge, and the multiplexer and its load add the rest. A fit over three gate edges gives an output edge of about the root sum of squares of 0.95 times the gate edge and 70 ps, where 70 ps is the output pole of 150 ohm against about 340 fF, 187 fF of it the driver's main pair. Four changes were tried at tt. A second-stage pair of 50 um at 6.2 mA into 89 ohm, with the first stage at 1.8 mA into 264 ohm, gave 94.7 ps with the clock buffer at 7.49 mA, at the cost of 5 % of clock swing. A main pair of 96 um and post pair of 36 um in the driver gave 92.2 ps, and both together 86.8 ps, but the narrower pair lowers the tail node and the tail at code 0 fell from 14.91 to 14.03 mA at ss_hot. Only a 64 um main pair with the faster clock met 80 ps (78.2 ps at tt, 82.7 ps at ss_hot), and it cost the tail 1.3 mA at tt and 2.9 mA at ss_hot. None was kept. Within the 8 mA clock budget the gate edge reaches only 64 to 66 ps, while 80 ps at the output needs about 41 ps with the present load, and the load cannot fall because the multiplexer's swing (478 mV at ss_hot against 465 mV) and current (3.86 mA against 4 mA) are at their limits. The eye keeps its margin instead (muxdrv4 477 mV at ss_hot against 200 mV).

Lane run over one CPU second a UI
   On the extracted blocks, the lane14 deck at tt took 361.8 CPU s for 236.5 UI, 1.53 CPU s a UI (the deck of ``signoff sim signoff/lane.toml lane14 --corner tt``, rerun by hand beside six other single-thread jobs). Besides the solver settings above, a bit source of XSPICE flip-flops and gates with analog bridges (50 ps edges, with 16 fF for the kit flip-flops' clock pins) was tried in place of the kit cells on a copy of that deck. It compared the same 166 bits without error (eye 0.765 UI, 140.0 mV), but the digital events and bridge ramps nearly doubled the time points (11,827 against 6,405) and the run took 536 CPU s, so it was not kept. The rest is transistor evaluation on every iteration, most of it in the latch tree.

dcc sample over five CPU minutes
   The dcc deck at tt with the 45/55 clock (``signoff sim signoff/lane.toml dcc --corner tt --samples 0 --at clk_duty=0.45``, extracted blocks) took 469.7 CPU s, 7.8 minutes, for its 634 ns, rerun by hand. On copies of the deck, a 20 ps step limit with gminsteps=0 took 295 CPU s and made the same decisions (TRIM 24 on both bytes), but the coarser points moved even_odd_ui from 0.0119 to 0.0075 UI, so the crossings are no longer measured to the row's resolution. A truncation tolerance of 1 with the same limit took 498 CPU s and gave 0.0109 UI, and gminsteps=0 alone took 458 CPU s with the same figures to the last digit. None was kept. The transient's length is set by the strobe schedule, which follows the detector's settling.

Gate trim step over 0.3 %
   The range above code 16 is the sum of 15 steps, so 4.5 % at the corner of least gain and a largest step of 0.3 % at the corner of highest gain hold together only if every step is 0.3 % at every corner. With the present DAC the mean step above code 16 is 0.353, 0.357, 0.321 and 0.358 % at tt, ss_hot, ss_cold and ff_cold (``python3 -m lowstack.dutytrim``, schematic, full sweeps at tt and ss_cold), because the offset resistors move by -11 to +11 % over the corners while the cell current moves by -15 to +10 %, and the two cancel at ss_hot and ff_cold but not at ss_cold. The multiplexer also stretches the end steps to about 1.05 times the mean, so no linear DAC gets below about 0.31 % over all codes. Two further DACs were tried, each with the cell current set by a five-transistor loop that holds VBCK across an rppd reference resistor, so that the step is VBCK times a ratio of rppd resistors. With 35.6 kohm the steps were 0.28 to 0.29 % but the range above code 16 only 4.24 to 4.41 %. With 33.4 kohm the range held at every locked corner (4.51 % at tt the least) and the largest step was 0.308 % at codes 15 to 17 and 0.333 % over all codes (ss_hot), against 0.352 % and 0.371 % (tt) now. That DAC was not kept, because its range fell to 3.79 % at ff_cold_wcs, 4.22 % at ff_hot_low and 4.24 % at fs, where the present one holds 4.5 %. The gate clock swing is the clock buffer's IREF tail times rppd loads, so the offset must scale with IREF times rppd, which the present DAC does and a ratio of resistors does not.

Detector filter slow at ss and rippling at ff_cold
   The detector's two-pole filter settled in 65 ns at ss_hot and 62 ns at ss_cold and left 0.58 mV pp at ff_cold (``benches/dcc_detector.sp``), against 60 ns and 0.5 mV pp, and at the crossed corners it missed at ss_cold_bcs, ff_cold_wcs and ff_hot_low. Its 5.5 kohm second resistor loaded the first node, so the intended pair of 7.5 ns poles was really 9.4 and 3.5 ns, and with two poles the ripple falls with the square of the time constant while the settling time grows with it. The filter now has three shorter poles (1 pF across the limiter loads, then 1.5 kohm with 0.375 pF across, then 3 kohm into the preamplifier's gates), which give 0.17 to 0.38 mV pp and 40.8 to 49.7 ns at the locked corners and hold at every crossed corner. A second gain stage (40 um by 1 um pairs, gain 4.2, 0.1 mA) now sits ahead of the strobed latch, because the latch's 2 um cross-coupled pairs reached the filter almost undivided through the preamplifier's gain of 4.45 and kicked it by 2 mV at every strobe. The kick is now 0.32 mV pp and the latch's part of the offset fell from -2.3 to -1.1 mV in the worst of three mismatch samples at tt. The rest of the offset is the limiter's (-4.6 to +2.3 mV in all), whose first pair would need about five times its area, at 2.8 fF of pad load a micron of width. A first stage at twice the current, a longer second pair and a wider first pair each moved it by less than 0.1 mV.

dcc transient stalled again with the three-pole detector
   In the release run of ``signoff/lane.toml`` on commit 93221ef, the dcc bench's 55/45 sample 3 at tt stopped at 65.2 ns with a timestep too small at the branch of the retimer's static input source ODD_B, so the row had no value and the run failed. Adding itl4=100 to the gear setting stalled at the same point. The trapezoidal rule with itl4=100 ran that sample but stalled 45/55 sample 2 at 65.1 ns, at the source of ODD. Each of the retimer's four static inputs now comes through 1 kohm, as the trim inputs do, with the gear setting unchanged. Samples 1 to 3 at both clocks then ran (``signoff sim signoff/lane.toml dcc --corner tt --samples 3 --at clk_duty=C``), and the three 45/55 samples gave the release run's codes and mismatch within 0.0001 UI. The release run on commit edb8bde then ran all twelve samples.

Tail current short with a plain diode on VBT
   With the tail DAC's gate line VBT taken from a plain diode, the tail sources ran 130 to 270 mV below the diode's drain and the mirror errors added up, so the tail at code 0 was 12.7 mA at ss_cold (about 660 mVppd) against 17 mA at ff_cold (driver bench, schematic). A drain resistor in the reference gained only about 2 %. The reference device's drain now sits under a copy of the driver's on-device scaled to 1/40, so it works at the driver tail's voltage, and the tail is 14.7 to 17.8 mA over the corners.

Pad swing slow to recover after a SWING step
   With 1 um gate switches throughout the tail DAC, the pad swing was 27 % low 5 ns after SWING 1 to 0 at tt (post step bench, schematic), because the 49-unit half line charges slowly through a small switch. The switches of the 8- and 16-unit cells and of the fixed half line are now 2 to 6 um, which brings it to 16 %. The clock swing, which the project's row holds, moves by under 0.2 %.

Post step bench reading its own start-up
   With the first step at 20 ns, VBN was still settling from the clock start (a time constant of about 10 ns), and the bench read a step of 1.05 mV at tt. The first step now comes at 40 ns and the reading at tt is 0.19 mV.

Short mode over 30 mW with the latches at full current
   lane4 in short mode at half swing with the duty detector off drew 30.05 mW at tt (``signoff sim signoff/lane.toml lane4 --corner tt``), because the new VBT branch of the bias cell takes about 0.5 mA of what half swing and the detector saved. The two post latches of the retimer now run at two thirds of the unit current from a tail line of their own inside the retimer, which the smaller post pair allows (post multiplexer swing 791 mVppd at ss_hot, no post-path bit errors at any corner in muxdrv4), and lane4 draws 29.73 mW. A lower gate bias for the post multiplexer's coupling network saved a further 0.97 mA at tt in a trial deck, but a fixed resistor ratio does not follow the corners, and it was not kept.

Duty loop check passed by an alternating detector
   The first duty loop check strobed the detector once one code below the result and once above. A detector that answers the opposite of its last decision, started high, ends both searches on a "lower" answer, so its next two answers are exactly the two that the check wants, and it trained to TRIM 10 with no flag (logic bench case ``alternating_detector_first_answer_high``). Any check of two strobes wanting opposite answers is passed by an alternating detector in one of its phases. The check now strobes twice below and once above, in the RTL and in the dcc bench's search, and both alternating cases fail training with cause 5.

Model 1e-12 width from the lane's far end by pulse fitting
   A least-squares fit of even and odd single-bit responses to the lane's far-end waveform gave the model path's width within 0.005 UI on linear waveforms, but 0.36 UI against 0.57 UI on the link model's own time-domain waveform at 14 dB, and 0 against 0.49 UI at 20 dB. The model's rise and fall edges differ, which makes a term in the product of neighbouring bits, and PRBS7 repeats that product as one of its own shifts, so the fit books it on a cursor. The lane benches now compare the 1e-12 width of the lane's far-end waveform and of the model's waveform on the same window, each from its own crossings with the 2 ps rms random jitter (``lowstack.model.eye.jitter_width``). The fit was removed.

Duty loop check on the detector's null
   With the check at c - 1 and c + 1, one of two mismatch samples of the dcc bench at tt with a 45/55 clock failed it (``signoff sim signoff/lane.toml dcc --corner tt --samples 2``). The search on 8'hAA ended at 25, having read 26 as lower after a step down from 28, and the check read 26 as higher after a step up from 24, because the detector's null sat at about 26 and each reading kept a little of the code it came from. A sign detector's null lies anywhere between the result c and c + 1, so c + 1 can sit on it while c - 1 keeps at least a code of margin. The check above is now at c + 2 (31 for a result of 30), with the wait of a three-code step.

Model step deck a clock period early
   The first step deck of the link model took the multiplexer data timing of muxdrv4, which presents each even and odd pair one period ahead of the retimer's latency, so the tap steps came a period before their reference instants. The deck's own check stopped it ("current not settled before the step at 37.80 ns"). Pair n is now presented in period n, and a test checks the reference instants against the retimer's latency.

No transient progress from the lane under signoff
   The lane's transient printed no progress when run by signoff, because signoff's start-up file sets ``norefvalue`` and an ``unset`` in the deck does not undo it. The lane's ngspice now reads a copy of that start-up file without the line, and the progress values are stripped from the saved ngspice.log.

Model too strong at ss_hot on the 20 dB channel (open)
   At ss_hot the 20 dB lane's eye is 0.70 UI and 61.6 mV against the model's 0.83 UI and 84.2 mV (lane20 in a development run, extracted blocks), an 18.3 % width difference against the specification's 20 %, while tt, ss_cold and ff_cold agree within 4 %. The lane's bit-centre samples follow the model's gain (0.989) but leave 5.4 mV rms of residual against 2.2 to 2.7 mV at the other corners, and the pad crossings spread more (0.085 against 0.068 UI peak-to-peak). The likely cause is data-dependent drive into the driver, which steps held over four periods cannot show. Isolated-bit pulses in the step deck would be the next step.

Pad too close to its diodes
   The first pad cell failed the kit's recommended pad-to-active space (Pad.d1R, 11.2 um) in four places, because the pad metal sat 5 um above the ESD diodes. The pad now sits 12 um above them.

Clock buffer dummy stubs notched Metal1
   The first clock buffer layout had 28 Metal1 notches under 0.18 um (M1.b) at the tail rows' dummies, where each dummy's gate stub ran 0.6 um into the row beside Via1 pads 5 nm wider than the stub. The stubs now end at the row's edge, since each dummy's middle stripe already ties it to ground.

Tail DAC far from its substrate ties
   The first tail DAC array, 96 um wide with ties only at its sides, gave 115 latch-up spacing errors (LU.b). Two mirrored ptap columns now run inside the array, so that no source is 20 um from a tie. Its TAIL_MAIN exit was at first 8.5 um of Metal4, rated 17 mA, against the 17.9 mA that code 0 draws at ff_cold, and it is now 10 um, as is the ground bus.

Driver bench voided by the drawn DAC
   The driver bench read the tail's saturation voltage from a device inside the tail DAC, which the extracted DAC renames, so ngspice voided the run. It now reads the bias cell's reference device, four half units of the same shape at the same gate voltage (0.2007 V for both at tt, schematic).

Swapped-bits fault missed once the DAC was drawn
   The fault ``tail_dac_swapped_bits`` patched only the DAC's schematic, while the driver bench simulates the extracted DAC, so the patch would have left the bench unchanged. The patch now swaps the same two gate lines in ``layout/tail_dac.py`` as well, and the fault rebuilds with ``make extract``. On a patched copy the driver bench at tt gave ``driver_deemphasis_monotonic`` -1.95 dB.

Pad edges from the driver bench too fast
   The driver bench's 60 ps ramps through 170 ohm give a 62 ps 20-80 % edge at the driver's input, where the multiplexer gives about 104 ps, so the pad edges read 45 ps against 67 to 86 ps with the real multiplexer. The launch edges are taken from muxdrv4, which drives the driver from the multiplexers.

Noise analysis without an ac source
   The first device-noise run stopped with "ac input not found" (at first reported as a convergence failure), because no source in the deck had an ac value. The noise deck now gives the clock source an ac magnitude of 1, and only the output noise is read.

Ripple on VDDMUX reached one multiplexer
   The first ripple run put the VDDMUX sine on the main multiplexer's supply alone, while the post multiplexer has a supply source of its own in muxdrv4. In the lane one VDDMUX pin feeds both, so the ripple now goes on both sources.

Post-adds fault refused once the driver was drawn
   The first clean-clone CI run with the output stage drawn (commit 87af680, 5098 s) passed every row but failed on the fault ``model_post_adds``: the patch rewired the post pair in the driver's schematic only, so signoff refused the extracted driver as no extraction of the patched cell, and the model bench gave no value instead of a failing one. The patch now makes the same slip in ``layout/driver.py`` (the post rows' drains swapped between OUT_P and OUT_N), and the fault rebuilds with ``make extract``. On a patched copy the extraction matched the patched schematic.

PMOS rows broke the pSD space rule
   The first bias and replica servo layouts gave pSD.b errors (0.31 um of pSD space) between PMOS units, because each unit's own implant left 0.06 um slots across the 0.42 um unit gap. One pSD box now covers each PMOS row.

Replica devices drawn with their pins swapped
   The bias cell's driver-pair replica XREP was first drawn with its gate on VBT, while the schematic has its drain on VBT and its gate on VDD, so LVS failed on both nets. The strap and stripe nets were swapped.

Driver bench aborted on the extracted bias at ss_cold
   With the bias simulated from its layout, 17 of the driver bench's 33 transients at ss_cold aborted at their first step, and without the rppd body node the operating point settled on a wrong point (main static margin 699.6 mV). Magic extracts each rppd body as a node of its own, which leaves VBN with no path at the start of the operating point. The bench now starts IREF, VBN and VBT from 0.5 V with a nodeset, which moves the tt schematic figures by at most 2e-5 relative.

Gate trim resistor heads left open
   LVS of the first gate trim layout found the top heads of XRP and XRN unconnected, because the kit's head metal is no wire of the script and so gets no via. Each head's Metal1 is now drawn as a wire of its net, and the layout fault ``layout_trim_head_open`` leaves XRN's head out again.

Servo settling read on the ripple
   The servo bench first took VBCK's last exit from a 1 % band and gave 39.9 ns at tt, because the replicas' 2.5 GHz ripple on VBCK is larger than 1 %. The bench now averages VBCK over each clock period, which gives 5.6 ns.

Multiplexer current above its budget at ff_cold
   The main multiplexer core drew 4.06 mA at ff_cold in muxdrv4 (4.23 mA in the mux_swing bench) against the 4 mA budget, and the post core 4.17 mA. The servo's 400 uA copy has its drain at VDD less the PMOS diode's gate drive, 0.35 V at ss_hot and 0.56 V at ff_cold, so the current reaching VBCK runs from 350 to 417 uA, and the core's ratio to its replicas drifts 3.7 % more. A PMOS mirror at l = 2 um narrowed the spread only from 1.218 to 1.197 and raised the current at every corner, and a copy cascoded from VBCK latched with VBCK near 0.3 V. Replicas at 1/8.4 of a core half in place of 1/9 were kept: the main core draws 3.46, 3.11, 3.11 and 3.80 mA at tt, ss_hot, ss_cold and ff_cold and the post core at most 3.90 mA (muxdrv4, development runs, extracted core), and mux_swing is 471.8 mV at ss_hot against 478.3 mV before.

Layout runs collided in the PCell library's temporary files
   Two layout scripts run at the same time in different work trees failed with "the kit has no PCell nmos", because the kit's PCell library writes its code files into the shared temporary folder. The layout target now sets TMPDIR to the build folder of its own tree.

Drawn divider too slow at the slow corners (open)
   None of the divider layouts below is kept in this tree yet. The first drawn divider divided by 4 at tt, because the first stage's d1s_b carried 25 fF of wiring on a node driven by a minimum clocked inverter, and once its slave latches sat under their drivers it still failed to divide at ss_hot and ss_cold from its extracted netlist (d1s toggled every 1.7 to 3 ns). Inside each latch Q_B carried 6.7 fF, Q 4.8 fF and CK 3.3 fF, and CK1250 41 to 44 fF. A doubled input inverter in the divide stages and port columns cut to their own lines (CK1250 30 fF) made it divide at every corner. The margins bench then left margin_setup at the first CML latch at 57.3 ps at ss_hot and 15.5 ps at ss_cold, because CK_P to CK1250 grew from 226 to 246 ps on the schematic to 336 to 369 ps extracted. Doubled CK1250 drivers gave 56.0 ps at ss_cold. Divide-stage latches of their own and the synchroniser clocked from its own inverter pair (CK1250 down to 15 fF) gave 86.5 and 46.3 ps, and cut the schematic's hold margin at ff_cold from 176 to 135 ps, because the retiming hold is set by the divider's CK625 path, which the faster latches shorten. The divider and the CMOS latch are therefore still simulated from their schematics (``signoff/pending``, divider_layout).

Extracted divider bench without an operating point at ss_cold
   The divider bench's operating point at ss_cold failed on the extracted divider with every node undefined, after gmin and source stepping. A bare operating point of the same deck converged with a 1 Tohm shunt on every node and failed without it, so the development divider bench set ngspice's rshunt option, which draws about 1 pA a node. Neither the drawn divider nor that bench is in this tree yet.

Minimum synchroniser clock delayed the divider's start
   With the synchroniser on a minimum inverter pair of its own, the extracted divider started four CK1250 cycles late at ss_cold (first CK625 rise 7.78 ns against 4.61 ns), and the margins bench found 4 bit errors at its window's start. The pair drives about 22 fF of riser to the far latch row, and at the first stage's size (nmos 1 um, pmos 2 um) the divider starts at 4.57 ns.

Crossed runner without the kit's models in a bench's subfolders
   ``make crossed`` on commit efba4c5 failed the multiplexer-and-driver bench at all six crossed corners in under 15 s with "unknown model type psp103va", while its other 48 runs passed. The runner wrote the ngspice start-up file, which loads the kit's compiled PSP models, into each run folder, but ngspice reads that file only from its working folder, and muxdrv4 runs each swing in a subfolder of its own. The runner now also names the run folder in ``SPICE_USERINIT_DIR``, as signoff does, a bench run outside signoff with ``--corner`` does the same, and a run whose start-up file does not load the PSP models fails before it starts. muxdrv4 then gave 445 to 625 mV of eye with no bit error at the crossed corners.

Crossed runner taking a stop for an error
   The first whole crossed run with the runner's wider list of ngspice error lines (commit fabebed) marked the duty detector bench failed at all six crossed corners, although it had printed every figure. Each stop and resume in the bench's ``.control`` prints "simulation interrupted", and the list held that phrase. Only an interruption due to an error counts now, as in signoff's own list, and the whole target was run again.

Launch swing at ss_cold_bcs (open)
   The driver bench gave 706 mVppd of launch swing at ss_cold_bcs (ss, 1.14 V, -40 C, best-case passives) against the specification's 750 mVppd, in ``make crossed`` on commit fabebed and again on 513d103. The same deck at ss_cold with worst-case passives, run once through the runner's own set-up, gave 774 mVppd with the same tail current at code 0 (14.68 mA against 14.70 mA), so the tail's 8 % shortfall at 1.14 V and -40 C is common to both and the difference lies in the rppd loads. With best-case resistors the on-chip loads take 7.72 mA of the tail against 7.03 mA and leave less for the line. Holding 750 mVppd there needs about 6 % more swing. The driver is not changed yet.

Equaliser across the limiter loads kicked the filter
   The first equaliser shorted all three filter nodes (the limiter loads, the middle node and the preamplifier gates) with PMOS switches. Released 22.4 ns after a step of a stepped 1010 pad wave at four phases of the pattern (detector alone, tt, development bench), it left 0.5 to 0.78 mV at the gates, of a sign set by the release phase and decaying over about 15 ns, where one trim code moves the filter by about 3 mV. The limiter loads carry about 60 mV pp of the pattern's ripple, and the switch freezes whatever part of it the phase gives. With the middle node and the gates switched the kick was up to 0.17 mV, with the gates alone 0.03 mV, so only the gates are switched.

Faster first detector pole without ripple margin
   With the first pole's capacitor cut from 1 pF to 0.8 pF, the detector bench at ff_cold gave 0.472 mV pp of ripple against the row's 0.5 mV (0.38 mV before) and settled from the enable in 33.2 ns against 40.8 ns (schematic). A model of the three-pole ladder, within 15 % of a development bench on the residue after a step, gave under 10 % less residue at a strobe 40 ns after a step for any choice of the later poles at 1.25 times the present ripple, because the limiter loads charge every filter capacitor, the preamplifier's 1.3 pF gates included. The change was not kept.

CPU seconds printed without blanks
   The dcc deck's first CPU figure reached the log as ``cpu_s=843.1``, which the post script does not read, so the run had no figures (``signoff sim signoff/lane.toml dcc --corner tt --schematic --samples 0 --at clk_duty=0.45``). ngspice's control language drops the blanks around an equals sign, also inside a shell command. The helper that prints the figure now writes the sign as chr(61).

Duty decisions at a short wait differing from settled ones
   With the equaliser on for 5 cycles of CK312 (16 ns) from each TRIM step and DCD_CLK raised 12 cycles (38.4 ns) after it, 5 of the 192 decisions of the dcc bench's twelve mismatch samples at tt differed from the decision taken 24 cycles after the same step on the same code (the bench's check mode, ``check_wait`` 24, schematic). Three were bit-3 trials of a search after an eight-code step across the null, which still read 14 to 16 mV at the second stage's output toward the old code, about 4 % of the step. The pads follow a code more slowly than the coupling network's 25 to 37 MHz corner suggests: after an eight-code step their even share still holds 12 % of it at 20 ns and 1 % at 40 ns at ss_hot, and 8 % and 0.4 % at tt, because VBCK_P - VBCK_N from the gate trim DAC keeps 13 % of the step at 8 ns and 5 % at 16 ns (development deck of the dcc bench's circuit, schematic). The filter's slowest mode, the limiter loads charging every filter capacitor (about 13 ns), then holds what the pads had before the equaliser opened, and the preamplifier gates alone are cleared. With the equaliser on for 7 cycles (22.4 ns), one decision of three samples still differed at 12 cycles. With the equaliser at 5 cycles and the strobe at 20, one decision of four samples differed, its settled level within 0.5 mV of its trip point at the second stage's output, about 0.03 mV at the filter. The wait is now 16 cycles and the equaliser 7, where all 192 decisions of the twelve samples equal those taken 28 cycles after the step. A trial is 22 cycles and the dcc run 1161 ns, against 963 ns with the earlier schedule of waits.

Pad wave rectified through the detector's bias lines
   The first drawing of the detector with its secondary protection and equaliser gave -1.38 mV of offset without mismatch at tt and -1.60 mV at ss_hot, against -1.32 and -1.51 mV for the earlier drawing (``signoff sim signoff/leaves.toml dcc_detector``, extracted), with the balanced wave's filter level at +1.01 mV against +0.95 mV. PAD_P crossed the VBN column and PAD_N the DCD_EN column on Metal2 under Metal3 (0.074 fF each), and each inner node ended 0.7 um from the same column (0.036 and 0.031 fF), so each line carried one pad's wave, which the tails rectified into the filter level. With those couplings moved to ground in copies of the two netlists, both drawings gave +0.84 mV. The earlier drawing had 0.070 and 0.065 fF at the same crossings. VBN and DCD_EN now pass the pad entries on Metal4 over a VDD plate on Metal3, and the protection sits 1 um further in, which leaves 0.012 fF from each pad and -1.26 mV of offset at tt (+0.88 mV of filter level).

Detector protection and equaliser outside the layout rules
   The first drawing of the detector's protection and equaliser gave four NBL.a errors and one V1.a error with eight off-grid Via1 cuts (``signoff run signoff/leaves.toml --only drc,lvs,pex``). The kit's deck generates a buried layer 1 um inside any well wider than 3 um, and the 1 um square tie in the protection's well added its own buried layer beside it, leaving a notch under 1 um. The filter lines ended 0.125 um from the switch's axis, which centred the cut off the 5 nm grid. The tie now spans the dpantenna, and the lines end 0.12 um from the axis.

Crossed runner without the detector deck's control file
   The first whole ``make crossed`` after the detector decks began to print their CPU seconds from a shared control file (commit 44e8bf8) failed the duty detector bench at all six crossed corners with a missing include, while its other 66 runs held as before. The runner pointed a deck's ``../`` includes at the project but left ``.include cpu_seconds.ctl``, a file beside the deck, to be found in the run folder. It now names a file beside the deck by its full path, and the detector bench was run again at the six corners.

dcc trials without a step limit while they wait
   With the 10 ps step limit lifted from each TRIM step until 2 ns before DCD_CLK rises, and back for the strobe, the decision and every window that the measurement reads, eight of the twelve dcc samples of the CI run on commit 7b4980a, run again at tt with extracted blocks and eight runs at a time (``signoff sim signoff/lane.toml dcc --corner tt -j8``), made the same 128 decisions on the same codes and gave even_odd_ui within 0.00001 UI, but took 625 to 659 CPU s against 551 to 580 s, 11.6 to 19.1 % more. The block decks of the link model gained a third of their time points from the same change, while here the cost rose. The reason was not traced, because the runs printed no count of time points or iterations. The limit stays on for the whole dcc transient. The other four samples were stopped unfinished.
