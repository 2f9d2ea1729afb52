"""Block simulations that feed the link model: driver current steps, output impedance, duty and clock coupling."""

import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lowstack.benchcommon import CLOCK_START, PERIOD, clock_pwl
from lowstack.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["bias", "replica_servo", "clock_buffer", "gate_trim", "clock_coupling", "mux_core", "cml_latch", "tail_dac", "driver", "pad"]
LEVELS = ["retimer.sp"]

IREF = 100e-6
CLOCK_DUTY = 0.45
TRIM_CENTRE = 16
TRIM_PROBES = (0, 31)
POST_CODE = 15
POST_UNITS = 52

# mux data sources, as the retimer's last latch: 0.55 V below VDD through 150 ohm
DATA_SWING = 0.55
DATA_OHM = 150
DATA_EDGE = 50e-12

# outputs held 0.2 V below VDD, the mean pad level with the far end terminated to VDD, so that the
# current into the held nodes is the driver's Norton current
HOLD_DROP = 0.2
FAR_OHM = 50.0

# transient schedule in clock periods
# The duty is read after 32 periods (25.6 ns), four of the coupling's 6.4 ns time constants at
# ss_cold. After 18 periods the even share at TRIM 31 still lacked 0.5 % of duty there.
SETTLE_PERIODS = 32
BARE_CLOCK_PERIODS = 9
DUTY_PERIODS = 5
STEP_PERIODS = 4
MAX_STEP = "5p"
SAMPLE = 1e-12
SHAPE_BEFORE = -500e-12

WIRES = {"ck_p": 75, "ck_n": 75, "gmain_p": 10, "gmain_n": 10, "gpost_p": 10, "gpost_n": 10,
         "dmain_p": 15, "dmain_n": 15, "dpost_p": 15, "dpost_n": 15, "tail_main": 20, "tail_post": 20,
         "txp": 15, "txn": 15}

NETS = {"CKIN_P": "ckin_p", "CKIN_N": "ckin_n", "VBN": "vbn", "VBCK": "vbck", "VBCK_P": "vbck_p",
        "VBCK_N": "vbck_n", "CK_P": "ck_p", "CK_N": "ck_n", "IREF": "iref", "VDD": "vdd", "VSS": "0",
        **{f"TRIM{bit}": f"trim{bit}" for bit in range(5)}, **{f"POST{bit}": f"post{bit}" for bit in range(4)}}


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


def data_pwl(changes, start_level):
    """Single-ended P-side level from (time, bit) changes, 1 at VDD and 0 at VDD - DATA_SWING."""
    level = lambda bit: f"{{vdd - {DATA_SWING * (1 - bit)}}}"
    points = [f"0 {level(start_level)}"]
    previous = start_level
    for time, bit in changes:
        points += [f"{time - DATA_EDGE / 2:.5e} {level(previous)}", f"{time + DATA_EDGE / 2:.5e} {level(bit)}"]
        previous = bit
    return " ".join(points)


def clock_front(ports, trim, duty, stop, coupling=True):
    """Bias, clock source, buffer, optional gate trim, retimer clock load and coupling networks."""
    clock_p, clock_n = clock_pwl(stop, duty)
    lines = [
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vmux vddmux 0 {vdd}",
        "vload vddload 0 {vdd}",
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

    # retimer with static data, as the clock's load
    lines += [
        "",
        "* retimer as clock load",
        "vevp evp 0 {vdd}",
        "vevn evn 0 0",
        "vodp odp 0 0",
        "vodn odn 0 {vdd}",
        "xretimer evp evn odp odn ck_p ck_n vbn rm0p rm0n rm1p rm1n rp0p rp0n rp1p rp1n vddload 0 retimer",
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


def transmitter_deck(header, netlist, ports, trim, duty, steps):
    """Clock front, both multiplexers, tail DAC, driver and pads with the outputs held.

    The multiplexer inputs carry the clock pattern (in0 one, in1 zero) while the clock settles.
    With steps, the main tap then falls and rises, and after it the post tap, each change made
    while its half is deselected, so that every output edge is set by the clock.
    """
    periods = SETTLE_PERIODS + DUTY_PERIODS + (5 * STEP_PERIODS if steps else 0)
    stop = CLOCK_START + periods * PERIOD
    high = duty * PERIOD
    base = SETTLE_PERIODS + DUTY_PERIODS

    # in0 changes in the middle of the low phase before the step and in1 in the middle of the
    # high phase that starts it, 60 ps late for the buffer's delay
    in0_time = lambda period: CLOCK_START + period * PERIOD + high + (PERIOD - high) / 2
    in1_time = lambda period: CLOCK_START + period * PERIOD + high / 2 + 60e-12
    main0, main1, post0, post1 = [], [], [], []
    if steps:
        main1.append((in1_time(base - 1), 1))
        fall, rise = base + STEP_PERIODS, base + 2 * STEP_PERIODS
        main0 += [(in0_time(fall - 1), 0), (in0_time(rise - 1), 1)]
        main1 += [(in1_time(fall), 0), (in1_time(rise), 1)]
        fall, rise = base + 3 * STEP_PERIODS, base + 4 * STEP_PERIODS
        post0 += [(in0_time(fall - 1), 0), (in0_time(rise - 1), 1)]
        post1 += [(in1_time(fall), 0), (in1_time(rise), 1)]

    def pair(name, node, changes, start):
        p = data_pwl(changes, start)
        n = data_pwl([(time, 1 - bit) for time, bit in changes], 1 - start)
        return [f"v{name}p {name}p_source 0 pwl({p})", f"v{name}n {name}n_source 0 pwl({n})",
                f"r{name}p {name}p_source {node}_p {DATA_OHM}", f"r{name}n {name}n_source {node}_n {DATA_OHM}"]

    nets = dict(NETS)
    lines = [f"* transmitter blocks, trim {trim}, clock duty {duty}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in LEVELS] + [""]
    lines += clock_front(ports, trim, duty, stop)
    lines += ["", "* multiplexer data"]
    lines += pair("m0", "main0", main0, 1) + pair("m1", "main1", main1, 0)
    lines += pair("p0", "post0", post0, 1) + pair("p1", "post1", post1, 1)
    mux_main = dict(nets, IN0_P="main0_p", IN0_N="main0_n", IN1_P="main1_p", IN1_N="main1_n", G_P="gmain_p",
                    G_N="gmain_n", OUT_P="dmain_p", OUT_N="dmain_n", VDD="vddmux")
    mux_post = dict(nets, IN0_P="post0_p", IN0_N="post0_n", IN1_P="post1_p", IN1_N="post1_n", G_P="gpost_p",
                    G_N="gpost_n", OUT_P="dpost_p", OUT_N="dpost_n", VDD="vddmux")
    driver = dict(nets, MAIN_P="dmain_p", MAIN_N="dmain_n", POSTIN_P="dpost_p", POSTIN_N="dpost_n",
                  TAIL_MAIN="tail_main", TAIL_POST="tail_post", OUT_P="txp", OUT_N="txn")
    lines += [
        "", "* multiplexers",
        instance("xmux_main", "mux_core", ports, mux_main),
        instance("xmux_post", "mux_core", ports, mux_post),
        "", "* driver and pads",
        code_sources("post", POST_CODE, 4),
        instance("xdac", "tail_dac", ports, dict(nets, TAIL_MAIN="tail_main", TAIL_POST="tail_post")),
        instance("xdriver", "driver", ports, driver),
        instance("xpad_p", "pad", ports, dict(nets, PAD="txp")),
        instance("xpad_n", "pad", ports, dict(nets, PAD="txn")),
        "", "* wire estimates, as in the lane",
        *[f"cw_{net} {net} 0 {value}f" for net, value in WIRES.items()],
        "", "* outputs held at the mean pad level",
        f"vhold hold 0 {{vdd - {HOLD_DROP}}}",
        "vholdp hold txp 0",
        "vholdn hold txn 0",
        "",
        ".options method=gear",
        f".tran {SAMPLE:g} {stop:.5e} 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "option numdgt=12",
        "run",
        "linearize",
        "wrdata blocks.dat i(vholdp) i(vholdn) v(ck_p) v(ck_n) v(gmain_p) v(gmain_n) i(vmux) v(dmain_p) v(dmain_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_deck(header, netlist, ports, duty):
    """Clock buffer with its retimer and divider load but no coupling networks."""
    stop = CLOCK_START + (BARE_CLOCK_PERIODS + DUTY_PERIODS) * PERIOD
    lines = [f"* clock buffer without coupling, clock duty {duty}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in LEVELS] + [""]
    lines += clock_front(ports, TRIM_CENTRE, duty, stop, coupling=False)
    lines += ["", *[f"cw_{net} {net} 0 {WIRES[net]}f" for net in ("ck_p", "ck_n")], "",
              ".options method=gear",
              f".tran {SAMPLE:g} {stop:.5e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "option numdgt=12", "run", "linearize",
              "wrdata blocks.dat v(ck_p) v(ck_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def impedance_deck(header, netlist, ports):
    """Driver, tail DAC and pads at a static data state, far end 50 ohm to VDD, .ac into the pads."""
    nets = dict(NETS)
    driver = dict(nets, MAIN_P="dmain_p", MAIN_N="dmain_n", POSTIN_P="dpost_p", POSTIN_N="dpost_n",
                  TAIL_MAIN="tail_main", TAIL_POST="tail_post", OUT_P="txp", OUT_N="txn")
    lines = [
        "* driver output impedance", f".include {header}", f".include {netlist}", "",
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF}",
        instance("xbias", "bias", ports, NETS),
        code_sources("post", POST_CODE, 4),
        f"vmp dmain_p 0 {{vdd}}", f"vmn dmain_n 0 {{vdd - {DATA_SWING}}}",
        f"vpp dpost_p 0 {{vdd}}", f"vpn dpost_n 0 {{vdd - {DATA_SWING}}}",
        instance("xdac", "tail_dac", ports, dict(nets, TAIL_MAIN="tail_main", TAIL_POST="tail_post")),
        instance("xdriver", "driver", ports, driver),
        instance("xpad_p", "pad", ports, dict(nets, PAD="txp")),
        instance("xpad_n", "pad", ports, dict(nets, PAD="txn")),
        *[f"cw_{net} {net} 0 {WIRES[net]}f" for net in ("txp", "txn", "tail_main", "tail_post")],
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


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / "blocks.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
              or "Timestep too small" in line]
    if result.returncode != 0 or failed or not (folder / "blocks.dat").is_file():
        raise BlockError(f"{folder.name} simulation failed:\n" + "\n".join(failed[:20] or log.splitlines()[-20:]))
    return read_wrdata(folder / "blocks.dat", single_scale=True)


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


def transmitter_figures(time, values):
    hold_p, hold_n, ck_p, ck_n, gate_p, gate_n, mux, mux_p, mux_n = values.T
    current = hold_n - hold_p
    settled = CLOCK_START + SETTLE_PERIODS * PERIOD
    window = (settled, settled + DUTY_PERIODS * PERIOD)
    base = SETTLE_PERIODS + DUTY_PERIODS
    reference = lambda period: CLOCK_START + period * PERIOD
    after = STEP_PERIODS * PERIOD - 400e-12
    before = SHAPE_BEFORE

    main_fall, main_step_fall = step_shape(time, current, reference(base + STEP_PERIODS), before, after)
    main_rise, main_step_rise = step_shape(time, current, reference(base + 2 * STEP_PERIODS), before, after)
    post_fall, post_step_fall = step_shape(time, current, reference(base + 3 * STEP_PERIODS), before, after)
    post_rise, post_step_rise = step_shape(time, current, reference(base + 4 * STEP_PERIODS), before, after)
    shapes = {"main_rise": main_rise, "main_fall": main_fall, "post_rise": post_rise, "post_fall": post_fall}

    # a data one on a tap moves the current by twice its amplitude
    main = (main_step_rise - main_step_fall) / 2
    post = (post_step_rise - post_step_fall) / 2

    # main held at one, then at zero, over the two periods before each of its steps
    def held(period):
        t, i = levels(time, current, reference(period - 2), reference(period))
        return np.trapezoid(i, t) / (t[-1] - t[0])

    balanced = (held(base + STEP_PERIODS) + held(base + 2 * STEP_PERIODS)) / 2

    gate_edge, gate_swing = edge_time(time, gate_p, *window)
    clock_edge, clock_swing = edge_time(time, ck_p, *window)
    mux_edge, _ = edge_time(time, mux_p - mux_n, *window)
    t, supply = levels(time, mux, *window)
    return {
        "shapes": shapes,
        "main_amplitude": main,
        "post_amplitude": post,
        "balanced_current": balanced,
        "even_duty": even_duty(time, current, *window, balanced),
        "gate_edge": gate_edge,
        "gate_swing": gate_swing,
        "clock_edge_coupled": clock_edge,
        "clock_swing": clock_swing,
        "mux_edge": mux_edge,
        "mux_current": -float(np.trapezoid(supply, t) / (t[-1] - t[0])),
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


def simulate(header, netlist, folder, workers=2):
    """Run the block decks at one corner and return the link model's parameters."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    ports = subckt_ports(netlist)
    decks = {
        "transmitter": transmitter_deck(header, netlist, ports, TRIM_CENTRE, CLOCK_DUTY, True),
        **{f"trim_{code}": transmitter_deck(header, netlist, ports, code, CLOCK_DUTY, False) for code in TRIM_PROBES},
        "clock_probe": transmitter_deck(header, netlist, ports, TRIM_CENTRE, 1 - CLOCK_DUTY, False),
        "clock": clock_deck(header, netlist, ports, CLOCK_DUTY),
        "impedance": impedance_deck(header, netlist, ports),
    }
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run_deck, folder / name, text) for name, text in decks.items()}
        results = {name: job.result() for name, job in jobs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    main = transmitter_figures(*results["transmitter"])
    settled = CLOCK_START + SETTLE_PERIODS * PERIOD
    window = (settled, settled + DUTY_PERIODS * PERIOD)
    probes = {}
    for name in [f"trim_{code}" for code in TRIM_PROBES] + ["clock_probe"]:
        time, values = results[name]
        probes[name] = even_duty(time, values[:, 1] - values[:, 0], *window, main["balanced_current"])
    time, values = results["clock"]
    clock_window = (CLOCK_START + BARE_CLOCK_PERIODS * PERIOD, time[-1])
    bare_edge, bare_swing = edge_time(time, values[:, 0], *clock_window)
    frequency, values = results["impedance"]
    conductance, capacitance = output_admittance(frequency, values[:, 0], values[:, 1])

    return {
        "corner": Path(header).read_text().splitlines()[0].lstrip("* ").strip() or "unknown",
        "source": "block simulations by lowstack/modelblocks.py",
        "shape_start": SHAPE_BEFORE,
        "shape_step": SAMPLE,
        "shapes": {name: [round(float(value), 6) for value in shape] for name, shape in main["shapes"].items()},
        "main_unit_a": main["main_amplitude"] / (POST_UNITS - POST_CODE),
        "post_unit_a": main["post_amplitude"] / POST_CODE,
        "output_conductance_s": conductance,
        "output_capacitance_f": capacitance,
        "duty_points": [[TRIM_CENTRE, CLOCK_DUTY, main["even_duty"]],
                        *[[code, CLOCK_DUTY, probes[f"trim_{code}"]] for code in TRIM_PROBES],
                        [TRIM_CENTRE, 1 - CLOCK_DUTY, probes["clock_probe"]]],
        "figures": {
            "coupling_loss_db": -20 * float(np.log10(main["gate_swing"] / main["clock_swing"])),
            "coupling_edge_ps": (main["gate_edge"] - bare_edge) * 1e12,
            "clock_swing_v": main["clock_swing"],
            "clock_swing_bare_v": bare_swing,
            "gate_swing_v": main["gate_swing"],
            "gate_edge_ps": main["gate_edge"] * 1e12,
            "clock_edge_coupled_ps": main["clock_edge_coupled"] * 1e12,
            "clock_edge_bare_ps": bare_edge * 1e12,
            "mux_edge_ps": main["mux_edge"] * 1e12,
            "mux_current_ma": main["mux_current"] * 1e3,
            "block_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        },
    }
