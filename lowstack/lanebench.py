"""Transistor lane bench: PRBS7 from D[7:0] through pads and channel, run by signoff as lane14, lane4 and lane20."""

import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from lowstack.benchcommon import LANE_RUN_UI, RESET_RELEASE, signoff_environment, train_mode
from lowstack.blocks import modelblocks, netcheck
from lowstack.blocks.timing import CLOCK_DUTY, CLOCK_START, UI, child_cpu_s, clock_pwl, progress
from lowstack.model.channel import make_channel, pulse_span, write_channel
from lowstack.model.checker import check_bits
from lowstack.model.eye import eye_opening, fold, jitter_width
from lowstack.model.link import RJ_RMS, ModelError, channel_object, fitted_channel
from lowstack.model.prbs import prbs7
from lowstack.model.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent


IREF = 100e-6
FAR_END_CAP = 200e-15
WIRE_CK312 = 50e-15

# TRIM, POST and SWING come from the RTL's training on the link model of the same corner
BENCHES = {
    "lane14": dict(loss_db=14.0, channel="14db", mode="long", run_ui=LANE_RUN_UI["14db"]),
    "lane4": dict(loss_db=4.0, channel="4db", mode="short", run_ui=LANE_RUN_UI["4db"]),
    "lane20": dict(loss_db=20.0, channel="20db", mode="long", run_ui=LANE_RUN_UI["20db"]),
}

# a progress line each time the transient passes another tenth of its run
PROGRESS_STEPS = 10

LEAF_LEVELS = ["retimer.sp", "latch_tree.sp", "lane.sp"]


def bit_source_cells(delay_cells=0):
    """Eight kit flip-flops and gates that load PRBS7 words, y[n] = y[n-7] ^ y[n-6], on the lane's CK312.

    The flip-flops hold the complement, so they reset to zero and the D pins (from Q_N) start at all ones.
    With delay_cells, each Q_N reaches its D pin through that many kit delay gates, which stand in for
    the routed logic's later arrival.
    """
    xnor_pairs = {0: (1, 2), 1: (2, 3), 2: (3, 4), 3: (4, 5), 4: (5, 6), 5: (6, 7), 7: (1, 3)}
    lines = ["* bit source"]
    for bit, (first, second) in xnor_pairs.items():
        lines.append(f"xg{bit} nx{bit} q{first} q{second} vddb 0 sg13g2_xnor2_1")
    lines.append("xg6a p12 q1 q2 vddb 0 sg13g2_xor2_1")
    lines.append("xg6 nx6 p12 q7 vddb 0 sg13g2_xor2_1")
    for bit in range(8):
        source = f"d{bit}" if delay_cells == 0 else f"d{bit}_0"
        lines.append(f"xf{bit} q{bit} {source} ck312 nx{bit} rst_n vddb 0 sg13g2_dfrbp_1")
        for cell in range(delay_cells):
            target = f"d{bit}" if cell == delay_cells - 1 else f"d{bit}_{cell + 1}"
            lines.append(f"xdelay{bit}_{cell} {target} d{bit}_{cell} vddb 0 {DELAY_CELL}")
    return "\n".join(lines)


def code_sources(name, value, width):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{vdd * {(value >> bit) & 1}}}" for bit in range(width))


# the transient can stall at a clock breakpoint (timestep too small). Both settings below finished
# a tt deck on which gear alone and trapezoidal alone stalled, and a run that stalls with the
# first is repeated with the second.
# gmin stepping fails at every corner before source stepping converges, so the first setting
# skips it. It keeps the default sparse solver: with the drawn blocks extracted, KLU failed the
# operating point at ss_cold and stalled in the transient at ss_hot.
DELAY_CELL = "sg13g2_dlygate4sd3_1"

SOLVERS = [
    dict(solver=".options method=gear rshunt=1e12 gminsteps=0", max_step="20p"),
    dict(solver=".options itl4=100", max_step="10p"),
]


def lane_tj_width(far):
    """Width at 1e-12 of the lane's own far-end window, from its crossings with the model's random jitter."""
    result = far["result"]
    window = far["bits"][result.first_bit:result.first_bit + result.compared - 1]
    return jitter_width(far["time"], far["voltage"], UI, result.first_sample, window, RJ_RMS)


def lane_nets():
    nets = {"CK312": "ck312", "RST_N": "rst_n", "SWING": "swing", "DCD_EN": "dcd_en", "DCD_CLK": "dcd_clk",
            "DCD_EQ": "0", "CKIN_P": "ckin_p", "CKIN_N": "ckin_n", "IREF": "iref", "TXP": "txp", "TXN": "txn",
            "DCD_OUT": "dcd_out", "VDD": "vdd", "VDDMUX": "vddmux", "VSS": "0"}
    nets.update({f"D{bit}": f"d{bit}" for bit in range(8)})
    nets.update({f"TRIM{bit}": f"trim{bit}" for bit in range(5)})
    nets.update({f"POST{bit}": f"post{bit}" for bit in range(5)})
    return nets


def deck(settings, header, netlist, channel_file, channel_name, stop, solver=SOLVERS[0]):
    clock_p, clock_n = clock_pwl(stop)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    levels = "\n".join(f".include {ROOT / 'cells' / name}" for name in LEAF_LEVELS)
    ports = modelblocks.subckt_ports(ROOT / "cells" / "lane.sp")
    lane = modelblocks.instance("xlane", "lane", ports, lane_nets())
    solver, max_step = solver["solver"], solver["max_step"]
    return f"""* lane bench, {settings['loss_db']} dB channel, trim {settings['trim']}, post {settings['post']}, swing {settings['swing']}
.include {header}
.include {netlist}
{levels}
.include {pdk}
.include {channel_file}

* supplies
vdd vdd 0 {{vdd}}
vmux vdd vddmux 0
vddb vddb 0 {{vdd}}
vterm vterm 0 {{vdd}}
iref vdd iref {IREF}

* clock source
vckp ckp_source 0 pwl({clock_p})
vckn ckn_source 0 pwl({clock_n})
rckp ckp_source ckin_p 50
rckn ckn_source ckin_n 50

* reset, codes and mission-mode controls
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})
{code_sources('trim', settings['trim'], 5)}
{code_sources('post', settings['post'], 5)}
vswing swing 0 {{vdd * {settings['swing']}}}
vdcd_en dcd_en 0 0
vdcd_clk dcd_clk 0 0

{bit_source_cells(settings.get("delay_cells", 0))}
cck312 ck312 0 {WIRE_CK312}

{lane}

* channel and far end
xchannel txp txn rxp rxn 0 {channel_name}
cfarp rxp 0 {FAR_END_CAP}
cfarn rxn 0 {FAR_END_CAP}
rfarp rxp vterm 50
rfarn rxn vterm 50

{solver}
.save v(rxp) v(rxn) v(txp) v(txn) v(ck312) i(vdd) i(vmux) v(rst_n) v(d0)
.tran 10p {stop:.4e} 0 {max_step}
.control
set wr_singlescale
option numdgt=12
run
rusage tranpoints traniter
wrdata lane.dat v(rxp) v(rxn) v(txp) v(txn) v(ck312) i(vdd) i(vmux) v(rst_n) v(d0)
.endc
.end
"""


class Stalled(RuntimeError):
    pass


REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def transient_reached(text):
    """Latest simulated time in ngspice's batch progress ('Reference value : t'), or None."""
    found = REFERENCE.findall(text)
    return float(found[-1]) if found else None


REFERENCE_LINE = re.compile(rb"Reference value[ \t]*:[ \t]*[-+0-9.eE]+[ \t]*\r?")


def progress_startup(folder):
    """Environment for an ngspice start-up file that prints the transient's progress.

    signoff's start-up file sets norefvalue, which an unset in the deck does not undo, so the
    lane's ngspice reads a copy of it without that line; every other line is kept.
    """
    source = os.environ.get("SPICE_USERINIT_DIR")
    if not source or not (Path(source) / ".spiceinit").is_file():
        return {}
    lines = (Path(source) / ".spiceinit").read_text().splitlines()
    target = Path(folder) / "startup"
    target.mkdir(parents=True, exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(line for line in lines if line.split() != ["set", "norefvalue"]) + "\n")
    return {"SPICE_USERINIT_DIR": str(target)}


def run_ngspice(folder, name, text, what, stop=None):
    """Run NAME.sp in batch, which must write NAME.dat; a stalled transient raises Stalled.

    With stop, the transient's progress goes to stderr each time it passes another tenth of the run.
    """
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    environment = dict(os.environ)
    if stop:
        environment.update(progress_startup(folder))
    begun = clock.monotonic()
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, env=environment)
    chunks, shown, tail = [], 0, b""
    while chunk := process.stdout.read1(65536):
        chunks.append(chunk)
        reached = transient_reached(tail + chunk) if stop else None
        tail = chunk[-64:]
        if reached is not None and reached >= (shown + 1) * stop / PROGRESS_STEPS:
            shown = int(reached / stop * PROGRESS_STEPS)
            progress(f"{what} transient: {reached / UI:.0f} of {stop / UI:.0f} UI simulated after "
                     f"{(clock.monotonic() - begun) / 60:.1f} minutes")
    process.wait()
    log = REFERENCE_LINE.sub(b"", b"".join(chunks)).decode(errors="replace")
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if any("Timestep too small" in line for line in failed):
        raise Stalled(f"{what} transient stalled:\n" + "\n".join(failed[:5]))
    if process.returncode != 0 or failed or not (folder / f"{name}.dat").is_file():
        raise RuntimeError(f"{what} simulation failed:\n" + "\n".join(failed[:20] or log.splitlines()[-20:]))


COUNT = re.compile(r"^Transient (timepoints|iterations)\s*=\s*(\d+)", re.MULTILINE)


def transient_counts(log):
    """Time points and Newton iterations of the lane transient, from the rusage lines of its log."""
    found = {name: int(value) for name, value in COUNT.findall(log)}
    if set(found) != {"timepoints", "iterations"}:
        raise RuntimeError("the lane's ngspice log gives no count of time points and iterations")
    return {"lane_time_points": found["timepoints"], "lane_iterations": found["iterations"]}


def own_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, text, stop=None):
    run_ngspice(folder, "lane", text, "lane", stop)


def average(time, value, start):
    """Time average of a sampled waveform from `start` to its end."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise RuntimeError("nothing to average after the start time")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def interpolated(time, value, level, index):
    """Times at which `value` reaches `level` between samples index and index + 1."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising(value, level):
    """Sample indices after which `value` rises through `level`."""
    return np.flatnonzero((value[:-1] <= level) & (value[1:] > level))


def first_rising(time, value, level, after):
    """Time of the first upward crossing of `level` after `after`, interpolated between samples."""
    index = rising(value, level)
    index = index[time[index + 1] > after]
    if not len(index):
        raise RuntimeError("no rising edge after the reset release")
    return interpolated(time, value, level, index[:1])[0]


def crossings(time, value, level):
    """Times at which `value` crosses `level` in either direction, interpolated between samples."""
    below = value < level
    return interpolated(time, value, level, np.flatnonzero(below[:-1] != below[1:]))


def data_arrival(time, clock, data, level, after):
    """Earliest and latest delay from a rising clock crossing to the next data crossing, after `after`.

    Each data crossing is taken against the last rising clock crossing before it, so a delay is never
    longer than a clock period. At least two data crossings are needed.
    """
    edges = interpolated(time, clock, level, rising(clock, level))
    edges = edges[edges > after]
    changes = crossings(time, data, level)
    if len(edges) < 2:
        raise RuntimeError("fewer than two clock edges after the reset release")
    changes = changes[changes > edges[0]]
    if len(changes) < 2:
        raise RuntimeError("fewer than two data crossings after the first clock edge")
    delays = changes - edges[np.searchsorted(edges, changes) - 1]
    return float(delays.min()), float(delays.max())


def measure(folder, bench, settings, vdd):
    time, values = read_wrdata(folder / "lane.dat", single_scale=True)
    if values.shape[1] != 9:
        raise RuntimeError(f"lane.dat holds {values.shape[1]} vectors, 9 expected")
    rxp, rxn, txp, txn, ck312, supply, mux, reset, data = values.T
    far = rxp - rxn

    span = pulse_span(channel_object(settings["channel"]))
    reference = prbs7(settings["run_ui"])
    result = check_bits(time, far, UI, CLOCK_START, reference, span)
    window = reference[result.first_bit:result.first_bit + result.compared - 1]
    eye = eye_opening(time, far, UI, result.first_sample, window)

    figures = {
        "errors": result.errors,
        "bits": result.compared,
        "eye_width_ui": eye.width_ui,
        "eye_height_mv": eye.height_mv,
        "latency_ui": result.latency + result.phase,
        "first_compared_bit": result.first_bit,
        "pulse_span_ui": span,
        "power_mw": -average(time, supply, result.first_sample) * vdd * 1e3,
        "mux_current_ma": average(time, mux, result.first_sample) * 1e3,
        "ck312_first_ns": first_rising(time, ck312, vdd / 2, RESET_RELEASE) * 1e9,
        "launch_swing_mv": (np.percentile(txp - txn, 99) - np.percentile(txp - txn, 1)) * 1e3,
        "solver_retries": settings.get("solver_retries", 0),
        "delay_cells": settings.get("delay_cells", 0),
    }
    earliest, latest = data_arrival(time, ck312, data, vdd / 2, RESET_RELEASE)
    figures["d_arrival_min_ns"] = earliest * 1e9
    figures["d_arrival_max_ns"] = latest * 1e9
    plot_eye(folder / "eye.png", time, far, result, len(window), f"{bench} post {settings['post']}", eye)
    return figures, dict(time=time, voltage=far, result=result, bits=reference)


def plot_eye(path, time, far, result, count, bench, eye):
    x, traces = fold(time, far, UI, result.first_sample + eye.offset_ui * UI, count - 2)
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.subplots()
    axes.plot(x, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential voltage (mV)")
    corner = os.environ.get("SIGNOFF_CORNER", "corner not set")
    axes.set_title(f"{bench}, {corner}, transistor lane, {count} bits\n"
                   f"eye {eye.width_ui:.2f} UI, {eye.height_mv:.0f} mV, drawn by lowstack/lanebench.py", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def file_settings(path):
    """Settings of the lane on a fitted Touchstone channel, trained in long mode as lane14 is.

    The run is lengthened from lane14's by the extra delay and pulse span, so that at least as
    many bits are compared.
    """
    path = Path(path).resolve()
    try:
        line = channel_object(str(path))
    except ModelError as error:
        raise SystemExit(f"no fitted channel: {error}")
    reference = make_channel(14.0)
    # rounded to 0.001 UI first, so that the same line read from a file is not given a UI more for
    # a delay that differs by a femtosecond
    extra = round((line.delay - reference.delay) / UI + pulse_span(line) - pulse_span(reference), 3)
    return dict(loss_db=round(line.loss, 2), channel=str(path), mode="long",
                run_ui=LANE_RUN_UI["14db"] + max(0, int(np.ceil(extra))))


def run(bench, header, netlist, folder, vdd, trim=None, post=None, delay_cells=0, channel_file=None):
    """Model, training and lane at one corner; a code given here replaces the trained one.

    The bench "channel" runs on the fitted channel in `channel_file`.
    """
    base = file_settings(channel_file) if bench == "channel" else BENCHES[bench]
    settings = dict(base, delay_cells=delay_cells)
    folder = Path(folder)
    netcheck.check_files([netlist] + [ROOT / "cells" / name for name in LEAF_LEVELS])

    # link model and training, one simulation at a time beside the lane's own
    progress(f"{bench}: block simulations for the link model")
    model = modelblocks.from_corner(header, netlist, folder / "model", workers=1)
    progress(f"{bench}: block simulations took {model.figures['block_cpu_s']:.0f} CPU s")
    before = child_cpu_s()
    trained = train_mode(model, folder / "model", settings["mode"], CLOCK_DUTY, settings["channel"])
    training_cpu = child_cpu_s() - before
    settings["trim"] = trained["trim"] if trim is None else trim
    settings["post"] = trained["post"] if post is None else post
    settings["swing"] = trained["swing"]

    # transistor lane
    line = channel_object(settings["channel"])
    fitter = fitted_channel(settings["channel"])[1] if line.source else None
    channel_name = write_channel(line, folder / "channel.sp", fitter=fitter)
    run_ui = settings["run_ui"]
    stop = CLOCK_START + run_ui * UI
    before = child_cpu_s()
    for attempt, solver in enumerate(SOLVERS):
        progress(f"{bench}: transistor lane, {run_ui} UI on the {settings['loss_db']:g} dB channel at trim "
                 f"{settings['trim']}, post {settings['post']} and swing {settings['swing']}, solver setting {attempt + 1}")
        try:
            run_deck(folder, deck(settings, header, netlist, folder / "channel.sp", channel_name, stop, solver), stop)
            break
        except Stalled:
            if attempt == len(SOLVERS) - 1:
                raise
            progress(f"{bench}: the lane transient stalled, run again with the next solver setting")
            (folder / "ngspice.log").rename(folder / f"ngspice_stalled_{attempt}.log")
    settings["solver_retries"] = attempt
    lane_cpu = child_cpu_s() - before
    progress(f"{bench}: lane transient took {lane_cpu / 60:.1f} CPU minutes; measuring")
    begun = own_cpu_s()
    figures, far = measure(folder, bench, settings, vdd)
    figures.update(lane_cpu_s=lane_cpu, lane_cpu_s_per_ui=lane_cpu / run_ui, measure_cpu_s=own_cpu_s() - begun)
    figures.update(transient_counts((folder / "ngspice.log").read_text()))
    begun = own_cpu_s()

    # model against transistors on the same window, and on the 1e-12 width
    swing = settings["swing"]
    eye, _ = model.time_eye(settings["channel"], settings["post"], settings["trim"], CLOCK_DUTY, run_ui,
                            figures["bits"], swing=swing)
    model_tj = model.tj_width(settings["channel"], settings["post"], settings["trim"], CLOCK_DUTY, swing=swing)
    window_tj = model.window_tj_width(settings["channel"], settings["post"], settings["trim"], CLOCK_DUTY, run_ui,
                                      figures["bits"], swing=swing)
    figures.update({
        "trim_code": settings["trim"],
        "post_code": settings["post"],
        "swing": swing,
        "training_failed": int(trained["failed"]),
        "model_eye_width_ui": eye.width_ui,
        "model_eye_height_mv": eye.height_mv,
        "model_tj_width_ui": model_tj,
        "model_window_tj_width_ui": window_tj,
        "model_block_cpu_s": model.figures["block_cpu_s"],
        "model_shape_trim_code": model.figures["shape_trim_code"],
    })
    figures["lane_tj_width_ui"] = lane_tj_width(far)
    figures["comparison_cpu_s"] = own_cpu_s() - begun
    figures["training_cpu_s"] = training_cpu
    figures.update({name: value for name, value in model.figures.items() if name.startswith("deck_")})
    for name, model_value, lane_value in (("model_error_pct", eye.width_ui, figures["eye_width_ui"]),
                                          ("model_height_error_pct", eye.height_mv, figures["eye_height_mv"]),
                                          ("model_tj_error_pct", window_tj, figures["lane_tj_width_ui"])):
        error = model_error_pct(model_value, lane_value)
        if error is None:
            progress(f"{name} is not printed: the transistor lane's figure is zero, so the agreement has no base")
        else:
            figures[name] = error
    return figures


def model_error_pct(model_value, lane_value):
    """Model against transistors on an eye figure, in percent of the transistor figure; None for a closed lane eye."""
    if not (np.isfinite(model_value) and np.isfinite(lane_value)) or model_value < 0 or lane_value < 0:
        raise ValueError(f"eye figures {model_value} and {lane_value} must be finite and not negative")
    if lane_value == 0:
        return None
    return 100 * abs(model_value - lane_value) / lane_value


def delay_count(text):
    """Delay gates per D line from a parameter that signoff may pass as a float, such as 4.0."""
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"delay_cells={text} is not a number")
    if value < 0 or value != int(value):
        raise SystemExit(f"delay_cells={text} is not a count of delay gates")
    return int(value)


def main(bench):
    if bench not in BENCHES and bench != "channel":
        raise SystemExit(f"unknown bench {bench}; one of {', '.join(BENCHES)}, channel")
    channel_file = None
    if bench == "channel":
        # not --at, which signoff also writes into the corner header as a .param that a path breaks
        channel_file = os.environ.get("LANE_CHANNEL")
        if not channel_file:
            raise SystemExit("LANE_CHANNEL is not set: give the fitted channel's JSON (make lane CHANNEL=FILE does)")
        file_settings(channel_file)
    header, netlist, folder, vdd = signoff_environment("run this bench through signoff")
    figures = run(bench, header, netlist, folder, vdd, delay_cells=delay_count(os.environ.get("SIGNOFF_DELAY_CELLS", "0")),
                  channel_file=channel_file)
    figures["bench_cpu_s"] = own_cpu_s() + child_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
