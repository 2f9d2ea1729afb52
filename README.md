# lowstack-transmitter

lowstack-transmitter is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS, from a parallel word to the pads. An RTL gearbox serialises the 32-bit word to 8 bits at 312.5 MHz, a CMOS latch tree reduces them to two 1.25 Gb/s streams, CML latches place the streams one UI apart, and a low-stack 2:1 multiplexer clocked at 1.25 GHz drives the main segment of a 100 ohm differential CML driver. A second multiplexer of the same design, fed one bit later, drives the post-cursor segment.

The multiplexer is what sets the design apart. Its clock transistors are driven through cap_cmim coupling capacitors and biased through rppd resistors from a replica, so the clock buffer and the multiplexer core each use the whole supply and the core stacks only two devices under its load.

```
 D[7:0] @312.5M          EVEN, ODD @1.25G
 ──► latch tree 8:2 ──────► retimer (7 CML latches)
       ▲ CK312, CK625, CK1250    │ main in0/in1   │ post in0/in1
       │                         ▼                ▼
     divider ◄──┐           mux (main)       mux (post)
 TRIM[4:0] ──► clock buffer ─┴──► coupling ──┘  coupling ──┘
                 ▲ CKIN± (50 ohm, 45/55)        │                │
 POST[3:0] ──► tail DAC                         ▼                ▼
                                   driver: main pair + post pair ──► pads ──► channel ──► 100 ohm
```

## Results

The figures below come from schematic simulation, since nothing is drawn yet. Each lane figure comes from one run of the lane bench (`lowstack/lanebench.py`) of 236 UI at the corner named. The figures at the lane's own codes come from the last CI run (the same deck through signoff), and the other post codes from the runs of `lowstack.sweep` recorded under "Fixed codes". CI reruns every row at every corner (`make check`).

| Figure | Value | Corner | Run |
|---|---|---|---|
| PRBS7 errors, 14 dB channel | 0 errors in 164 bits | tt | lane14, post code 15 |
| Far-end eye, 14 dB channel | 0.80 UI, 158 mV | tt | lane14, post code 15 |
| PRBS7 errors, 14 dB channel | 0 errors in 164 bits, eye 0.78 UI, 156 mV | ff_cold | lane14, post code 15 |
| PRBS7 errors, 14 dB channel | 26 errors in 164 bits (fails) | ss_hot | lane14, post code 15 |
| PRBS7 errors, 14 dB channel | no alignment with the reference, so no count (fails) | ss_cold | lane14, post code 15 |
| PRBS7 errors, 4 dB channel | 0 errors in 189 bits | tt | lane4, post code 0 |
| Far-end eye, 4 dB channel | 0.88 UI, 514 mV | tt | lane4, post code 0 |
| Latency, clock start to first bit at the far end | 56.4 UI (14 dB), 42.4 UI (4 dB) | tt | lane14, lane4 |
| Lane supply power (VDD, VDDMUX and IREF) | 34.7 mW | tt | lane14 |
| Multiplexer current, both cores | 7.43 mA at tt, 5.95 mA at ss_hot (-20 %), 8.71 mA at ff_cold (+17 %) | tt, ss_hot, ff_cold | lane14 |
| Launch swing, 1st to 99th percentile | 847 mVppd | tt | lane14 |
| De-emphasis, code 15 / largest step / code 0 | 7.38 dB / 0.70 dB / 0.01 dB | tt | driver |
| De-emphasis, worst over the four corners | 7.35 dB at code 15 (ss_hot), largest step 0.71 dB (ff_cold), smallest step 0.37 dB (ff_cold), 0.02 dB at code 0 (ss_cold) | all | driver, in the CI run |
| Lane run cost | about 8 CPU minutes for 236 UI, 2.1 CPU s a simulated UI | tt | lane14 |
| CI wall time | 524 s | all | `.ci/run` from a clean clone on 8 cores |

No low error rate is claimed: a lane run compares about 160 bits, and ngspice's devices are silent in transient. The slow corners fail with wrong bits already at the driver output, so the fault lies in the data path or its clocking, which was checked block by block only at tt. The block figures are in `doc/datasheet.rst`.

## Commands

Both commands do their own set-up (Python packages from `requirements.txt`) on a fresh machine with the kit under `$PDK_ROOT` and ngspice, Icarus and the `signoff` command on the path.

| Command | What it does |
|---|---|
| `make lane` | Runs the transistor lane at tt with PRBS7 through the 14 dB channel, prints errors, bits compared, eye width and height, and writes the far-end eye to `build/lane/eye_lane14_tt.png`. |
| `make check` | Runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. This is what CI runs (`.ci/run`). |
| `make sweep-post` | Runs the lane at tt for several post codes in parallel and writes `build/sweep/*/sweep.csv`. |
| `make figures` | Redraws the channel-loss figure. |

The project needs the `signoff` command, which judges the benches at every corner against the locked limits in `signoff/lane.limits.toml`. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, and no release is cut while that list holds a binding row.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `cells/bias.sp` | IREF unit diode (VBN for every tail) and the multiplexer clock-gate bias VBCK from a replica |
| clock buffer | `cells/clock_buffer.sp` | 2 x 50 ohm termination, two CML stages, 5-bit duty trim |
| coupling network | `cells/clock_coupling.sp` | cap_cmim coupling and rppd bias for one multiplexer |
| multiplexer | `cells/mux_core.sp` | low-stack 2:1, data pairs directly on the clock transistors |
| divider | `cells/divider.sp` | CML-to-CMOS converter, divide by 2 and by 4, reset by RST_N through a synchroniser |
| latch tree | `cells/latch_tree.sp`, `cells/cmos_latch.sp` | D[7:0] capture on CK312, 8:4 at CK312, 4:2 at CK625 |
| retimer | `cells/retimer.sp`, `cells/cml_latch.sp` | seven CML latches, master-slave and master-slave-master |
| driver | `cells/driver.sp`, `cells/tail_dac.sp` | main and post pairs on shared 2 x 50 ohm loads, 16 mA steered in units of 16/52 mA |
| pad | `cells/pad.sp` | kit ESD diodes and pad metal, 200 fF at the pad's mean level |
| lane | `cells/lane.sp` | the blocks above with estimated wire capacitance on every net between blocks |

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
| TRIM[4:0] | in | clock-buffer duty trim, unsigned; 16 gives no correction and a higher code lengthens the CK_P high phase |
| POST[3:0] | in | post-cursor code k, de-emphasis 20 log10(1 / (1 - 2k/52)) |
| TXP, TXN | out | pads |

The duty detector and its DCD_CLK and DCD_OUT pins are not built yet.

## Fixed codes

Until the logic trains them, the lane benches use fixed codes.

Until the logic trains them, the lane benches use fixed codes, set in `lowstack/lanebench.py`.

| Bench | TRIM | POST | How it was chosen |
|---|---|---|---|
| lane14 | 16 | 15 | POST: the widest far-end eye of a sweep of the transistor lane at tt (below). TRIM: see below. |
| lane4 | 16 | 0 | POST: the 4 dB channel runs with the post tap off (short mode). |

Post-code sweep of the transistor lane on the 14 dB channel at tt, 45/55 clock, TRIM 16, 164 bits compared in each run (`python3 -m lowstack.sweep lane14 post ...`):

| POST | 4 | 6 | 8 | 10 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye width (UI) | 0.44 | 0.52 | 0.60 | 0.68 | 0.75 | 0.77 | 0.79 | 0.80 |
| Eye height (mV) | 58 | 78 | 98 | 117 | 136 | 146 | 153 | 158 |

At ff_cold the same sweep gave 0.64 UI and 116 mV at code 10, 0.77 UI and 152 mV at code 14, and 0.77 UI and 155 mV at code 15. The CI run at code 15, after the far-end termination moved to a source of its own at the same voltage, read 0.78 UI and 156 mV, so differences of about 0.02 UI between runs come from the solver's time steps and not from the design.

TRIM stays at 16, the code with no correction. A sweep of 11 codes on the clock-buffer and multiplexer bench (`benches/clock_mux.sp`, tt, 45/55 clock) moved the CK_P duty from 36.7 % to 52.6 % but the multiplexer output's even UI only from 45.0 % to 48.7 %, because each coupling network takes out the clock's mean and most of the trim with it. The highest codes also cut the clock swing from 0.515 V to 0.435 V a side, below the swing the retiming latches were designed for. The trim is to move behind the coupling network with the duty detector.

## Benches

| Bench | Configuration | What it runs |
|---|---|---|
| lane14 | `signoff/lane.toml` | the transistor lane with PRBS7 through the 14 dB channel, every corner (`lowstack/lanebench.py`) |
| lane4 | `signoff/lane.toml` | the same through the 4 dB channel with the post tap off, tt |
| driver | `signoff/lane.toml` | driver, tail DAC and pads into 100 ohm, all 16 post codes, every corner (`benches/driver.sp`, `lowstack/deemphasis.py`) |

The lane bench drives CKIN from a 50 ohm differential source (0.6 V to 1.2 V open circuit a side, 60 ps 10-90 % edges, 45/55 duty, started at its mid-level), IREF from a 100 uA current source and D[7:0] from eight kit sg13g2_dfrbp_1 flip-flops with kit XOR gates, clocked by the lane's own CK312, that load PRBS7 (x^7 + x^6 + 1) words with D[0] first. The far end is 200 fF and 50 ohm on each side to a termination supply at VDD of its own, so that the lane power counts only the lane's VDD and VDDMUX pins and IREF. A run covers 236 UI. The bit checker finds the latency itself and compares from the latency plus the channel's pulse span (cursors above 1 % of the main cursor), and it refuses a window that starts earlier. The bench refuses to run if any netlist of the lane holds a behavioural element (B, E, F, G, H or an XSPICE model), because signoff does not check that the blocks are transistors.

The development benches in `benches/` run one block at one corner and are described in `doc/datasheet.rst`.

## Documents

- `doc/design_review.rst` holds the review findings and the test or run that covers each.
- `doc/failures.rst` records the design failures met so far, with cause and fix.
- `doc/figures/` holds the channel loss and the far-end eye of the transistor lane.
