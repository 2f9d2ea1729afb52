"""Block simulations that feed the link model: duty against trim, tap current steps, output impedance and clock coupling."""

import os
import re
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lowstack.blocks.timing import CLOCK_RAMP, CLOCK_START, PERIOD, child_cpu_s, clock_pwl, progress
from lowstack.model.dutyloop import duty_search
from lowstack.model.link import POST_UNITS, LinkModel
from lowstack.model.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
LEAF_CELLS = ["bias", "replica_servo", "clock_buffer", "gate_trim", "clock_coupling", "mux_core", "cml_latch", "tail_dac", "driver", "pad"]
LEVELS = ["retimer.sp"]

IREF = 100e-6
CLOCK_DUTY = 0.45
TRIM_CENTRE = 16
TRIM_PROBES = (0, 31)
SHAPE_POST_CODE = 24
SHAPE_DECKS_MAX = 2

# EVEN and ODD stand in for the latch tree's CMOS outputs, as in muxdrv4: they change 250 ps
# after the input clock falls, so the first retiming latch sees about 550 ps of setup
DATA_DELAY = 250e-12
DATA_SOURCE_OHM = 300

# a pair presented to the retimer in clock period n reaches the main multiplexer's even slot
# at the clock's rising edge that starts period n + 2, and the post multiplexer one UI later
RETIMER_LATENCY = 2

# the driver's unused pair inputs, held as a multiplexer output would hold them
DATA_SWING = 0.55

# outputs held 0.2 V below VDD, the mean pad level with the far end terminated to VDD, so that the
# current into the held nodes is the driver's Norton current
HOLD_DROP = 0.2
FAR_OHM = 50.0

# transient schedule in clock periods
# A 10 ps step limit moved the even share at tt by 0.005 % and the main edges' 20-80 % time by 1 ps
# against 5 ps, for 40 % less CPU time.
# The duty is read after 32 periods (25.6 ns), four of the coupling's 6.4 ns time constants at
# ss_cold. After 18 periods the even share at TRIM 31 still lacked 0.5 % of duty there.
SETTLE_PERIODS = 32
BARE_CLOCK_PERIODS = 9
DUTY_PERIODS = 5
STEP_PERIODS = 4
MAX_STEP = 10e-12
SAMPLE = 1e-12

# The settling runs at the step that the truncation error allows, with no step limit, and the
# 10 ps limit comes back TIGHT_PERIODS before the duty window. ngspice takes the limit from .tran's
# step, or from a fiftieth of the run while nostepsizelimit is set, and reads that setting again
# when a stopped run resumes. At tt this took a third of the time points out of a duty deck and
# moved the even share by 0.003 % of duty and an edge by 0.005 ps.
TIGHT_PERIODS = 2
SHAPE_BEFORE = -500e-12

WIRES = {"ck_p": 75, "ck_n": 75, "vbck": 10, "vbck_p": 20, "vbck_n": 20, "gmain_p": 10, "gmain_n": 10,
         "gpost_p": 10, "gpost_n": 10, "main0_p": 8, "main0_n": 8, "main1_p": 8, "main1_n": 8, "post0_p": 8,
         "post0_n": 8, "post1_p": 8, "post1_n": 8, "dmain_p": 15, "dmain_n": 15, "dpost_p": 15, "dpost_n": 15,
         "tail_main": 20, "tail_post": 20, "txp_main": 15, "txn_main": 15, "txp_post": 15, "txn_post": 15}

NETS = {"CKIN_P": "ckin_p", "CKIN_N": "ckin_n", "VBN": "vbn", "VBT": "vbt", "VBCK": "vbck", "VBCK_P": "vbck_p",
        "VBCK_N": "vbck_n", "CK_P": "ck_p", "CK_N": "ck_n", "IREF": "iref", "VDD": "vdd", "VSS": "0",
        "SWING": "swing", **{f"TRIM{bit}": f"trim{bit}" for bit in range(5)},
        **{f"POST{bit}": f"post{bit}" for bit in range(5)}}


class BlockError(RuntimeError):
    pass


def subckt_ports(netlist):
    """Port lists of every .subckt reachable from `netlist`, following .include lines."""
    ports = {}
    seen = set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports[words[1].lower()] = [word.upper() for word in words[2:] if "=" not in word]
            elif keyword in (".include", ".inc"):
                target = words[1].strip("'\"")
                target = Path(target) if Path(target).is_absolute() else path.parent / target
                if target.suffix in (".sp", ".spice", ".cir", ".net") and target.is_file():
                    read(target)

    read(netlist)
    return ports


def instance(name, cell, ports, nets):
    """Instance line with each port tied to the net of its name in `nets`."""
    if cell not in ports:
        raise BlockError(f"subcircuit {cell} is not in the netlist")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BlockError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports[cell])} {cell}"


def code_sources(name, value, width):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{vdd * {(value >> bit) & 1}}}" for bit in range(width))


def data_pairs(steps):
    """(even, odd) bits presented to the retimer in each clock period, and the step references.

    The clock pattern (even one, odd zero) runs while the clock settles and the duty is read.
    With steps, the data then steps at an even slot each way, which moves the main tap at the
    even slot's start, and at an odd slot each way, which moves the post tap at the next even
    slot's start. The references are the clock periods whose rising edge starts each step.
    """
    pairs = [(1, 0)] * (SETTLE_PERIODS + DUTY_PERIODS)
    if not steps:
        return pairs, {}
    held = lambda bit: [(bit, bit)] * STEP_PERIODS
    pairs += held(1)
    main_fall = len(pairs)
    pairs += held(0)
    main_rise = len(pairs)
    pairs += held(1)
    post_fall = len(pairs)
    pairs += [(1, 0)] + held(0)[1:]
    post_rise = len(pairs)
    pairs += [(0, 1)] + held(1)[1:] + [(1, 1)] * (RETIMER_LATENCY + 1)
    references = {"main_fall": main_fall + RETIMER_LATENCY, "main_rise": main_rise + RETIMER_LATENCY,
                  "post_fall": post_fall + RETIMER_LATENCY + 1, "post_rise": post_rise + RETIMER_LATENCY + 1}
    return pairs, references


def stream_pwl(bits, duty):
    """CMOS level of one retimer input, one bit a clock period, changing DATA_DELAY after the clock falls."""
    half = CLOCK_RAMP / 2
    level = lambda bit: f"{{vdd * {bit}}}"
    points = [f"0 {level(bits[0])}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = CLOCK_START + index * PERIOD + duty * PERIOD + DATA_DELAY
            points += [f"{edge - half:.5e} {level(bits[index - 1])}", f"{edge + half:.5e} {level(bits[index])}"]
    return " ".join(points)


def clock_front(ports, trim, duty, stop, pairs, coupling=True):
    """Bias, clock source, buffer, gate trim, the retimer with its data sources and the coupling networks."""
    clock_p, clock_n = clock_pwl(stop, duty)
    even = [pair[0] for pair in pairs]
    odd = [pair[1] for pair in pairs]
    lines = [
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vmux vddmux 0 {vdd}",
        "vretimer vddretimer 0 {vdd}",
        f"iref vdd iref {IREF}",
        "",
        "* clock source",
        f"vckp ckp_source 0 pwl({clock_p})",
        f"vckn ckn_source 0 pwl({clock_n})",
        "rckp ckp_source ckin_p 50",
        "rckn ckn_source ckin_n 50",
        "",
        "* trim code",
        code_sources("trim", trim, 5),
        "",
        "* bias and clock",
        instance("xbias", "bias", ports, NETS),
        instance("xclock", "clock_buffer", ports, NETS),
    ]
    if "gate_trim" in ports:
        lines.append(instance("xtrim", "gate_trim", ports, NETS))
    elif coupling and "VBCK_P" in ports.get("clock_coupling", []):
        raise BlockError("clock_coupling takes VBCK_P and VBCK_N but the netlist has no gate_trim")

    lines += [
        "",
        "* retimer inputs as the latch tree's outputs",
        f"veven even_source 0 pwl({stream_pwl(even, duty)})",
        f"veven_b even_b_source 0 pwl({stream_pwl([1 - bit for bit in even], duty)})",
        f"vodd odd_source 0 pwl({stream_pwl(odd, duty)})",
        f"vodd_b odd_b_source 0 pwl({stream_pwl([1 - bit for bit in odd], duty)})",
        f"reven even_source even {DATA_SOURCE_OHM}",
        f"reven_b even_b_source even_b {DATA_SOURCE_OHM}",
        f"rodd odd_source odd {DATA_SOURCE_OHM}",
        f"rodd_b odd_b_source odd_b {DATA_SOURCE_OHM}",
        "",
        "* retimer, on a supply of its own so that i(vmux) is the multiplexers' alone",
        "xretimer even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n",
        "+ post0_p post0_n post1_p post1_n vddretimer 0 retimer",
        "cdiv_p ck_p 0 10f",
        "cdiv_n ck_n 0 10f",
    ]
    if coupling:
        main = dict(NETS, G_P="gmain_p", G_N="gmain_n")
        post = dict(NETS, G_P="gpost_p", G_N="gpost_n")
        lines += ["", "* coupling networks and the servo that sets their bias",
                  instance("xcouple_main", "clock_coupling", ports, main),
                  instance("xcouple_post", "clock_coupling", ports, post),
                  instance("xservo", "replica_servo", ports, main)]
    return lines


def transmitter_deck(header, netlist, ports, trim, duty, steps, post_code=SHAPE_POST_CODE):
    """Clock front, retimer, both multiplexers and the taps, each tap in a driver of its own.

    The main multiplexer drives the main pair of one driver and the post multiplexer the post
    pair of a second one, each pair's other input held, so that each tap's Norton current is
    read apart at its held outputs while the retimer drives both multiplexers as in the lane.
    A second tail DAC feeds the two held pairs.
    """
    pairs, _ = data_pairs(steps)
    stop = CLOCK_START + len(pairs) * PERIOD

    nets = dict(NETS)
    mux_main = dict(nets, IN0_P="main0_p", IN0_N="main0_n", IN1_P="main1_p", IN1_N="main1_n", G_P="gmain_p",
                    G_N="gmain_n", OUT_P="dmain_p", OUT_N="dmain_n", VDD="vddmux")
    mux_post = dict(nets, IN0_P="post0_p", IN0_N="post0_n", IN1_P="post1_p", IN1_N="post1_n", G_P="gpost_p",
                    G_N="gpost_n", OUT_P="dpost_p", OUT_N="dpost_n", VDD="vddmux")
    driver_main = dict(nets, MAIN_P="dmain_p", MAIN_N="dmain_n", POSTIN_P="held_p", POSTIN_N="held_n",
                       TAIL_MAIN="tail_main", TAIL_POST="tail_held_post", OUT_P="txp_main", OUT_N="txn_main")
    driver_post = dict(nets, MAIN_P="held_p", MAIN_N="held_n", POSTIN_P="dpost_p", POSTIN_N="dpost_n",
                       TAIL_MAIN="tail_held_main", TAIL_POST="tail_post", OUT_P="txp_post", OUT_N="txn_post")
    lines = [f"* transmitter blocks, trim {trim}, clock duty {duty}, post {post_code}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in LEVELS] + [""]
    lines += clock_front(ports, trim, duty, stop, pairs)
    lines += [
        "", "* multiplexers",
        instance("xmux_main", "mux_core", ports, mux_main),
        instance("xmux_post", "mux_core", ports, mux_post),
        "", "* tail DACs at full swing",
        code_sources("post", post_code, 5),
        "vswing swing 0 0",
        instance("xdac", "tail_dac", ports, dict(nets, TAIL_MAIN="tail_main", TAIL_POST="tail_post")),
        instance("xdac_held", "tail_dac", ports, dict(nets, TAIL_MAIN="tail_held_main", TAIL_POST="tail_held_post")),
        "", "* drivers and pads, one a tap",
        f"vheld_p held_p 0 {{vdd}}",
        f"vheld_n held_n 0 {{vdd - {DATA_SWING}}}",
        instance("xdriver_main", "driver", ports, driver_main),
        instance("xdriver_post", "driver", ports, driver_post),
        *[instance(f"xpad_{net}", "pad", ports, dict(nets, PAD=net))
          for net in ("txp_main", "txn_main", "txp_post", "txn_post")],
        "", "* wire estimates, as in the lane",
        *[f"cw_{net} {net} 0 {value}f" for net, value in WIRES.items()],
        "", "* outputs held at the mean pad level",
        f"vhold hold 0 {{vdd - {HOLD_DROP}}}",
        "vholdp_main hold txp_main 0",
        "vholdn_main hold txn_main 0",
        "vholdp_post hold txp_post 0",
        "vholdn_post hold txn_post 0",
        "",
        ".options method=gear",
        f".tran {MAX_STEP:g} {stop:.5e}",
        ".control",
        "set wr_singlescale",
        "option numdgt=12",
        "set nostepsizelimit",
        f"stop when time > {CLOCK_START + (SETTLE_PERIODS - TIGHT_PERIODS) * PERIOD:.5e}",
        "run",
        "unset nostepsizelimit",
        "delete all",
        "resume",
        "rusage tranpoints traniter",
        "wrdata blocks.dat i(vholdp_main) i(vholdn_main) i(vholdp_post) i(vholdn_post) v(ck_p) v(ck_n) "
        "v(gmain_p) v(gmain_n) i(vmux) v(dmain_p) v(dmain_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def on_grid(time, values):
    """A transmitter deck's time points taken onto the SAMPLE grid, linearly as ngspice's linearize does.

    A step longer than MAX_STEP after the limit should have come back fails, so that an ngspice
    that no longer reads nostepsizelimit on resume cannot leave the measured periods unlimited.
    """
    tight = time >= CLOCK_START + (SETTLE_PERIODS - TIGHT_PERIODS) * PERIOD + MAX_STEP
    if np.any(np.diff(time)[tight[1:]] > MAX_STEP * 1.001):
        raise BlockError(f"a step of {np.diff(time)[tight[1:]].max() * 1e12:.1f} ps after the step limit came back")
    grid = np.arange(0, time[-1] + SAMPLE / 2, SAMPLE)
    grid = grid[grid <= time[-1]]
    return grid, np.column_stack([np.interp(grid, time, column) for column in values.T])


def clock_deck(header, netlist, ports, duty):
    """Clock buffer with its retimer and divider load but no coupling networks."""
    pairs = [(1, 0)] * (BARE_CLOCK_PERIODS + DUTY_PERIODS)
    stop = CLOCK_START + len(pairs) * PERIOD
    lines = [f"* clock buffer without coupling, clock duty {duty}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in LEVELS] + [""]
    lines += clock_front(ports, TRIM_CENTRE, duty, stop, pairs, coupling=False)
    lines += ["", *[f"cw_{net} {net} 0 {WIRES[net]}f" for net in ("ck_p", "ck_n")], "",
              ".options method=gear",
              f".tran {SAMPLE:g} {stop:.5e} 0 {MAX_STEP:g}",
              ".control", "set wr_singlescale", "option numdgt=12", "run", "rusage tranpoints traniter", "linearize",
              "wrdata blocks.dat v(ck_p) v(ck_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_stage(ports, post_code, swing):
    """Bias, tail DAC, driver and pads with static data, main one."""
    nets = dict(NETS)
    driver = dict(nets, MAIN_P="dmain_p", MAIN_N="dmain_n", POSTIN_P="dpost_p", POSTIN_N="dpost_n",
                  TAIL_MAIN="tail_main", TAIL_POST="tail_post", OUT_P="txp", OUT_N="txn")
    return [
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF}",
        instance("xbias", "bias", ports, NETS),
        code_sources("post", post_code, 5),
        f"vswing swing 0 {{vdd * {swing}}}",
        "vmp dmain_p 0 {vdd}", f"vmn dmain_n 0 {{vdd - {DATA_SWING}}}",
        "vpp dpost_p 0 {vdd}", f"vpn dpost_n 0 {{vdd - {DATA_SWING}}}",
        instance("xdac", "tail_dac", ports, dict(nets, TAIL_MAIN="tail_main", TAIL_POST="tail_post")),
        instance("xdriver", "driver", ports, driver),
        instance("xpad_p", "pad", ports, dict(nets, PAD="txp")),
        instance("xpad_n", "pad", ports, dict(nets, PAD="txn")),
        *[f"cw_{net} {net} 0 {WIRES[net]}f" for net in ("tail_main", "tail_post")],
        *[f"cw_{net} {net} 0 {WIRES['txp_main']}f" for net in ("txp", "txn")],
    ]


def impedance_deck(header, netlist, ports):
    """Driver, tail DAC and pads at a static data state, far end 50 ohm to VDD, .ac into the pads."""
    lines = [
        "* driver output impedance", f".include {header}", f".include {netlist}", "",
        *output_stage(ports, SHAPE_POST_CODE, 0),
        f"rfarp txp vdd {FAR_OHM}", f"rfarn txn vdd {FAR_OHM}",
        "iac txn txp dc 0 ac 1",
        ".control",
        "ac dec 20 10meg 20g",
        "set wr_singlescale",
        "option numdgt=12",
        "wrdata blocks.dat real(v(txp)-v(txn)) imag(v(txp)-v(txn))",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def swing_deck(header, netlist, ports):
    """Output stage at post code 0, outputs held, SWING swept from low to high: the tap current at each."""
    lines = [
        "* tail current at full and half swing", f".include {header}", f".include {netlist}", "",
        *output_stage(ports, 0, 0),
        f"vhold hold 0 {{vdd - {HOLD_DROP}}}",
        "vholdp hold txp 0",
        "vholdn hold txn 0",
        ".control",
        "op",
        "let level = v(vdd)",
        "dc vswing 0 $&level $&level",
        "set wr_singlescale",
        "option numdgt=12",
        "wrdata blocks.dat i(vholdp) i(vholdn)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


COUNTS = re.compile(r"^Transient (timepoints|iterations)\s*=\s*(\d+)", re.MULTILINE)


def run_deck(folder, text):
    """Run one deck; returns its wrdata and its cost: the ngspice process's own CPU seconds, and the
    transient's time points and iterations where the deck prints them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / "blocks.dat").unlink(missing_ok=True)

    # reaped with wait4, so that each deck's CPU time is its own when decks run side by side
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    log = process.stdout.read().decode(errors="replace")
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
              or "Timestep too small" in line]
    if process.returncode != 0 or failed or not (folder / "blocks.dat").is_file():
        raise BlockError(f"{folder.name} simulation failed:\n" + "\n".join(failed[:20] or log.splitlines()[-20:]))
    cost = {"cpu_s": usage.ru_utime + usage.ru_stime}
    cost.update({name: int(value) for name, value in COUNTS.findall(log)})
    return read_wrdata(folder / "blocks.dat", single_scale=True), cost


def levels(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise BlockError("measurement window holds too few samples")
    return time[keep], value[keep]


def crossings(time, value, level, rising):
    """Interpolated times where `value` crosses `level` upwards (rising) or downwards."""
    above = value >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def even_duty(time, current, start, stop, balanced):
    """Share of a clock period for which the clock pattern (in0 one, in1 zero) holds the output high.

    The output crosses `balanced`, the current at which the main tap is split evenly, so the share
    is that of the pads' zero crossings even when a trim offset leaves the two halves' swings unequal.
    """
    t, i = levels(time, current, start, stop)
    if not np.percentile(i, 5) < balanced < np.percentile(i, 95):
        raise BlockError(f"balanced level {balanced:.4g} A lies outside the output's swing")
    rises = crossings(t, i, balanced, True)
    falls = crossings(t, i, balanced, False)
    if len(rises) < 3 or len(falls) < 2:
        raise BlockError("too few output crossings to measure the duty")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    periods = np.diff(rises)
    if np.ptp(periods) > 20e-12:
        raise BlockError(f"output period moves by {np.ptp(periods) * 1e12:.1f} ps: the clock has not settled")
    return float(np.mean(highs[:len(periods)]) / np.mean(periods))


def edge_time(time, value, start, stop, low=0.2, high=0.8):
    """Mean 20-80 % rise and fall time of a settled square wave."""
    t, v = levels(time, value, start, stop)
    bottom, top = np.percentile(v, 2), np.percentile(v, 98)
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)
    times = []
    for rising in (True, False):
        first = crossings(t, v, lower if rising else upper, rising)
        second = crossings(t, v, upper if rising else lower, rising)
        for begin in first:
            later = second[second > begin]
            if len(later) and later[0] - begin < PERIOD / 2:
                times.append(later[0] - begin)
    if len(times) < 4:
        raise BlockError("too few full edges to measure their time")
    return float(np.mean(times)), float(top - bottom)


def step_shape(time, current, reference, before, after):
    """Normalised step (0 before, 1 after) around `reference` and its amplitude (A, half the change).

    The first 50 ps set the level before; they sit between two clock edges and ahead of the
    in0 change, whose feedthrough through the deselected half belongs to the step.
    """
    start, stop = reference + before, reference + after
    grid = np.arange(start, stop + SAMPLE / 2, SAMPLE)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise BlockError("step window reaches outside the run")
    values = np.interp(grid, time, current)
    lead = values[:int(round(50e-12 / SAMPLE))]
    first, last = lead.mean(), values[-200:].mean()
    if abs(last - first) < 1e-4:
        raise BlockError(f"no current step at {reference * 1e9:.2f} ns")
    if np.ptp(lead) > 0.02 * abs(last - first):
        raise BlockError(f"current not settled before the step at {reference * 1e9:.2f} ns")
    return (values - first) / (last - first), (last - first) / 2


def plateau_middle(time, current, start, stop):
    """Middle of the two settled levels of a square wave: the median above its mid-range and the median below."""
    t, i = levels(time, current, start, stop)
    middle = (i.max() + i.min()) / 2
    upper, lower = i[i > middle], i[i <= middle]
    if len(upper) < 5 or len(lower) < 5 or i.max() - i.min() < 1e-4:
        raise BlockError("no square wave to take the plateaus of")
    return float((np.median(upper) + np.median(lower)) / 2)


def duty_figures(time, values):
    """Even share, edges, swings and supply current over the clock pattern's window."""
    hold_p, hold_n, _, _, ck_p, ck_n, gate_p, gate_n, mux, mux_p, mux_n = values.T
    current = hold_n - hold_p
    settled = CLOCK_START + SETTLE_PERIODS * PERIOD
    window = (settled, settled + DUTY_PERIODS * PERIOD)

    # the level at which the main tap is split evenly: the mean of its one and zero plateaus, so that
    # the share is that of the pads' zero crossings even when a trim offset leaves the swings unequal
    balanced = plateau_middle(time, current, *window)
    gate_edge, gate_swing = edge_time(time, gate_p, *window)
    clock_edge, clock_swing = edge_time(time, ck_p, *window)
    mux_edge, _ = edge_time(time, mux_p - mux_n, *window)
    t, supply = levels(time, mux, *window)
    return {
        "balanced_current": balanced,
        "even_duty": even_duty(time, current, *window, balanced),
        "gate_edge": gate_edge,
        "gate_swing": gate_swing,
        "clock_edge_coupled": clock_edge,
        "clock_swing": clock_swing,
        "mux_edge": mux_edge,
        "mux_current": -float(np.trapezoid(supply, t) / (t[-1] - t[0])),
    }


def shape_figures(time, values):
    """Each tap's normalised steps and its amplitude from the step deck."""
    main_current = values[:, 1] - values[:, 0]
    post_current = values[:, 3] - values[:, 2]
    _, references = data_pairs(True)
    after = STEP_PERIODS * PERIOD - 400e-12
    shapes, amplitudes = {}, {}
    for name, period in references.items():
        current = main_current if name.startswith("main") else post_current
        shapes[name], amplitudes[name] = step_shape(time, current, CLOCK_START + period * PERIOD, SHAPE_BEFORE, after)

    # a data one on a tap moves the current by twice its amplitude
    return {
        "shapes": shapes,
        "main_amplitude": (amplitudes["main_rise"] - amplitudes["main_fall"]) / 2,
        "post_amplitude": (amplitudes["post_rise"] - amplitudes["post_fall"]) / 2,
    }


def output_admittance(frequency, real, imaginary, top=5e9):
    """Conductance and capacitance of one driver side with its pad, from the differential impedance."""
    impedance = real + 1j * imaginary
    side = 2 / impedance - 1 / FAR_OHM
    keep = frequency <= top
    if np.count_nonzero(keep) < 5:
        raise BlockError("too few impedance points below 5 GHz")
    conductance = float(np.mean(side[keep].real[:5]))
    omega = 2 * np.pi * frequency[keep]
    capacitance = float(np.sum(side[keep].imag * omega) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance <= 0:
        raise BlockError(f"output admittance {conductance:.4g} S, {capacitance:.4g} F is not passive")
    return conductance, capacitance


def swing_ratio(levels_swept, hold_p, hold_n):
    """Tap current at SWING high over that at SWING low, from the two points of the sweep."""
    levels_swept, hold_p, hold_n = (np.asarray(value, dtype=float) for value in (levels_swept, hold_p, hold_n))
    if levels_swept.shape != (2,) or hold_p.shape != (2,) or hold_n.shape != (2,):
        raise BlockError("the swing sweep must hold exactly two points")
    if not levels_swept[1] > levels_swept[0]:
        raise BlockError("the swing sweep must run from SWING low to SWING high")
    current = hold_n - hold_p
    if not np.all(np.isfinite(current)) or current[0] <= 0:
        raise BlockError(f"tap current {current[0]:.4g} A at full swing is not a positive figure")
    ratio = float(current[1] / current[0])
    if not 0 < ratio <= 1:
        raise BlockError(f"half-swing current ratio {ratio:.4g} lies outside (0, 1]")
    return ratio


def trim_search(decide):
    """The RTL's trim from a DCD_OUT function decide(code, pattern), by the training's own rule."""
    return duty_search(decide)[2]


def provisional_trim(points, clock_duty):
    """Trim from the duty points alone, with the edges' crossing skew taken as zero."""
    rows = sorted((code, even) for code, duty, even in points if duty == clock_duty)
    codes, shares = zip(*rows)
    share = lambda code: float(np.interp(code, codes, shares))
    return trim_search(lambda code, pattern: int(share(code) > 0.5) if pattern == 0x55 else int(share(code) < 0.5))


def run_decks(folder, decks, workers, costs=None):
    """Run decks in parallel, with a line on stderr as each finishes; each deck's cost goes into costs."""
    begun = clock.monotonic()

    def one(name, text):
        result, cost = run_deck(folder / name, text)
        progress(f"block simulation {name} finished after {clock.monotonic() - begun:.0f} s, {cost['cpu_s']:.1f} CPU s")
        return result, cost

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(one, name, text) for name, text in decks.items()}
        done = {name: job.result() for name, job in jobs.items()}
    if costs is not None:
        costs.update({name: cost for name, (_, cost) in done.items()})
    return {name: result for name, (result, _) in done.items()}


def simulate(header, netlist, folder, workers=2):
    """Run the block decks at one corner and return the link model's parameters.

    The duty at the ends of the trim range comes first, and the trim that the training's rule
    finds on it next. The taps' steps are then taken at that trim, whose deck also gives the duty
    there, and the rule is applied again to the whole model, whose crossing skew and new duty
    point can move it. The step deck is run once more when it has moved.
    """
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    ports = subckt_ports(netlist)
    corner = header.read_text().splitlines()[0].lstrip("* ").strip() or "unknown"
    before = child_cpu_s()
    costs = {}

    # duty at the trim range's ends and at the other clock duty, bare clock, output impedance, swing
    probes = {f"duty_trim{code}": (code, CLOCK_DUTY) for code in TRIM_PROBES}
    probes[f"duty_trim{TRIM_CENTRE}_clock{round(100 * (1 - CLOCK_DUTY))}"] = (TRIM_CENTRE, 1 - CLOCK_DUTY)
    decks = {name: transmitter_deck(header, netlist, ports, code, duty, False) for name, (code, duty) in probes.items()}
    decks["clock"] = clock_deck(header, netlist, ports, CLOCK_DUTY)
    decks["impedance"] = impedance_deck(header, netlist, ports)
    decks["swing"] = swing_deck(header, netlist, ports)
    progress(f"block simulations: {len(decks)} decks at {corner}, {workers} at a time")
    results = run_decks(folder, decks, workers, costs)
    results.update({name: on_grid(*results[name]) for name in probes})
    lengths = {name: float(results[name][0][-1]) for name in (*probes, "clock")}

    points = [[code, clock_duty, duty_figures(*results[name])["even_duty"]] for name, (code, clock_duty) in probes.items()]
    time, values = results["clock"]
    bare_edge, bare_swing = edge_time(time, values[:, 0], CLOCK_START + BARE_CLOCK_PERIODS * PERIOD, time[-1])
    frequency, values = results["impedance"]
    conductance, capacitance = output_admittance(frequency, values[:, 0], values[:, 1])
    levels_swept, values = results["swing"]
    ratio = swing_ratio(levels_swept, values[:, 0], values[:, 1])

    # steps at the trim that the training's rule finds
    trims = [provisional_trim(points, CLOCK_DUTY)]
    while True:
        trim = trims[-1]
        progress(f"block simulation: tap steps at trim {trim}")
        name = f"steps_trim{trim}"
        deck = transmitter_deck(header, netlist, ports, trim, CLOCK_DUTY, True)
        time, values = on_grid(*run_decks(folder, {name: deck}, 1, costs)[name])
        lengths[name] = float(time[-1])
        steps = shape_figures(time, values)
        at_trim = duty_figures(time, values)
        if not any(code == trim and duty == CLOCK_DUTY for code, duty, _ in points):
            points.append([trim, CLOCK_DUTY, at_trim["even_duty"]])
        parameters = {
            "corner": corner,
            "source": "block simulations by lowstack/blocks/modelblocks.py",
            "shape_start": SHAPE_BEFORE,
            "shape_step": SAMPLE,
            "shapes": {name: [round(float(value), 6) for value in shape] for name, shape in steps["shapes"].items()},
            "main_unit_a": steps["main_amplitude"] / (POST_UNITS - SHAPE_POST_CODE),
            "post_unit_a": steps["post_amplitude"] / SHAPE_POST_CODE,
            "swing_ratio": ratio,
            "output_conductance_s": conductance,
            "output_capacitance_f": capacitance,
            "duty_points": [list(point) for point in points],
        }
        model = LinkModel(**parameters, figures={})
        found = trim_search(lambda code, pattern: model.detector(code, CLOCK_DUTY, pattern))
        progress(f"block simulation: the training's rule finds trim {found} on the model with steps at trim {trim}")
        if found == trim or len(trims) == SHAPE_DECKS_MAX:
            break
        trims.append(found)

    parameters["figures"] = {
        "coupling_loss_db": -20 * float(np.log10(at_trim["gate_swing"] / at_trim["clock_swing"])),
        "coupling_edge_ps": (at_trim["gate_edge"] - bare_edge) * 1e12,
        "clock_swing_v": at_trim["clock_swing"],
        "clock_swing_bare_v": bare_swing,
        "gate_swing_v": at_trim["gate_swing"],
        "gate_edge_ps": at_trim["gate_edge"] * 1e12,
        "clock_edge_coupled_ps": at_trim["clock_edge_coupled"] * 1e12,
        "clock_edge_bare_ps": bare_edge * 1e12,
        "mux_edge_ps": at_trim["mux_edge"] * 1e12,
        "mux_current_ma": at_trim["mux_current"] * 1e3,
        "shape_trim_code": trims[-1],
        "shape_trim_found_code": found,
        "shape_decks": len(trims),
        "shape_post_code": SHAPE_POST_CODE,
        "swing_ratio": ratio,
        "block_cpu_s": child_cpu_s() - before,
    }

    # each deck's cost, named by its role so that corners line up
    steps_decks = [name for name in costs if name.startswith("steps")]
    roles = {name: f"steps_{steps_decks.index(name) + 1}" if name in steps_decks else name for name in costs}
    for name, cost in costs.items():
        parameters["figures"][f"deck_{roles[name]}_cpu_s"] = cost["cpu_s"]
        for count in ("timepoints", "iterations"):
            if count in cost:
                parameters["figures"][f"deck_{roles[name]}_{count}"] = cost[count]
        if name in lengths:
            parameters["figures"][f"deck_{roles[name]}_ns"] = lengths[name] * 1e9
    return parameters


def from_corner(header, netlist, folder, workers=2):
    """The link model of one corner, from its block simulations."""
    return LinkModel(**simulate(header, netlist, folder, workers))
