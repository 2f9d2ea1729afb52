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

The multiplexer cores, coupling networks and CML latches are drawn (`layout/mux.py`), and every lane bench simulates their extracted netlists with each transistor's fingers merged. Every other block is simulated from its schematic. The figures below come from the release run on commit edb8bde (`signoff run signoff/lane.toml --release`, on an otherwise idle machine), one row of the sign-off configuration at each corner. signoff's own tables mark these rows "schematic" because the lane's other blocks have no layout; the netlist of every run holds the three drawn blocks extracted. The lane runs use the codes that the RTL found in Icarus on the link model of the same corner (long mode on 14 dB, short mode on 4 dB, 45/55 clock). Each lane run covers 236 UI, and the bits compared are given, so no low error rate is claimed: ngspice's devices are silent in transient. Rates from the model are estimates that assume 2 ps rms random jitter and no other noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| PRBS7 errors, 14 dB channel, bits compared | 0 in 166 | 0 in 166 | 0 in 166 | 0 in 166 | lane14, transistor lane, extracted blocks |
| TRIM and POST from the RTL on the model | 25, 12 | 25, 12 | 26, 12 | 25, 12 | lane14 |
| Far-end eye, 14 dB channel | 0.79 UI, 145 mV | 0.75 UI, 122 mV | 0.75 UI, 140 mV | 0.80 UI, 150 mV | lane14, transistor lane, extracted blocks |
| Model eye width and its difference from the lane | 0.80 UI, 0.2 % | 0.79 UI, 5.3 % | 0.80 UI, 6.6 % | 0.80 UI, 0.8 % | lane14, model against transistor lane |
| Latency, clock start to first far-end bit | 54.4 UI | 54.4 UI | 54.4 UI | 54.4 UI | lane14 |
| Lane supply power (VDD, VDDMUX, IREF) | 36.1 mW | 31.7 mW | 30.7 mW | 40.9 mW | lane14 |
| Multiplexer current, both cores | 7.44 mA | 6.69 mA | 6.65 mA | 8.19 mA | lane14 |
| Eye width at an estimated 1e-12, 14 dB | 0.583 UI | 0.567 UI | 0.578 UI | 0.591 UI | model |
| Deterministic jitter, 4 dB | 0.036 UI | 0.038 UI | 0.037 UI | 0.036 UI | model |
| Coupling loss and added edge | 0.98 dB, 6.4 ps | 0.87 dB, 7.9 ps | 0.89 dB, 7.1 ps | 1.11 dB, 4.9 ps | model |
| Far-end eye height, 4 dB, FFE off | 527 mV (0 errors in 136) | 477 mV (0 errors in 136) | 510 mV (0 errors in 136) | 534 mV (0 errors in 136) | muxdrv4 |
| Multiplexer current, main core | 3.69 mA | 3.28 mA | 3.30 mA | 4.06 mA | muxdrv4 |
| Multiplexer output edge 20-80 %, mean | 100 ps | 104 ps | 101 ps | 100 ps | muxdrv4 |
| Lane CPU time a simulated UI, eight runs sharing the machine | 1.85 CPU s | 1.74 CPU s | 1.91 CPU s | 2.18 CPU s | lane14 |
| Worst handoff setup and hold | 287 ps, 238 ps | 206 ps, 332 ps | 190 ps, 323 ps | 308 ps, 176 ps | margins |
| PRBS7 errors, 4 dB channel, short mode | 0 in 191 bits, eye 0.94 UI and 521 mV, TRIM 25 and POST 3, model 3.0 % wider | | | | lane4, transistor lane, extracted blocks |
| De-emphasis at code 15, largest and smallest step | 7.38 dB, 0.70 dB, 0.38 dB | 7.35 dB, 0.68 dB, 0.39 dB | 7.36 dB, 0.69 dB, 0.38 dB | 7.38 dB, 0.71 dB, 0.37 dB | driver |
| De-emphasis at code 0 | 0.01 dB | 0.01 dB | 0.02 dB | 0.02 dB | driver |
| Even-to-odd mismatch after training, 6 mismatch samples each at 45/55 and 55/45 | worst 0.0197 UI (45/55, searches ending at 23 and 25, code 24), 0.0118 UI (55/45, searches ending at 9 and 6, code 8), no failure flag | | | | dcc |
| Drawn blocks, DRC, LVS and own rows | zero DRC errors, LVS match, 7 of 7 rows, layout fault caught | | | | `signoff run signoff/mux.toml`, SIGNOFF PASS |
| Logic bench | 14 cases, 0 failures, 0 unknown outputs after reset | | | | logic (nominal model) |
| Logic through the stock OpenROAD flow | 1830 cells, 33655 um2, 0 routing violations, setup and hold slack 0.268 and 0.145 ns at the slow corner and 1.609 and 0.116 ns at the fast one with a 5 % derate | | | | flow |
| Lane with D at the routed logic's arrival | 0 errors in 166 bits at tt and ss_hot with D arriving 0.17 to 0.26 ns and 1.55 to 2.28 ns after CK312, either side of the routed 0.44 to 1.19 ns | | | | `make data-arrival` |
| CI wall time | 1854 s from a clean clone on 8 cores with nothing else running (commit a181283), `SIGNOFF PASS` on lane and mux, pytest 248 passed | | | | `.ci/run` |

`signoff run signoff/lane.toml --release` on commit edb8bde printed `SIGNOFF PASS lane` (28 of 28 specification rows, 3 of 3 faults, 29 minutes on 8 cores), and the clean-clone CI run on commit a181283 gave the same figure for every row, and `signoff run signoff/mux.toml --release` printed `SIGNOFF PASS mux` on the same drawn blocks. The release run on commit 93221ef had failed on the dcc row, whose 55/45 sample 3 stalled at 65 ns. The retimer's static inputs in the dcc bench now come through 1 kohm, which fixed it. `signoff/pending` holds five budgets of the plan that analysis and at least three recorded attempts show out of reach, each with its best figure: the multiplexer's output edge (100 ps against 80 ps), the gate trim's step (0.352 % against 0.3 %), the detector's offset (about 3.6 mV sigma against 0.6 mV), and the CPU cost of a lane run (1.53 CPU s a UI against 1) and of a dcc sample (7.8 CPU minutes against 5). No row of the specification rests on them.

The lane power at tt is 36.1 mW, 14.5 pJ a bit at 2.5 Gb/s. No lane run raised the RTL's failure flag. The locked eye rows hold the extracted lane at the slow corners: 0.75 UI and 122 mV at ss_hot and 0.75 UI and 140 mV at ss_cold. Before the link model read its even shares after the coupling had settled, the lanes trained about two codes above the crossing null that the dcc bench finds at tt and ss_cold and gave 0.69 UI and 107 mV and 0.73 UI and 134 mV there (CI run on commit 83ab62c). Block figures, the drawn blocks and the crossed corners are in `doc/datasheet.rst`.

## Commands

Each command does its own set-up (Python packages from `requirements.txt`) on a fresh machine with the kit under `$PDK_ROOT` and ngspice, Icarus and the `signoff` command on the path.

| Command | What it does |
|---|---|
| `make lane` | Builds the link model at tt, trains the RTL on it in Icarus, runs the transistor lane with PRBS7 through the 14 dB channel at the codes found, prints errors, bits compared, eye width and height and the model's agreement, and writes the far-end eye to `build/lane/eye_lane14_tt.png`. It reports each block simulation, the training and the transient's progress while it runs (about 10 minutes on one core), and fails only on a simulation error or a bit error. |
| `make check` | Runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. This is what CI runs (`.ci/run`). |
| `make crossed` | Runs each block's shortest bench at the six crossed corners and writes `build/crossed/results.csv` and `build/crossed/table.md`. |
| `make figure-training` | Redraws the RTL's training trace on the nominal link model. |
| `make sweep-post` | Runs the lane at tt for several fixed post codes in parallel and writes `build/sweep/*/sweep.csv`. |
| `make layout` | Draws the multiplexer core, the coupling network and the CML latch with `layout/mux.py` into `build/gds/`. |
| `make extract` | Extracts the drawn blocks with `signoff extract` and merges each transistor's fingers into `build/merged/`, the netlists that every bench simulates. |
| `make flow` | Takes the RTL through the stock OpenROAD flow on the ihp-sg13g2 platform and times the routed design at the slow and fast corners with a 5 % derate (`flow/run.py`, work in `build/flow`). |
| `make data-arrival` | Runs lane14 at tt and ss_hot with D[7:0] behind 0 and 4 kit delay gates, which brackets the routed logic's earliest and latest D arrival (results in `build/arrival`). |
| `make figures` | Redraws the channel-loss figure and the layout figure. |

The project needs the `signoff` command, which judges the benches at every corner against the locked limits in `signoff/lane.limits.toml`, and holds the drawn blocks to DRC, LVS and their own rows in `signoff/mux.toml`. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, and no release is cut while that list holds a binding row.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.sp` | IREF unit diode and the tail gate line VBN, and the tail DAC's gate line VBT from a 400 uA branch of its own whose reference sits under a scaled copy of the driver's on-device |
| replica servo | `cells/replica_servo.sp` | VBCK for the multiplexer gates, from replicas on the main multiplexer's gates servoed to four IREF units |
| clock buffer | `cells/clock_buffer.sp` | 2 x 50 ohm termination, two CML stages |
| gate trim DAC | `cells/gate_trim.sp` | VBCK_P and VBCK_N about VBCK from TRIM[4:0] |
| coupling network | `cells/clock_coupling.sp`, `layout/mux.py` | cap_cmim coupling and rppd bias for one multiplexer, P gate to VBCK_P and N gate to VBCK_N, drawn |
| multiplexer | `cells/mux_core.sp`, `layout/mux.py` | low-stack 2:1, data pairs directly on the clock transistors, drawn |
| divider | `cells/divider.sp` | CML-to-CMOS converter, divide by 2 and by 4, reset by RST_N through a synchroniser |
| latch tree | `cells/latch_tree.sp`, `cells/cmos_latch.sp` | D[7:0] capture on CK312, 8:4 select, 4:2 capture on CK625 falling, retiming on CK1250 |
| retimer | `cells/retimer.sp`, `cells/cml_latch.sp`, `layout/mux.py` | seven CML latches, master-slave and master-slave-master, the latch drawn; the two post latches run at two thirds of the unit current from a tail line of their own |
| driver | `cells/driver.sp`, `cells/tail_dac.sp` | main and post pairs on shared 2 x 50 ohm loads, 16 mA in 80 units, 49 fixed on main and binary cells of 16, 8, 4, 2 and 1 units steered to main or post; SWING halves every unit |
| pad | `cells/pad.sp` | kit ESD diodes and pad metal, 200 fF at the pad's mean level |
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
| muxdrv4 | `signoff/lane.toml` | clock buffer, coupling networks, multiplexers, servo, retimer, driver and pads into the 4 dB channel, FFE off, 50 % clock, at full and half swing, with the post multiplexer's bits and delay, every corner (`lowstack/muxdrv4.py`) |
| driver | `signoff/lane.toml` | driver, tail DAC and pads into 2 x 50 ohm, all 32 post codes and the settled launch swing, every corner (`benches/driver.sp`, `lowstack/deemphasis.py`) |
| return_loss | `signoff/lane.toml` | driver, tail DAC and pads with static data each way, S-parameters into 2 x 50 ohm from 10 MHz to 2.5 GHz, worst SDD22 to 1.25 GHz, every corner (`benches/return_loss.sp`, `lowstack/returnloss.py`) |
| post_step | `signoff/lane.toml` | bias, clock buffer, tail DAC, driver and pads under PRBS7 with POST stepped 7 to 8 and back and SWING stepped each way, the VBN step and the clock and pad swing 5 ns after each step, every corner (`lowstack/poststep.py`) |
| dcc | `signoff/lane.toml` | clock buffer, gate trim DAC, coupling networks, multiplexers, driver, pads and detector with the training bytes, the duty loop's search and check on the detector, 45/55 and 55/45 clocks, six mismatch samples each (`benches/dcc.sp`, `lowstack/evenodd.py`) |
| margins | `signoff/lane.toml` | divider and latch tree with the first CML latches, each handoff's setup and hold margin, every corner (`lowstack/margins.py`) |
| logic | `signoff/lane.toml` | cocotb cases and the Icarus reset test around the nominal link model (`lowstack/logicbench.py`) |
| flow | `signoff/lane.toml` | the RTL through the stock OpenROAD flow, routing violations and the slack at the slow and fast corners with a 5 % derate, once (`flow/run.py`) |
| coupling_loss | `signoff/mux.toml` | coupling network into a multiplexer's clock gate, small-signal loss at 1.25 GHz and high-pass corner, every corner (`benches/coupling_loss.sp`) |
| latch_clock_q | `signoff/mux.toml` | CML latch with CML data and the buffer's clock, loaded by the next latch and a multiplexer input, clock-to-Q and current, every corner (`benches/latch_clock_q.sp`) |
| mux_swing | `signoff/mux.toml` | coupling network and multiplexer core with clocked data into the driver's input, swing at the UI centre and current, every corner (`benches/mux_swing.sp`) |

The lane bench drives CKIN from a 50 ohm differential source (0.6 V to 1.2 V open circuit a side, 60 ps 10-90 % edges, 45/55 duty, started at its mid-level), IREF from a 100 uA current source and D[7:0] from eight kit sg13g2_dfrbp_1 flip-flops with kit XOR gates, clocked by the lane's own CK312, that load PRBS7 (x^7 + x^6 + 1) words with D[0] first. The far end is 200 fF and 50 ohm on each side to a termination supply at VDD of its own, so that the lane power counts only the lane's VDD and VDDMUX pins and IREF. The bit checker finds the latency itself and compares from the latency plus the channel's pulse span, and it refuses a window that starts earlier. The bench refuses to run if any netlist of the lane holds a behavioural element (B, E, F, G, H or an XSPICE model), because signoff does not check that the blocks are transistors.

Four faults are planted by signoff in copies of the project, each a patch in `tests/faults/` that its first lines call a deliberate test bug: the driver's post pair wired to add (`model_post_adds`, caught by `model_14db_tj_width`), two tail DAC bits swapped (`tail_dac_swapped_bits`, caught by `driver_deemphasis_monotonic`), the duty loop's sign inverted (`logic_duty_sign`, caught by `logic_failures`) and the multiplexer's clock-row ground columns stopped above the ground bus (`layout_clock_source_open`, caught by LVS in `signoff/mux.toml`).

## Documents

- `doc/datasheet.rst` is the reference manual: blocks, registers, training, model and crossed corners.
- `doc/design_review.rst` holds the review findings and the test or run that covers each.
- `doc/failures.rst` records the design failures met so far, with cause and fix.
- `doc/figures/` holds the channel loss, the far-end eye of the transistor lane, the bathtub from the model, the training trace and the drawn blocks.
