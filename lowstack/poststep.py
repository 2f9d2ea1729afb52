"""POST and SWING steps under PRBS7: bias, clock buffer, tail DAC, driver and pads, run by signoff as post_step."""

import sys
from pathlib import Path

import numpy as np

from lowstack.benchcommon import bench_environment, corner_parser, print_figures
from lowstack.blocks import netcheck
from lowstack.blocks.timing import PERIOD, UI, child_cpu_s, clock_pwl
from lowstack.lanebench import SOLVERS, Stalled, run_ngspice
from lowstack.model.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "clock_buffer", "clock_coupling", "cml_latch", "tail_dac", "driver", "pad"]
LEVELS = ["retimer.sp"]

IREF = 100e-6
FAR_END_CAP = 200e-15
DATA_SWING = 0.55
DATA_SOURCE_OHM = 170
DATA_EDGE = 60e-12
CODE_SOURCE_OHM = 1000
CODE_EDGE = 100e-12

# the mux_core clock device (26/0.13 um) and its wire, standing in for each multiplexer gate
MUX_GATE_CAP = 70e-15
VBCK = 0.55

# POST from 7 to 8 and back (every cell of the DAC changes side), then SWING each way. VBN
# settles from the clock's start with about 10 ns, so the first step waits 40 ns.
START_POST, START_SWING = 7, 0
STEPS = [("post_7_8", 40e-9, "post", 8), ("post_8_7", 70e-9, "post", 7),
         ("swing_0_1", 100e-9, "swing", 1), ("swing_1_0", 130e-9, "swing", 0)]
STEP_WINDOW = 30e-9
STOP = STEPS[-1][1] + STEP_WINDOW

# the bench's rows read the clock and pads 5 ns after each step; VBN is read over the whole window
PROBE_DELAY = 5e-9
BEFORE = 5e-9
PAD_WINDOW = 8 * UI

VECTORS = ["v(vbn)", "v(vbt)", "v(ck_p)", "v(ck_n)", "v(txp)", "v(txn)"]


class MeasurementError(Exception):
    pass


def code_levels():
    """POST and SWING values in force from t = 0 and after each step."""
    post, swing = START_POST, START_SWING
    levels = [(0.0, post, swing)]
    for _, time, kind, value in STEPS:
        if kind == "post":
            post = value
        else:
            swing = value
        levels.append((time, post, swing))
    return levels


def code_pwl(bit_values, vdd):
    """A code pin's PWL from (time, bit) pairs, with CODE_EDGE ramps."""
    points = [(0.0, bit_values[0][1] * vdd)]
    for (_, before), (time, after) in zip(bit_values[:-1], bit_values[1:]):
        if after != before:
            points += [(time, before * vdd), (time + CODE_EDGE, after * vdd)]
    return " ".join(f"{time:.7e} {value:.4f}" for time, value in points)


def data_pwl(bits, vdd, invert=False, delay=0.0):
    """One side of the driver's data, one bit a UI from t = delay, between vdd - DATA_SWING and vdd."""
    level = lambda bit: vdd - DATA_SWING * (bit if invert else 1 - bit)
    half = DATA_EDGE / 2
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = delay + index * UI
            points += [(edge - half, level(bits[index - 1])), (edge + half, level(bits[index]))]
    return " ".join(f"{time:.7e} {value:.4f}" for time, value in points)


def deck(header, netlist, vdd, stop, solver):
    bits = prbs7(int(stop / UI) + 2)
    clock_p, clock_n = clock_pwl(stop, duty=0.5)
    levels = code_levels()
    lines = []
    for bit in range(5):
        lines.append(f"vpost{bit} post{bit}_source 0 pwl({code_pwl([(t, (p >> bit) & 1) for t, p, _ in levels], vdd)})")
        lines.append(f"rpost{bit} post{bit}_source post{bit} {CODE_SOURCE_OHM}")
    lines.append(f"vswing swing_source 0 pwl({code_pwl([(t, s) for t, _, s in levels], vdd)})")
    lines.append(f"rswing swing_source swing {CODE_SOURCE_OHM}")
    codes = "\n".join(lines)
    level_files = "\n".join(f".include {ROOT / 'cells' / name}" for name in LEVELS)
    return f"""* post and swing steps under prbs7
.include {header}
.include {netlist}
{level_files}

* supplies
vdd vdd 0 {{vdd}}
vterm vterm 0 {{vdd}}
iref vdd iref {IREF}
xbias iref vbn vbt vdd 0 bias

* clock source
vckp ckp_source 0 pwl({clock_p})
vckn ckn_source 0 pwl({clock_n})
rckp ckp_source ckin_p 50
rckn ckn_source ckin_n 50
xclock ckin_p ckin_n vbn ck_p ck_n vdd 0 clock_buffer

* clock loads: both coupling networks into multiplexer gates, the retimer holding static data, the divider
vvbck vbck_source 0 {VBCK}
rvbck vbck_source vbck 1k
xcouple_main ck_p ck_n vbck vbck gmain_p gmain_n vdd 0 clock_coupling
xcouple_post ck_p ck_n vbck vbck gpost_p gpost_n vdd 0 clock_coupling
cgmain_p gmain_p 0 {MUX_GATE_CAP}
cgmain_n gmain_n 0 {MUX_GATE_CAP}
cgpost_p gpost_p 0 {MUX_GATE_CAP}
cgpost_n gpost_n 0 {MUX_GATE_CAP}
veven even_source 0 {{vdd}}
vodd odd_source 0 0
reven even_source even 300
reven_b odd_source even_b 300
rodd odd_source odd 300
rodd_b even_source odd_b 300
xretimer even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n
+ post0_p post0_n post1_p post1_n vdd 0 retimer
cdiv_p ck_p 0 10f
cdiv_n ck_n 0 10f

* codes, from the logic's flip-flops
{codes}

* prbs7 data, the post tap one UI behind the main one
vmainp main_source_p 0 pwl({data_pwl(bits, vdd)})
vmainn main_source_n 0 pwl({data_pwl(bits, vdd, invert=True)})
vpostp post_source_p 0 pwl({data_pwl(bits, vdd, delay=UI)})
vpostn post_source_n 0 pwl({data_pwl(bits, vdd, invert=True, delay=UI)})
rmainp main_source_p dmain_p {DATA_SOURCE_OHM}
rmainn main_source_n dmain_n {DATA_SOURCE_OHM}
rpostp post_source_p dpost_p {DATA_SOURCE_OHM}
rpostn post_source_n dpost_n {DATA_SOURCE_OHM}

* dac, driver and pads
xdac post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd 0 tail_dac
xdriver dmain_p dmain_n dpost_p dpost_n tail_main tail_post txp txn vdd 0 driver
xpad_p txp vdd 0 pad
xpad_n txn vdd 0 pad

* wire estimates, as in the lane
cw_ck_p ck_p 0 75f
cw_ck_n ck_n 0 75f
cw_main0_p main0_p 0 8f
cw_main0_n main0_n 0 8f
cw_main1_p main1_p 0 8f
cw_main1_n main1_n 0 8f
cw_post0_p post0_p 0 8f
cw_post0_n post0_n 0 8f
cw_post1_p post1_p 0 8f
cw_post1_n post1_n 0 8f
cw_vbck vbck 0 10f
cw_gmain_p gmain_p 0 10f
cw_gmain_n gmain_n 0 10f
cw_gpost_p gpost_p 0 10f
cw_gpost_n gpost_n 0 10f
cw_tail_main tail_main 0 20f
cw_tail_post tail_post 0 20f
cw_vbt vbt 0 15f
cw_txp txp 0 15f
cw_txn txn 0 15f

* far end
cfarp txp 0 {FAR_END_CAP}
cfarn txn 0 {FAR_END_CAP}
rfarp txp vterm 50
rfarn txn vterm 50

{solver['solver']}
.save {' '.join(VECTORS)}
.tran 5p {stop:.4e} 0 {solver['max_step']}
.control
set wr_singlescale
option numdgt=12
run
wrdata poststep.dat {' '.join(VECTORS)}
.endc
.end
"""


def read_data(path):
    """Time and the saved vectors, by name, from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 1 + len(VECTORS) or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected {1 + len(VECTORS)} columns and at least 100 rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, 1 + index] for index, name in enumerate(VECTORS)}


def resample(time, value, start, stop, step=1e-12):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def period_mean(time, value, start, stop, period=PERIOD):
    """Mean over one clock period ending at each point of [start, stop], which takes out the clock ripple."""
    grid, sampled = resample(time, value, start - period, stop)
    width = int(round(period / (grid[1] - grid[0])))
    cumulative = np.concatenate([[0.0], np.cumsum(sampled)])
    means = (cumulative[width:] - cumulative[:-width]) / width
    return grid[width - 1:], means


def step_mv(time, value, at, window=STEP_WINDOW, before=BEFORE):
    """Largest move of a bias line's period mean after a step, from its mean over whole periods ahead of it."""
    _, ahead = resample(time, value, at - int(before / PERIOD) * PERIOD, at)
    _, after = period_mean(time, value, at, at + window)
    return 1e3 * float(np.max(np.abs(after - np.mean(ahead))))


def peak_to_peak(time, value, start, stop):
    _, sampled = resample(time, value, start, stop)
    return float(np.max(sampled) - np.min(sampled))


def clock_swing(time, value, at):
    """Differential peak-to-peak swing over the clock period centred on `at`."""
    return peak_to_peak(time, value, at - PERIOD / 2, at + PERIOD / 2)


def clock_settled(time, value, at, before=BEFORE):
    """Mean of the per-period swing over whole periods ahead of `at`."""
    count = int(before / PERIOD)
    return float(np.mean([clock_swing(time, value, at - (index + 0.5) * PERIOD) for index in range(count)]))


def pad_swing(time, value, at):
    """Differential peak-to-peak at the pads over 8 UI centred on `at`; PRBS7 runs are at most 7 bits.

    The peak-to-peak takes the largest level in the window, so a recovering swing reads as it is
    at the window's end.
    """
    return peak_to_peak(time, value, at - PAD_WINDOW / 2, at + PAD_WINDOW / 2)


def measure(time, vectors, steps=STEPS, window=STEP_WINDOW):
    clock = vectors["v(ck_p)"] - vectors["v(ck_n)"]
    pads = vectors["v(txp)"] - vectors["v(txn)"]
    figures = {}
    for name, at, _, _ in steps:
        settled_clock = clock_settled(time, clock, at)
        probe_clock = clock_swing(time, clock, at + PROBE_DELAY)
        settled_pads = pad_swing(time, pads, at + window - PAD_WINDOW / 2 - UI)
        probe_pads = pad_swing(time, pads, at + PROBE_DELAY)
        figures[f"vbn_step_{name}_mv"] = step_mv(time, vectors["v(vbn)"], at, window)
        figures[f"vbt_step_{name}_mv"] = step_mv(time, vectors["v(vbt)"], at, window)
        figures[f"clock_swing_settled_{name}_mvppd"] = 1e3 * settled_clock
        figures[f"clock_swing_{name}_pct"] = 100 * abs(probe_clock - settled_clock) / settled_clock
        figures[f"pad_swing_settled_{name}_mvppd"] = 1e3 * settled_pads
        figures[f"pad_swing_5ns_{name}_mvppd"] = 1e3 * probe_pads
        figures[f"pad_swing_{name}_pct"] = 100 * abs(probe_pads - settled_pads) / settled_pads
    names = [name for name, *_ in steps]
    figures["vbn_step_mv"] = max(figures[f"vbn_step_{name}_mv"] for name in names)
    figures["vbt_step_mv"] = max(figures[f"vbt_step_{name}_mv"] for name in names)
    figures["clock_swing_step_pct"] = max(figures[f"clock_swing_{name}_pct"] for name in names)
    figures["pad_swing_step_pct"] = max(figures[f"pad_swing_{name}_pct"] for name in names)
    return figures


def run(header, netlist, folder, vdd):
    folder = Path(folder)
    netcheck.check_files([netlist] + [ROOT / "cells" / name for name in LEVELS])
    cpu_before = child_cpu_s()
    for attempt, solver in enumerate(SOLVERS):
        try:
            run_ngspice(folder, "poststep", deck(header, netlist, vdd, STOP, solver), "post step")
            break
        except Stalled:
            if attempt == len(SOLVERS) - 1:
                raise
            (folder / "ngspice.log").rename(folder / f"ngspice_stalled_{attempt}.log")
    cpu_s = child_cpu_s() - cpu_before
    figures = measure(*read_data(folder / "poststep.dat"))
    figures["bits"] = int(STOP / UI)
    figures["solver_retries"] = attempt
    figures["cpu_s"] = cpu_s
    return figures


def leaf_netlist(path):
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def main(argv):
    parser = corner_parser(__doc__)
    options = parser.parse_args(argv)

    header, netlist, folder, vdd = bench_environment(options, leaf_netlist)

    try:
        figures = run(header, netlist, folder, vdd)
    except MeasurementError as error:
        raise SystemExit(f"poststep: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
