# lowstack-transmitter

lowstack-transmitter is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS, from a parallel word to the pads. An RTL gearbox serialises the 32-bit word to 8 bits at 312.5 MHz, a CMOS latch tree reduces them to two 1.25 Gb/s streams, CML latches place the streams one UI apart, and a low-stack 2:1 multiplexer clocked at 1.25 GHz drives the main segment of a 100 ohm differential CML driver. A second multiplexer of the same design, fed one bit later, drives the post-cursor segment. The lane's logic trains the duty-cycle trim and the FFE preset itself.

The lane has two modes. Long mode drives the full 800 mVppd and a post-cursor of up to 31/80 of the tail, which reaches a 20 dB channel. Short mode drives half the swing into the 4 dB channel for less energy a bit, with the duty detector switched off outside training in either mode.

The multiplexer is what sets the design apart. Its clock transistors are driven through cap_cmim coupling capacitors and biased through rppd resistors, so the clock buffer and the multiplexer core each use the whole supply and the core stacks only two devices under its load. The gate bias comes from a replica servo on the multiplexer's own gates, and the duty cycle is trimmed at the gates by offsetting the P and N bias returns.

```
 word[31:0] ──► RTL: gearbox, PRBS7, registers, sequencer, duty loop, preset search
                 │ D[7:0] @312.5M    ▲ CK312      │ TRIM[4:0]       │ POST[4:0],   ▲ DCD_OUT
                 │                   │            │                 │ SWING        │ DCD_EN
                 ▼                   │            ▼                 ▼              │
          latch tree 8:2 ◄────── divider     gate trim DAC       tail DAC          │
                 │ EVEN, ODD @1.25G  ▲            │ VBCK_P, VBCK_N  │              │
                 ▼                   │            ▼                 ▼              │
          retimer (7 CML latches) ──────► mux main, mux post ──► driver ──► pads ──┼──► channel ──► 100 ohm
                 ▲                   │            ▲ coupling, replica servo         │
 CKIN± ──► clock buffer ─────────────┴────────────┘                     duty detector ◄┘
```

## Results

The multiplexer cores, coupling networks, CML latches, clock buffer, tail DAC, driver, pads, bias, replica servo, gate trim DAC and duty detector are drawn (`layout/`), and every lane bench simulates their extracted netlists with each transistor's fingers merged. The divider and the CMOS latches are simulated from their schematics. The figures below come from the clean-clone CI run on commit 7b4980a (`.ci/run`, 8 cores, nothing else running), one row of the sign-off configuration at each corner. signoff's own tables mark the lane rows "schematic" because two of the lane's blocks have no layout, while the netlist of every run holds the eleven drawn blocks extracted. The lane runs use the codes and swing that the RTL found in Icarus on the link model of the same corner with a 45/55 clock. The lane runs cover 206 UI on 14 dB, 181 UI on 4 dB and 224 UI on 20 dB, and the bits compared are given, so no low error rate is claimed: ngspice's devices are silent in transient. Rates from the model are estimates that assume 2 ps rms random jitter and no other noise.

### Modes

| Mode and channel | SWING, post range | TRIM, POST at tt / ss_hot / ss_cold / ff_cold | Far-end eye at tt / ss_hot / ss_cold / ff_cold | Power and energy at tt |
|---|---|---|---|---|
| short, 4 dB | 1 (about 430 mVppd), 0 to 7 | 25, 3 at tt | 0.951 UI, 286 mV at tt | 29.16 mW, 11.7 pJ a bit |
| long, 14 dB | 0 (800 mVppd), 0 to 31 | 25, 23 / 25, 23 / 25, 23 / 25, 23 | 0.842, 169 / 0.810, 145 / 0.852, 171 / 0.850, 182 (UI, mV) | 34.92 mW, 14.0 pJ a bit |
| long, 20 dB | 0 (800 mVppd), 0 to 31 | 25, 28 / 25, 28 / 25, 28 / 25, 28 | 0.798, 76.7 / 0.711, 60.0 / 0.811, 80.0 / 0.821, 83.9 (UI, mV) | 35.31 mW, 14.1 pJ a bit |

lane4 runs at tt only in CI. In development runs of lane4 at the other corners, with the output stage and clock buffer still schematic and before the post latches moved to their own tail line (which changes the eye by under 1 mV at tt), the short mode gave 0.923 UI and 272 mV at ss_hot, 0.947 UI and 271 mV at ss_cold and 0.950 UI and 299 mV at ff_cold, without error in 203 bits. Short mode draws 5.6 mW less than the first lane on 4 dB (35.3 mW). By block runs, half swing saves 4.7 mW (muxdrv4 at tt), the detector's tails off 0.8 mW (detector bench) and the post latches at two thirds current 0.3 mW (two lane4 runs), and the tail DAC's bias branch costs about 0.6 mW (from its netlist).

### Lane, model and blocks

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| PRBS7 errors, 14 dB channel, bits compared | 0 in 136 | 0 in 136 | 0 in 136 | 0 in 136 | lane14, transistor lane, extracted blocks |
| PRBS7 errors, 20 dB channel, bits compared | 0 in 136 | 0 in 136 | 0 in 136 | 0 in 136 | lane20, transistor lane, extracted blocks |
| PRBS7 errors, 4 dB channel, short mode, bits compared | 0 in 136 | | | | lane4, transistor lane, extracted blocks |
| Model against lane on 14 dB: eye width, height, 1e-12 width | 0.1, 6.7, 0.0 % | 3.7, 14.1, 3.9 % | 1.4, 4.6, 1.4 % | 1.7, 4.7, 1.5 % | lane14 |
| Model against lane on 20 dB: eye width, height, 1e-12 width | 1.6, 13.4, 1.9 % | 9.5, 31.7, 10.6 % | 3.0, 9.1, 3.1 % | 5.7, 9.5, 6.3 % | lane20 |
| Latency, clock start to first far-end bit, 14 dB | 54.4 UI | 54.4 UI | 54.4 UI | 54.4 UI | lane14 |
| Lane supply power, long mode on 14 dB (VDD, VDDMUX, IREF) | 34.9 mW | 30.7 mW | 29.8 mW | 40.1 mW | lane14 |
| Multiplexer current, both cores | 7.04 mA | 6.40 mA | 6.39 mA | 7.69 mA | lane14 |
| Eye width at an estimated 1e-12, 14 dB and 20 dB | 0.718, 0.605 UI | 0.688, 0.552 UI | 0.714, 0.601 UI | 0.728, 0.617 UI | model |
| Deterministic jitter, 4 dB | 0.043 UI | 0.053 UI | 0.043 UI | 0.042 UI | model |
| Coupling loss and added edge | 1.02 dB, 9.9 ps | 0.90 dB, 10.6 ps | 0.93 dB, 11.9 ps | 1.14 dB, 8.8 ps | model |
| Far-end eye height, 4 dB, FFE off, full and half swing | 534, 288 mV | 492, 285 mV | 511, 276 mV | 563, 301 mV | muxdrv4, 0 errors in 136 bits at each swing |
| Multiplexer current, main core, and output edge 20-80 %, mean rise | 3.46 mA, 96.4 ps | 3.11 mA, 98.9 ps | 3.11 mA, 97.1 ps | 3.80 mA, 94.9 ps | muxdrv4 |
| Post multiplexer's delay behind the main one, errors | 0.97 UI, 0 | 0.97 UI, 0 | 0.97 UI, 0 | 0.97 UI, 0 | muxdrv4 |
| Pad edge 20-80 %, FFE off, full and half swing, mean rise | 68.2, 57.8 ps | 80.9, 66.3 ps | 65.2, 54.8 ps | 64.8, 54.6 ps | muxdrv4 |
| De-emphasis at code 31, largest and smallest step | 12.69, 0.83, 0.24 dB | 12.56, 0.79, 0.25 dB | 12.62, 0.82, 0.25 dB | 12.71, 0.84, 0.25 dB | driver |
| Launch swing, FFE off, full and half swing | 816, 430 mVppd | 801, 435 mVppd | 773, 410 mVppd | 851, 446 mVppd | driver |
| Worst SDD22, 10 MHz to 1.25 GHz and 1.25 to 2.5 GHz | -18.89, -12.94 dB | -18.26, -12.52 dB | -18.51, -12.71 dB | -17.95, -12.94 dB | return_loss |
| Worst SCD22, 10 MHz to 1.25 GHz and 1.25 to 2.5 GHz | -33.05, -27.87 dB | -31.00, -26.70 dB | -33.44, -27.87 dB | -32.54, -27.60 dB | return_loss |
| Pad common mode DC, 2 x 50 ohm to VDD and floating 100 ohm | 0.997, 0.798 V | 0.940, 0.729 V | 0.949, 0.745 V | 1.048, 0.862 V | common_mode |
| Pad common mode AC, 2 x 50 ohm to VDD and floating 100 ohm | 55.7, 73.7 mVpp | 51.5, 70.9 mVpp | 67.6, 94.7 mVpp | 57.1, 73.4 mVpp | common_mode |
| Device-noise jitter at the pads, 1 MHz to 10 GHz | 0.119 ps rms | 0.118 ps rms | 0.120 ps rms | 0.108 ps rms | noise_jitter |
| Ripple on VDD, 312.5 MHz crossing movement and 1.25 GHz even-to-odd split | 0.076, 0.069 ps/mVpp | | 0.092, 0.077 ps/mVpp | | ripple |
| Ripple on VDDMUX, the same | 0.020, 0.007 ps/mVpp | | 0.010, 0.009 ps/mVpp | | ripple |
| VBN step and clock swing 5 ns after a POST or SWING step | 0.09 mV, 0.05 % | 0.18 mV, 0.07 % | 0.12 mV, 0.07 % | 0.06 mV, 0.04 % | post_step |
| Worst handoff setup and hold | 287 ps, 238 ps | 206 ps, 332 ps | 190 ps, 323 ps | 308 ps, 176 ps | margins |
| Even-to-odd mismatch after training, 6 mismatch samples each at 45/55 and 55/45 | worst 0.0127 UI, no duty check failure and no end-of-range flag in 12 runs | | | | dcc |
| Lane CPU time a simulated UI, 14 dB and 20 dB | 0.89, 0.91 CPU s | 0.83, 0.90 CPU s | 0.90, 0.90 CPU s | 1.08, 1.18 CPU s | lane14, lane20 (lane4 0.92 at tt) |
| Logic bench | 29 cases, 0 failures, 0 unknown outputs after reset | | | | logic (nominal model) |
| Logic through the stock OpenROAD flow | 2221 cells, 0 routing violations, setup and hold slack 0.285 and 0.239 ns at the slow corner and 1.727 and 0.112 ns at the fast one with a 5 % derate | | | | flow |
| Drawn blocks, DRC, LVS and own rows | zero DRC errors, LVS match, 7 of 7 rows, layout fault caught | | | | `signoff run signoff/mux.toml`, SIGNOFF PASS |
| Drawn output stage and clock buffer, DRC, LVS and own rows | zero DRC errors, LVS match, 4 of 4 rows, layout fault caught | | | | `signoff run signoff/output.toml`, SIGNOFF PASS |
| CI wall time | 2276 s from a clean clone on 8 cores with nothing else running, `SIGNOFF PASS` on lane (58 of 58 rows, 3 of 3 faults), leaves, mux and output, pytest 504 passed | | | | `.ci/run` on 7b4980a |

CI ran for 2276 s (37.9 minutes) against the specification's aim of 30, down from 4980 s on commit 083f056. Its processes used 238 CPU minutes, so even packed without a gap on 8 cores it would take about 30 minutes. The lane's spec checks took 1528 s and its faults 222 s, the leaves configuration about 290 s, output about 135 s and mux about 55 s, and the set-up with the extraction and pytest about a minute and a half. The dcc bench is 117.5 of the lane's 196.5 run minutes: each of its twelve transients simulates 1161 ns in 9.2 to 10.1 CPU minutes (its own cpu_s, 551 to 604 s), against about 19 to 22 CPU minutes before the detector's equaliser and the duty loop's own wait. The lane runs take 0.83 to 1.18 CPU s a simulated UI, 0.89 to 0.92 at tt, and their block simulations 1.0 to 1.8 CPU minutes a run. Every bench ran in at most half its time-out. A second clean-clone run, on commit f9f673d, which changes only tests, documents and a comment after 7b4980a, also printed SIGNOFF PASS on all four configurations, in 2456 s with 262 CPU minutes and every bench again within half its time-out. Its dcc samples took 601 to 666 CPU s, so the CPU figures of one run move by about 10 % from run to run on this machine. `signoff/pending` holds the CI wall time with the attempts made on it, and six more items: the multiplexer's output edge, the gate trim's step, the detector's offset and the CPU cost of a dcc sample, four budgets of the plan that analysis and at least three recorded attempts show out of reach, and two open items, the divider's layout and the launch swing at the crossed corner ss_cold_bcs. No row of the specification rests on them.

A third clean-clone run, on commit b03b12a, whose only change after cf6adec is in the duty detector's layout, printed SIGNOFF PASS on all four configurations (lane 58 of 58 rows and 3 of 3 faults, pytest 505 passed) in 5281 s with 582 CPU minutes. Its benches took 555.8 minutes in all against 225.1 on 7b4980a, each of those of at least half a minute 1.7 to 2.9 times as long, those that the change does not touch as well: the flow bench 11.7 minutes against 5.0, the logic bench 2.2 against 1.0 and muxdrv4 7.6 against 2.6, and the detector bench itself 37.3 against 20.8, so the machine ran slower that day. Its dcc samples took 1454 to 1675 CPU s, and the longest ran 29.3 minutes against its time-out of 30, so that run did not hold every bench within half its time-out (the ci_wall_time line of `signoff/pending`).

The table gives each bench's minutes from the run folders of the run on b03b12a (`python3 -m lowstack.benchtime signoff/CONFIG.toml build/signoff/CONFIG`); those of the run on 7b4980a were 1.7 to 2.9 times smaller, with dcc at 117.5 minutes in all and 10.6 for its longest run. Each run is one single-threaded ngspice or Python process, with Icarus or the OpenROAD flow under it for logic, model and flow, and eight ran at a time, so its minutes are close to its CPU minutes.

| Configuration | Bench | Runs | Minutes, all runs | Longest run (minutes) | Time-out (minutes) | Within half |
|---|---|---|---|---|---|---|
| lane | common_mode | 4 | 1.6 | 0.5 (ss_hot) | 30 | yes |
| lane | dcc | 12 | 319.5 | 29.3 (tt_clk_duty_0.55_sample_6) | 30 | no |
| lane | driver | 4 | 14.7 | 4.0 (ss_cold) | 30 | yes |
| lane | flow | 1 | 11.7 | 11.7 (tt) | 30 | yes |
| lane | lane14 | 4 | 43.2 | 11.9 (ff_cold) | 30 | yes |
| lane | lane20 | 4 | 46.7 | 12.2 (ff_cold) | 30 | yes |
| lane | lane4 | 1 | 9.1 | 9.1 (tt) | 30 | yes |
| lane | logic | 1 | 2.2 | 2.2 (tt) | 10 | yes |
| lane | margins | 4 | 19.2 | 5.0 (ss_hot) | 15 | yes |
| lane | model | 4 | 13.2 | 4.3 (ss_hot) | 15 | yes |
| lane | muxdrv4 | 4 | 7.6 | 2.1 (ff_cold) | 15 | yes |
| lane | noise_jitter | 4 | 1.2 | 0.3 (ff_cold) | 10 | yes |
| lane | post_step | 4 | 6.3 | 1.9 (ss_cold) | 15 | yes |
| lane | return_loss | 4 | 0.2 | 0.1 (ss_cold) | 30 | yes |
| lane | ripple | 2 | 6.2 | 3.2 (tt) | 15 | yes |
| leaves | bias | 4 | 0.1 | 0.0 (ss_cold) | 30 | yes |
| leaves | dcc_detector | 12 | 37.3 | 4.0 (tt_pad_cm_1.05) | 30 | yes |
| leaves | gate_trim_dnl | 34 | 5.3 | 0.3 (ss_cold) | 30 | yes |
| leaves | servo_current | 4 | 0.9 | 0.2 (ff_cold) | 30 | yes |
| mux | coupling_loss | 4 | 0.1 | 0.0 (tt) | 30 | yes |
| mux | latch_clock_q | 4 | 0.1 | 0.0 (ss_hot) | 30 | yes |
| mux | mux_swing | 4 | 0.4 | 0.1 (ss_hot) | 30 | yes |
| output | clock_buffer | 4 | 5.2 | 1.4 (ss_cold) | 30 | yes |
| output | driver_swing | 4 | 2.0 | 0.6 (ff_cold) | 30 | yes |
| output | tail_dac_dnl | 4 | 1.8 | 0.6 (ss_hot) | 30 | yes |

The model agrees with the lane within 5.8 % on the eye width at every corner on 14 dB and on 20 dB except 20 dB at ss_hot, where it is 9.5 % wider than the lane (0.779 against 0.711 UI), inside the specification's 20 %, and 31.7 % higher. The 1e-12 widths of the lane's own far-end window and of the model's waveform on the same window are compared with the 2 ps rms random jitter applied to each one's crossings (`lowstack.model.eye.jitter_width`).

The transmitter's output figures (return loss, launch swing and edges, common mode, jitter and supply-ripple sensitivity) and the clock input range are given with their benches in `doc/datasheet.rst` (Transmitter output, and Clock buffer and clock input range).

## Commands

Each command does its own set-up (Python packages from `requirements.txt`) on a fresh machine with the kit under `$PDK_ROOT` and ngspice, Icarus and the `signoff` command on the path.

| Command | What it does |
|---|---|
| `make lane` | Builds the link model at tt, trains the RTL on it in Icarus, runs the transistor lane with PRBS7 through the 14 dB channel at the codes found, prints errors, bits compared, eye width and height and the model's agreement, and writes the far-end eye to `build/lane/eye_lane14_tt.png`. It reports each block simulation, the training and the transient's progress while it runs (about 10 minutes on one core), and fails only on a simulation error or a bit error. |
| `make lane CHANNEL=tests/cases/channel14db.s4p PORTS=1,3,2,4` | Runs the lane as `make lane` does on a channel read from a Touchstone file. A `.s4p` needs PORTS, the file's port numbers of in+, in-, out+ and out-, and a `.s2p` is a differential pair already reduced to two ports (in, out). The file is checked before any simulation and refused with the name of the failed check (readable, ports, port order, span, passivity, causality, fit). It is then fitted as the project's own channels are, the RTL is trained in long mode on the link model with that channel, and the transistor lane runs at tt (bench lane_channel). Errors, bits compared and the far-end eye are printed, and the eye is written to `build/lane/eye_lane_channel_tt.png`. `python3 -m lowstack.model.touchstone write tests/cases` rewrites the project's 4, 14 and 20 dB channels as `.s4p` files there. |
| `make check` | Runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. This is what CI runs (`.ci/run`). |
| `make crossed` | Runs each block's shortest bench at the six crossed corners and writes `build/crossed/results.csv` and `build/crossed/table.md`, about 85 CPU minutes (27 minutes with `CROSSED_WORKERS=3` on commit 44e8bf8). |
| `make figure-training` | Redraws the RTL's training trace on the nominal link model. |
| `make sweep-post` | Runs the lane at tt for several fixed post codes in parallel and writes `build/sweep/*/sweep.csv`. |
| `make layout` | Draws the multiplexer core, coupling network, CML latch, clock buffer, tail DAC, driver, pad, bias, replica servo, gate trim DAC and duty detector with the scripts in `layout/` into `build/gds/`. |
| `make extract` | Extracts the drawn blocks with `signoff extract` and merges each transistor's fingers into `build/merged/`, the netlists that every bench simulates. |
| `make flow` | Takes the RTL through the stock OpenROAD flow on the ihp-sg13g2 platform and times the routed design at the slow and fast corners with a 5 % derate (`flow/run.py`, work in `build/flow`). |
| `make data-arrival` | Runs lane14 at tt and ss_hot with D[7:0] behind 0 and 4 kit delay gates, which brackets the routed logic's earliest and latest D arrival (results in `build/arrival`). |
| `make figures` | Redraws the channel-loss figure, the layout figure and the return-loss figure (the last from a return_loss run at tt on the extracted output stage). |

The project needs the `signoff` command, which judges the benches at every corner against the locked limits in `signoff/lane.limits.toml`, and holds the drawn blocks to DRC, LVS and their own rows in `signoff/mux.toml`, `signoff/output.toml` and `signoff/leaves.toml`. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, and no release is cut while that list holds a binding row.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.sp` | IREF unit diode and the tail gate line VBN, and the tail DAC's gate line VBT from a 400 uA branch of its own whose reference sits under a scaled copy of the driver's on-device |
| replica servo | `cells/replica_servo.sp` | VBCK for the multiplexer gates, from replicas on the main multiplexer's gates servoed to four IREF units |
| clock buffer | `cells/clock_buffer.sp`, `layout/clock_buffer.py` | 2 x 50 ohm termination, two CML stages, drawn |
| gate trim DAC | `cells/gate_trim.sp` | VBCK_P and VBCK_N about VBCK from TRIM[4:0] |
| coupling network | `cells/clock_coupling.sp`, `layout/mux.py` | cap_cmim coupling and rppd bias for one multiplexer, P gate to VBCK_P and N gate to VBCK_N, drawn |
| multiplexer | `cells/mux_core.sp`, `layout/mux.py` | low-stack 2:1, data pairs directly on the clock transistors, drawn |
| divider | `cells/divider.sp` | CML-to-CMOS converter, divide by 2 and by 4, reset by RST_N through a synchroniser |
| latch tree | `cells/latch_tree.sp`, `cells/cmos_latch.sp` | D[7:0] capture on CK312, 8:4 select, 4:2 capture on CK625 falling, retiming on CK1250 |
| retimer | `cells/retimer.sp`, `cells/cml_latch.sp`, `layout/mux.py` | seven CML latches, master-slave and master-slave-master, the latch drawn; the two post latches run at two thirds of the unit current from a tail line of their own |
| driver | `cells/driver.sp`, `cells/tail_dac.sp`, `layout/driver.py`, `layout/tail_dac.py` | main and post pairs on shared 2 x 50 ohm loads, 16 mA in 80 units, 49 fixed on main and binary cells of 16, 8, 4, 2 and 1 units steered to main or post; SWING halves every unit; driver and tail DAC drawn |
| pad | `cells/pad.sp`, `layout/driver.py`, `layout/pad.spice` | kit ESD diodes and an 80 um bondpad, 203 fF at 1.0 V (driver_swing at tt, CI run on 083f056, extracted), drawn; its simulated netlist is the diodes with Magic's wiring capacitance |
| duty detector | `cells/duty_detector.sp` | two limiter stages on the pads, three-pole RC, two gain stages and a strobed comparator, tails switched by DCD_EN |
| lane | `cells/lane.sp` | the blocks above with estimated wire capacitance on every net between blocks |
| logic | `rtl/` | gearbox, PRBS7 source, registers, bring-up sequencer, duty loop and FFE preset search, in SystemVerilog |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V +-5 % |
| VDDMUX | supply | multiplexer cores, 1.2 V, a separate pin so that the multiplexer current can be measured |
| IREF | in | 100 uA reference current |
| CKIN_P, CKIN_N | in | 1.25 GHz half-rate clock through 50 ohm, 45/55 to 55/45 duty |
| D[7:0] | in | CMOS data, captured on the rising edge of CK312, D[0] first on the line |
| CK312 | out | CMOS clock for the RTL, launching D[7:0] on its rising edge |
| RST_N | in | lane reset, asynchronous assertion, released through a two-flop synchroniser on the 1.25 GHz clock |
| TRIM[4:0] | in | duty trim at the multiplexer gates, unsigned; 16 gives no offset and a higher code lengthens the even (in0) UI |
| POST[4:0] | in | post-cursor code k, 0 to 31, de-emphasis 20 log10(1 / (1 - 2k/80)) |
| SWING | in | 0 for the full 800 mVppd, 1 for half swing |
| DCD_EN | in | duty detector tails on; the logic raises it for the duty loop alone |
| DCD_CLK | in | duty detector strobe, a decision on each rising edge |
| DCD_EQ | in | duty detector equaliser, CMOS, high shorts the filter's last node; the logic raises it with each TRIM step of the duty loop |
| DCD_OUT | out | high when the limited pad voltage TXP - TXN, averaged by the detector, is above zero at the last DCD_CLK rising edge; with 8'h55 on D it means that the even UI is the longer |
| TXP, TXN | out | pads |

The logic's own ports and its register map are in `doc/datasheet.rst`.

## Training

After START the sequencer copies MODE, waits for the bias, runs the duty loop on the training bytes 8'h55 and 8'hAA at full swing with DCD_EN high, runs the FFE preset search of the mode and enters mission mode. The duty loop is a 5-bit successive approximation on DCD_OUT for each byte, and the trained code is the mean of the two, which removes the detector's offset. Each byte's result c is checked by strobing the detector twice at c - 1 and once at c + 2, where it must ask for a higher and then a lower code. The preset search sends PRBS7 at each candidate post code and keeps the code with the fewest errors at the far end's margined slicer (0.25 UI and 20 mV either side of the eye centre), which the far end returns through a register together with the candidate number it counted for. Short mode searches codes 0 to 7 at half swing and long mode 0 to 31 at full swing, each with its own preset. In auto mode the sequencer tries the short preset at half swing and moves to long mode when it gives errors. A trim that ends at either end of its range, a failed duty check, a search whose best count is the far end's saturated 255, or a wait that times out raises the failure flag with a cause code.

In the lane benches the far end and the detector are played by the link model of the corner, built from block simulations at that corner with the drawn blocks extracted. The dcc bench closes the duty loop on the transistor detector instead, with the same search.

## Benches

| Bench | Configuration | What it runs |
|---|---|---|
| lane14 | `signoff/lane.toml` | the model bench, the RTL's training on that model in Icarus, then the transistor lane with PRBS7 through the 14 dB channel at the codes found, every corner, and the model's agreement with it (`lowstack/lanebench.py`) |
| lane4 | `signoff/lane.toml` | the same through the 4 dB channel in short mode at half swing, tt, with the lane power |
| lane20 | `signoff/lane.toml` | the same through the 20 dB channel in long mode, every corner |
| model | `signoff/lane.toml` | block simulations at the corner (duty points, then each tap's current steps at the trained TRIM with the retimer driving the multiplexers), the link model, the RTL's training on it, and the model's eye width at 1e-12 on 14 and 20 dB, deterministic jitter and coupling cost (`lowstack/modelbench.py`) |
| muxdrv4 | `signoff/lane.toml` | clock buffer, coupling networks, multiplexers, servo, retimer, driver and pads into the 4 dB channel, FFE off, 50 % clock, at full and half swing, with the post multiplexer's bits and delay and the pads' 20-80 % edges, every corner (`lowstack/muxdrv4.py`) |
| driver | `signoff/lane.toml` | driver, tail DAC and pads into 2 x 50 ohm, all 32 post codes, the settled launch swing at both swings and its 20-80 % edges from the bench's own 170 ohm sources, every corner (`benches/driver.sp`, `lowstack/deemphasis.py`) |
| return_loss | `signoff/lane.toml` | driver, tail DAC and pads with static data each way, S-parameters into 2 x 50 ohm from 10 MHz to 2.5 GHz, worst SDD22 and SCD22 to 1.25 GHz and from 1.25 to 2.5 GHz, and the pad capacitance on the conducting and the cut-off side, every corner (`benches/return_loss.sp`, `lowstack/returnloss.py`) |
| common_mode | `signoff/lane.toml` | driver, tail DAC and pads under the driver pattern with 2 x 50 ohm to VDD and with a floating 100 ohm, DC and AC common mode and the main pair's and tail's margin above Vdsat, every corner (`benches/common_mode.sp`, `lowstack/commonmode.py`) |
| ripple | `signoff/lane.toml` | the muxdrv4 deck with 40 mVpp on VDD or VDDMUX at 312.5 MHz and 1.25 GHz, pad crossing movement and even-to-odd split per mVpp, tt and ss_cold (`lowstack/ripple.py`) |
| noise_jitter | `signoff/lane.toml` | the muxdrv4 deck held at a data crossing, .noise at the pads from 1 MHz to 10 GHz over the crossing's slew, every corner (`lowstack/noisejitter.py`) |
| post_step | `signoff/lane.toml` | bias, clock buffer, tail DAC, driver and pads under PRBS7 with POST stepped 7 to 8 and back and SWING stepped each way, the VBN step and the clock and pad swing 5 ns after each step, every corner (`lowstack/poststep.py`) |
| dcc | `signoff/lane.toml` | clock buffer, gate trim DAC, coupling networks, multiplexers, driver, pads and detector with the training bytes, the duty loop's search and check on the detector with the RTL's DCD_EQ, DCD_CLK and TRIM timing, 45/55 and 55/45 clocks, six mismatch samples each, and the run's CPU seconds (`benches/dcc.sp`, `lowstack/evenodd.py`) |
| margins | `signoff/lane.toml` | divider and latch tree with the first CML latches, each handoff's setup and hold margin, every corner (`lowstack/margins.py`) |
| logic | `signoff/lane.toml` | cocotb cases and the Icarus reset test around the nominal link model (`lowstack/logicbench.py`) |
| flow | `signoff/lane.toml` | the RTL through the stock OpenROAD flow, routing violations and the slack at the slow and fast corners with a 5 % derate, once (`flow/run.py`) |
| coupling_loss | `signoff/mux.toml` | coupling network into a multiplexer's clock gate, small-signal loss at 1.25 GHz and high-pass corner, every corner (`benches/coupling_loss.sp`) |
| latch_clock_q | `signoff/mux.toml` | CML latch with CML data and the buffer's clock, loaded by the next latch and a multiplexer input, clock-to-Q and current, every corner (`benches/latch_clock_q.sp`) |
| mux_swing | `signoff/mux.toml` | coupling network and multiplexer core with clocked data into the driver's input, swing at the UI centre and current, every corner (`benches/mux_swing.sp`) |
| driver_swing | `signoff/output.toml` | bias, tail DAC, driver and pads at code 0 into 2 x 50 ohm to VDD, settled launch swing and the pad's capacitance, every corner (`benches/driver_swing.sp`) |
| tail_dac_dnl | `signoff/output.toml` | bias, tail DAC and driver at the static operating point, the post current over all 32 codes and its worst step error, every corner (`benches/tail_dac_dnl.sp`, `lowstack/dacstep.py`) |
| clock_buffer | `signoff/output.toml` | clock buffer into both coupling networks and multiplexer cores, the retimer and the divider, CK swing, edge and current, every corner (`benches/clock_buffer.sp`) |
| bias | `signoff/leaves.toml` | bias cell at its operating point with its lane loads on VBN and VBT, supply current and VBT branch current, every corner (`benches/bias.sp`) |
| servo_current | `signoff/leaves.toml` | bias, replica servo, both coupling networks and multiplexer cores from buffer-level clocks, the main core's current and VBCK's settling, every corner (`benches/servo_current.sp`) |
| gate_trim_dnl | `signoff/leaves.toml` | gate trim DAC at DC over the 32 codes, the worst step of VBCK_P - VBCK_N and the supply current, every corner, and 30 mismatch samples at tt (`benches/gate_trim_dnl.sp`, `lowstack/dacstep.py`) |
| dcc_detector | `signoff/leaves.toml` | duty detector on a 1010 pad wave about 0.94, 1.0 and 1.05 V of common mode, ripple, settling after enable, offset, input capacitance and current, every corner (`benches/dcc_detector.sp`) |

The lane bench drives CKIN from a 50 ohm differential source (0.6 V to 1.2 V open circuit a side, 60 ps 10-90 % edges, 45/55 duty, started at its mid-level), IREF from a 100 uA current source and D[7:0] from eight kit sg13g2_dfrbp_1 flip-flops with kit XOR gates, clocked by the lane's own CK312, that load PRBS7 (x^7 + x^6 + 1) words with D[0] first. The far end is 200 fF and 50 ohm on each side to a termination supply at VDD of its own, so that the lane power counts only the lane's VDD and VDDMUX pins and IREF. The bit checker finds the latency itself and compares from the latency plus the channel's pulse span, and it refuses a window that starts earlier. The bench refuses to run if any netlist of the lane holds a behavioural element (B, E, F, G, H or an XSPICE model), because signoff does not check that the blocks are transistors.

Six faults are planted by signoff in copies of the project, each a patch in `tests/faults/` that its first lines call a deliberate test bug: the driver's post pair wired to add (`model_post_adds`, caught by `model_14db_tj_width`), two tail DAC bits swapped in its schematic and its layout (`tail_dac_swapped_bits`, caught by `driver_deemphasis_monotonic`), the duty loop's sign inverted (`logic_duty_sign`, caught by `logic_failures`), the multiplexer's clock-row ground columns stopped above the ground bus (`layout_clock_source_open`, caught by LVS in `signoff/mux.toml`), one tail DAC source's gate stub left off its gate line (`layout_dac_gate_open`, caught by LVS in `signoff/output.toml`) and one gate trim offset resistor's head left without its via (`layout_trim_head_open`, caught by LVS in `signoff/leaves.toml`).

## Code

The Python in `lowstack/` is built in layers, and no module imports one above its own. `lowstack/model/` holds the channels, the Touchstone reader, PRBS, the waveform reader, the eye, the bit checker, the duty loop's rule and the link model, and needs neither ngspice nor Icarus. `lowstack/blocks/` holds the block simulations that build the link model of a corner from its netlists, with the corners, the netlist check and the lane timing that the benches share. `lowstack/training.py` runs the RTL's training in Icarus on a saved link model. The block simulations and the training both stand on the model alone. The bench drivers and their measurement scripts sit at the top of `lowstack/`. Every project import is at the top of its module, and `tests/test_layers.py` checks both rules on every module.

## Documents

- `doc/datasheet.rst` is the reference manual: blocks, registers, training, model and crossed corners.
- `doc/design_review.rst` holds the review findings and the test or run that covers each.
- `doc/failures.rst` records the design failures met so far, with cause and fix.
- `doc/figures/` holds the channel loss, the far-end eye of the transistor lane, the bathtub from the model, the training trace, the drawn blocks and the output return loss.
