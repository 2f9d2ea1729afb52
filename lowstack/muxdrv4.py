"""Multiplexer and driver bench on the 4 dB channel, FFE off, 50 % clock, full and half swing, run by signoff as muxdrv4."""

import re
import sys
from pathlib import Path

import numpy as np

from lowstack.benchcommon import bench_environment, corner_parser, header_vdd, print_figures  # noqa: F401
from lowstack.blocks import netcheck
from lowstack.blocks.timing import CLOCK_RAMP, CLOCK_START, PERIOD, UI, child_cpu_s, clock_pwl
from lowstack.lanebench import SOLVERS, Stalled, average, run_ngspice
from lowstack.model.channel import make_channel, pulse_span, write_spice
from lowstack.model.checker import check_bits
from lowstack.model.eye import eye_opening
from lowstack.model.prbs import prbs7
from lowstack.model.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "replica_servo", "clock_buffer", "gate_trim", "clock_coupling", "mux_core", "cml_latch", "tail_dac", "driver", "pad"]
LEVELS = ["retimer.sp"]

RUN_UI = 176
CLOCK_DUTY = 0.5
LOSS_DB = 4.0
TRIM_CODE = 16
POST_CODE = 0
SWINGS = {0: "", 1: "_half_swing"}
IREF = 100e-6
FAR_END_CAP = 200e-15

# The servo starts from its unclocked operating point and settles about 15 ns after the clock
# starts, so bits are compared from 40 UI on.
SETTLE_UI = 40

# EVEN and ODD stand in for the latch tree's CMOS outputs. They change 250 ps after the input
# clock falls, so the first retiming latch, which closes on that edge, sees about 550 ps of setup.
DATA_DELAY = CLOCK_DUTY * PERIOD + 250e-12
DATA_SOURCE_OHM = 300

VECTORS = ["v(rxp)", "v(rxn)", "v(dmain_p)", "v(dmain_n)", "i(vmux)", "i(vpost)", "v(xmux_main.src0)",
           "v(xmux_main.src1)", "i(vdd)", "v(dpost_p)", "v(dpost_n)", "v(txp)", "v(txn)"]

# An extracted core has its devices renumbered, so its clock devices can be probed only on the schematic.
CLOCK_PROBES = ["@n.xmux_main.xck0.nsg13_lv_nmos[ids]", "@n.xmux_main.xck1.nsg13_lv_nmos[ids]"]


def clock_probes(netlist):
    """The clock device probes when the netlist's mux_core has the schematic's XCK0 and XCK1."""
    body = re.search(r"^\.subckt\s+mux_core\b(.*?)^\.ends", Path(netlist).read_text(), re.I | re.M | re.S)
    if body is None:
        raise MeasurementError(f"{netlist} holds no mux_core")
    names = {line.split()[0].lower() for line in body.group(1).splitlines() if line.strip()}
    return CLOCK_PROBES if {"xck0", "xck1"} <= names else []


class MeasurementError(Exception):
    pass


UNITS = {"mv", "ui", "ma", "ps", "mvppd", "v", "ua", "s"}


def data_pwl(bits, vdd):
    """P side of one stream, one bit a clock period, from t = 0."""
    half = CLOCK_RAMP / 2
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = CLOCK_START + DATA_DELAY + (index - 1) * PERIOD
            points += [(edge - half, bits[index - 1] * vdd), (edge + half, bits[index] * vdd)]
    return " ".join(f"{time:.7e} {value:.4f}" for time, value in points)


def code_sources(name, value, width):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{vdd * {(value >> bit) & 1}}}" for bit in range(width))


def deck(header, netlist, channel_file, channel_name, reference, vdd, stop, solver, trim_code=TRIM_CODE,
         vectors=VECTORS, swing=0, ripple=None, analysis=None):
    """The bench's deck. ripple adds a transient waveform to the named supply sources (vdd, vmux, vpost), and
    analysis replaces the transient and its output block."""
    clock_p, clock_n = clock_pwl(stop, duty=CLOCK_DUTY)
    ripple = ripple or {}
    unknown = set(ripple) - {"vdd", "vmux", "vpost"}
    if unknown:
        raise ValueError(f"no supply source {sorted(unknown)} to ripple")
    supply = lambda name: f" {ripple[name]}" if name in ripple else ""
    if analysis is None:
        analysis = f""".save {' '.join(vectors)}
.tran 10p {stop:.4e} 0 {solver['max_step']}
.control
set wr_singlescale
option numdgt=12
run
wrdata muxdrv4.dat {' '.join(vectors)}
.endc"""
    even, odd = reference[0::2], reference[1::2]
    levels = "\n".join(f".include {ROOT / 'cells' / name}" for name in LEVELS)
    trim = " ".join(f"trim{bit}" for bit in range(5))
    post = " ".join(f"post{bit}" for bit in range(5))
    return f"""* multiplexer and driver bench, {LOSS_DB} dB channel, trim {trim_code}, post {POST_CODE}, swing {swing}
.include {header}
.include {netlist}
{levels}
.include {channel_file}

* supplies
vdd vdd 0 {{vdd}}{supply('vdd')}
vmux vddmux 0 {{vdd}}{supply('vmux')}
vpost vddpost 0 {{vdd}}{supply('vpost')}
vterm vterm 0 {{vdd}}
iref vdd iref {IREF}

* clock source
vckp ckp_source 0 pwl({clock_p})
vckn ckn_source 0 pwl({clock_n})
rckp ckp_source ckin_p 50
rckn ckn_source ckin_n 50

* codes
{code_sources('trim', trim_code, 5)}
{code_sources('post', POST_CODE, 5)}
vswing swing 0 {{vdd * {swing}}}

* prbs7 split into the tree's even and odd streams
veven even_source 0 pwl({data_pwl(even, vdd)})
veven_b even_b_source 0 pwl({data_pwl(1 - even, vdd)})
vodd odd_source 0 pwl({data_pwl(odd, vdd)})
vodd_b odd_b_source 0 pwl({data_pwl(1 - odd, vdd)})
reven even_source even {DATA_SOURCE_OHM}
reven_b even_b_source even_b {DATA_SOURCE_OHM}
rodd odd_source odd {DATA_SOURCE_OHM}
rodd_b odd_b_source odd_b {DATA_SOURCE_OHM}

* bias, clock, gate trim and retimer
xbias iref vbn vbt vdd 0 bias
xservo gmain_p gmain_n vbn vbck vdd 0 replica_servo
xclock ckin_p ckin_n vbn ck_p ck_n vdd 0 clock_buffer
xtrim {trim} vbn vbck vbck_p vbck_n vdd 0 gate_trim
xretimer even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n
+ post0_p post0_n post1_p post1_n vdd 0 retimer

* multiplexers, each core on a supply of its own
xcouple_main ck_p ck_n vbck_p vbck_n gmain_p gmain_n vdd 0 clock_coupling
xcouple_post ck_p ck_n vbck_p vbck_n gpost_p gpost_n vdd 0 clock_coupling
xmux_main main0_p main0_n main1_p main1_n gmain_p gmain_n dmain_p dmain_n vddmux 0 mux_core
xmux_post post0_p post0_n post1_p post1_n gpost_p gpost_n dpost_p dpost_n vddpost 0 mux_core

* driver and pads
xdac {post} swing vbt tail_main tail_post vdd 0 tail_dac
xdriver dmain_p dmain_n dpost_p dpost_n tail_main tail_post txp txn vdd 0 driver
xpad_p txp vdd 0 pad
xpad_n txn vdd 0 pad

* divider input and wire estimates, as in the lane
cdiv_p ck_p 0 10f
cdiv_n ck_n 0 10f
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
cw_vbck_p vbck_p 0 20f
cw_vbck_n vbck_n 0 20f
cw_gmain_p gmain_p 0 10f
cw_gmain_n gmain_n 0 10f
cw_gpost_p gpost_p 0 10f
cw_gpost_n gpost_n 0 10f
cw_dmain_p dmain_p 0 15f
cw_dmain_n dmain_n 0 15f
cw_dpost_p dpost_p 0 15f
cw_dpost_n dpost_n 0 15f
cw_tail_main tail_main 0 20f
cw_tail_post tail_post 0 20f
cw_txp txp 0 15f
cw_txn txn 0 15f

* channel and far end
xchannel txp txn rxp rxn 0 {channel_name}
cfarp rxp 0 {FAR_END_CAP}
cfarn rxn 0 {FAR_END_CAP}
rfarp rxp vterm 50
rfarn rxn vterm 50

{solver['solver']}
{analysis}
.end
"""


def run_deck(folder, text):
    run_ngspice(folder, "muxdrv4", text, "muxdrv4")


def edge_times(time, value, start, fraction=0.2):
    """20-80 % times of the full rising and falling transitions of a differential signal after `start`.

    The levels are the medians of the samples above and below zero, so the signal must spend
    most of its time settled. A transition counts only when it passes from below the low
    threshold to above the high one (or back) without turning.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasurementError("edge_times needs two 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform is not finite or its time does not increase")
    keep = time >= start
    time, value = time[keep], value[keep]
    if np.count_nonzero(value > 0) < 2 or np.count_nonzero(value < 0) < 2:
        raise MeasurementError("signal does not swing through zero after the start")
    high, low = np.median(value[value > 0]), np.median(value[value < 0])
    lower = low + fraction * (high - low)
    upper = high - fraction * (high - low)

    # region 0 below the band, 1 inside, 2 above
    region = np.where(value <= lower, 0, np.where(value >= upper, 2, 1))

    def crossing(index, level):
        return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])

    rises, falls = [], []
    last_out = None
    for index in range(len(region) - 1):
        here, there = region[index], region[index + 1]
        if here == there:
            continue
        if here == 0:
            last_out = (0, crossing(index, lower))
        elif here == 2:
            last_out = (2, crossing(index, upper))
        if there == 2 and last_out is not None and last_out[0] == 0:
            rises.append(crossing(index, upper) - last_out[1])
            last_out = None
        elif there == 0 and last_out is not None and last_out[0] == 2:
            falls.append(crossing(index, lower) - last_out[1])
            last_out = None
        elif there in (0, 2):
            last_out = None
    if not rises or not falls:
        raise MeasurementError("no full rising or falling transition after the start")
    return np.array(rises), np.array(falls), float(high - low)


def edge_figures(time, value, start):
    """Mean rise and fall, the slowest single edge and the swing of the multiplexer output."""
    rises, falls, swing = edge_times(time, value, start)
    return {
        "mux_rise_ps": float(np.mean(rises)) * 1e12,
        "mux_fall_ps": float(np.mean(falls)) * 1e12,
        "mux_edge_ps": float(max(rises.max(), falls.max())) * 1e12,
        "mux_swing_mvppd": swing * 1e3,
    }


def post_path(time, main, post, reference):
    """Bit errors of the post multiplexer's output and its delay behind the main one, in UI.

    The post tap must carry the main stream one bit later, so a latch that loses its data shows
    as errors and a wrong retiming path as a delay other than 1.
    """
    main_check = check_bits(time, main, UI, CLOCK_START, reference, 0, window_start=SETTLE_UI)
    post_check = check_bits(time, post, UI, CLOCK_START, reference, 0, window_start=SETTLE_UI)
    return {
        "post_errors": post_check.errors,
        "post_bits": post_check.compared,
        "post_delay_ui": (post_check.latency + post_check.phase) - (main_check.latency + main_check.phase),
    }


def measure(folder, probes=()):
    time, values = read_wrdata(folder / "muxdrv4.dat", single_scale=True)
    if values.shape[1] != len(VECTORS) + len(probes):
        raise RuntimeError(f"muxdrv4.dat holds {values.shape[1]} vectors, {len(VECTORS) + len(probes)} expected")
    rxp, rxn, dmain_p, dmain_n, mux, post, source0, source1, supply, dpost_p, dpost_n, txp, txn = values.T[:len(VECTORS)]
    far = rxp - rxn

    span = pulse_span(make_channel(LOSS_DB))
    reference = prbs7(RUN_UI)
    result = check_bits(time, far, UI, CLOCK_START, reference, span, window_start=SETTLE_UI)
    window = reference[result.first_bit:result.first_bit + result.compared - 1]
    eye = eye_opening(time, far, UI, result.first_sample, window)

    start = result.first_sample
    settled = time >= start
    figures = {
        "errors": result.errors,
        "bits": result.compared,
        "eye_width_ui": eye.width_ui,
        "eye_height_mv": eye.height_mv,
        "latency_ui": result.latency + result.phase,
        "mux_current_ma": -average(time, mux, start) * 1e3,
        "post_mux_current_ma": -average(time, post, start) * 1e3,
        "supply_current_ma": -average(time, supply, start) * 1e3,
    }
    figures.update(edge_figures(time, dmain_p - dmain_n, start))
    figures.update(post_path(time, dmain_p - dmain_n, dpost_p - dpost_n, reference))
    post_edges = edge_figures(time, dpost_p - dpost_n, start)
    figures["post_mux_edge_ps"] = post_edges["mux_edge_ps"]
    figures["post_mux_swing_mvppd"] = post_edges["mux_swing_mvppd"]
    pad_rises, pad_falls, _ = edge_times(time, txp - txn, start)
    figures["pad_rise_ps"] = float(np.mean(pad_rises)) * 1e12
    figures["pad_fall_ps"] = float(np.mean(pad_falls)) * 1e12
    figures["pad_edge_ps"] = float(max(pad_rises.max(), pad_falls.max())) * 1e12
    figures["clock_vds_min_v"] = float(min(source0[settled].min(), source1[settled].min()))
    if probes:
        clock0, clock1 = values.T[len(VECTORS):]
        figures["clock_off_ua"] = float(max(clock0[settled].min(), clock1[settled].min())) * 1e6
    return figures


def run_swing(header, netlist, folder, vdd, trim_code, swing):
    """One transient at one swing in its own folder, and its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    channel_name = write_spice(LOSS_DB, folder / "channel.sp")
    reference = prbs7(RUN_UI)
    stop = CLOCK_START + RUN_UI * UI
    probes = clock_probes(netlist)
    for attempt, solver in enumerate(SOLVERS):
        try:
            run_deck(folder, deck(header, netlist, folder / "channel.sp", channel_name, reference, vdd, stop, solver,
                                  trim_code, VECTORS + probes, swing))
            break
        except Stalled:
            if attempt == len(SOLVERS) - 1:
                raise
            (folder / "ngspice.log").rename(folder / f"ngspice_stalled_{attempt}.log")
    figures = measure(folder, probes)
    figures["solver_retries"] = attempt
    return figures


def run(header, netlist, folder, vdd, trim_code=TRIM_CODE):
    """Full swing, then half swing, each figure of the half-swing run named with _half_swing."""
    folder = Path(folder)
    netcheck.check_files([netlist] + [ROOT / "cells" / name for name in LEVELS])
    cpu_before = child_cpu_s()
    figures = {}
    for swing, suffix in SWINGS.items():
        for name, value in run_swing(header, netlist, folder / f"swing{swing}", vdd, trim_code, swing).items():
            figures[swing_name(name, suffix)] = value
    figures["cpu_s"] = child_cpu_s() - cpu_before
    return figures


def swing_name(name, suffix):
    """eye_height_mv with _half_swing gives eye_height_half_swing_mv: the suffix goes before the unit."""
    if not suffix:
        return name
    stem, _, unit = name.rpartition("_")
    if unit in UNITS and stem:
        return f"{stem}{suffix}_{unit}"
    return f"{name}{suffix}"


def leaf_netlist(path):
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def main(argv):
    parser = corner_parser(__doc__)
    parser.add_argument("--trim", type=int, default=TRIM_CODE, help="gate trim code for a run outside signoff")
    options = parser.parse_args(argv)
    if not 0 <= options.trim <= 31:
        raise SystemExit("--trim must lie between 0 and 31")
    if options.trim != TRIM_CODE and not options.corner:
        raise SystemExit("--trim is for runs outside signoff, with --corner")

    header, netlist, folder, vdd = bench_environment(options, leaf_netlist)

    figures = run(header, netlist, folder, vdd, options.trim)
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
