"""Setup and hold margin of every handoff in the data path, from the bench flip-flops to the first CML latches."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lowstack.benchcommon import signoff_environment
from lowstack.blocks import corners, netcheck
from lowstack.lanebench import bit_source_cells, run_ngspice
from lowstack.model.prbs import prbs7
from lowstack.model.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
PERIOD = 2 * UI
CK312_PERIOD = 8 * UI

RESET_RELEASE = 1.0e-9
STOP = 25.6e-9
MEASURE_FROM = 9.0e-9
CLOCK_DUTY = 0.45
CELLS = ["bias", "divider", "cmos_latch", "cml_latch"]
LEVELS = ["latch_tree.sp", "retimer.sp"]
SUPPLIES = ["vdivider", "vtree"]


@dataclass
class Handoff:
    """Latches that capture on one clock: each pair is (data at the latch input, latch output).

    A CMOS latch is open while its CK pin is high and closes as CK falls and CK_B rises.
    A CML handoff has differential nets and closes as CK_P - CK_N falls through zero.
    """
    name: str
    latches: list
    clock: str
    clock_b: str
    cml: bool = False
    pair: bool = False


TREE = [
    Handoff("word", [(f"xtree.din{bit}", f"xtree.w{bit}m") for bit in range(8)], "ck312_b", "ck312"),
    Handoff("select84", [(f"xtree.stream{pair}", f"xtree.h{pair}m") for pair in ("04", "26", "15", "37")],
            "ck625", "ck625_b"),
    Handoff("retime", [(f"xtree.{name}_n", f"xtree.r{short}m")
                       for name, short in (("even", "et"), ("even_b", "eb"), ("odd", "ot"), ("odd_b", "ob"))],
            "xtree.ckrn", "xtree.ckr"),
    Handoff("cml", [(("even", "even_b"), ("xretimer.even1_p", "xretimer.even1_n")),
                    (("odd", "odd_b"), ("xretimer.odd1_p", "xretimer.odd1_n"))],
            "ck_p", "ck_n", cml=True),
    Handoff("late42", [(f"xtree.dly{pair}", f"xtree.late{pair}") for pair in ("26", "37")],
            "ck625", "ck625_b", pair=True),
]


def crossings(time, value, level):
    """Times where value crosses level (linear interpolation) and the sign of each crossing (+1 rising)."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def closing_edges(time, clock, clock_b, level, tolerance=250e-12, start=None):
    """(early, late, opening) times of a CMOS latch that is open while clock is high.

    Each falling crossing of clock from start on is paired with the nearest rising crossing of
    clock_b; the latch starts to close at the earlier of the two and is shut at the later one.
    """
    times, sign = crossings(time, clock, level)
    times_b, sign_b = crossings(time, clock_b, level)
    falls, rises_b = times[sign < 0], times_b[sign_b > 0]
    if not len(falls) or not len(rises_b):
        raise RuntimeError("latch clock never switches")
    if start is not None:
        falls = falls[falls >= start]
    early, late = [], []
    for fall in falls:
        partner = rises_b[np.argmin(np.abs(rises_b - fall))]
        if abs(partner - fall) > tolerance:
            raise RuntimeError(f"clock and its complement are {abs(partner - fall) * 1e12:.0f} ps apart at {fall * 1e9:.3f} ns")
        early.append(min(fall, partner))
        late.append(max(fall, partner))
    return np.array(early), np.array(late), times[sign > 0]


def latch_margins(time, data, output, early, late, opening, level, start, stop):
    """Setup and hold margin of one latch over the closing edges between start and stop.

    Setup is the time from the output's last crossing to the start of the close, so it includes
    the latch's own data-to-output delay. An output crossing while the latch is shut means that
    the data came too late, and counts as a negative setup. Hold is the time from the end of the
    close to the first data crossing after it. None when the data never moved.
    """
    data_times, _ = crossings(time, data, level)
    output_times, _ = crossings(time, output, level)
    setups, holds = [], []
    for close_early, close_late in zip(early, late):
        if not start <= close_early <= stop:
            continue
        reopen = opening[opening > close_late]
        reopen = reopen[0] if len(reopen) else time[-1]
        shut = output_times[(output_times > close_early) & (output_times < reopen)]
        before = output_times[output_times <= close_early]
        if len(shut):
            setups.append(close_early - shut[-1])
        elif len(before):
            setups.append(close_early - before[-1])
        after = data_times[data_times > close_late]
        if len(after):
            holds.append(after[0] - close_late)
    if not setups or not holds:
        return None
    return min(setups), min(holds)


def handoff_margins(handoff, time, signals, vdd, start, stop):
    """Worst setup and hold in ps over the latches of one handoff."""
    def trace(name):
        if isinstance(name, tuple):
            return signals[name[0]] - signals[name[1]]
        return signals[name]

    keep = time >= start - 2 * CK312_PERIOD
    time = time[keep]
    signals = {name: value[keep] for name, value in signals.items()}
    if handoff.cml:
        clock = signals[handoff.clock] - signals[handoff.clock_b]
        times, sign = crossings(time, clock, 0.0)
        early = late = times[sign < 0]
        opening = times[sign > 0]
        level = 0.0
    else:
        early, late, opening = closing_edges(time, signals[handoff.clock], signals[handoff.clock_b], vdd / 2,
                                             start=start - CK312_PERIOD)
        level = vdd / 2
    results = [latch_margins(time, trace(data), trace(output), early, late, opening, level, start, stop)
               for data, output in handoff.latches]
    # a latch whose data did not move in the window is skipped, but every handoff must be measured
    results = [result for result in results if result is not None]
    if not results:
        raise RuntimeError(f"{handoff.name}: no data or output edge around the closing edges")
    return min(setup for setup, _ in results) * 1e12, min(hold for _, hold in results) * 1e12


def line_bits(time, signals, start, stop):
    """Bits held by the first even and odd CML latches after each sampling edge, in line order."""
    clock = signals["ck_p"] - signals["ck_n"]
    times, sign = crossings(time, clock, 0.0)
    bits = []
    for close in times[(sign < 0) & (times >= start) & (times <= stop)]:
        for name in ("even1", "odd1"):
            value = np.interp(close + UI / 2, time, signals[f"xretimer.{name}_p"] - signals[f"xretimer.{name}_n"])
            bits.append(int(value > 0))
    return np.array(bits, dtype=np.uint8)


def order_errors(bits, reference):
    """(errors, offset) of bits against the best-aligned stretch of reference, and the runner-up's errors."""
    count = len(bits)
    if count < 16 or len(reference) < count:
        raise RuntimeError(f"{count} line bits is too few to check the order")
    scores = [int(np.count_nonzero(bits != reference[offset:offset + count]))
              for offset in range(len(reference) - count + 1)]
    order = np.argsort(scores, kind="stable")
    return scores[order[0]], int(order[0]), scores[order[1]]


def signal_names(handoffs):
    names = {"ck_p", "ck_n", "xretimer.even1_p", "xretimer.even1_n", "xretimer.odd1_p", "xretimer.odd1_n"}
    for handoff in handoffs:
        names |= {handoff.clock, handoff.clock_b}
        for data, output in handoff.latches:
            for name in (data, output):
                names |= set(name) if isinstance(name, tuple) else {name}
    return sorted(names)


def clock_pwl(stop, duty=CLOCK_DUTY):
    """CK_P and CK_N at the clock buffer's levels (VDD to VDD - 0.5 V), 60 ps edges, started at mid-level."""
    ramp = 60e-12 / 0.8
    points = [(0.0, 0.5), (100e-12, 0.5), (100e-12 + ramp / 2, 1.0)]
    edge, high = 100e-12, True
    while edge < stop:
        edge += (duty if high else 1 - duty) * PERIOD
        points += [(edge - ramp / 2, 1.0 if high else 0.0), (edge + ramp / 2, 0.0 if high else 1.0)]
        high = not high
    side = lambda flip: " ".join(f"{time:.6e} {{vdd - 0.5 + 0.5 * {abs(flip - value):g}}}" for time, value in points)
    return side(0), side(1)


def deck(header, netlist, handoffs):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    levels = "\n".join(f".include {ROOT / 'cells' / name}" for name in LEVELS)
    clock_p, clock_n = clock_pwl(STOP)
    names = signal_names(handoffs)
    saved = " ".join([f"v({name})" for name in names] + [f"i({source})" for source in SUPPLIES])
    return f"""* data path handoff margins
.include {header}
.include {netlist}
{levels}
.include {pdk}

vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vdivider vdd_divider 0 {{vdd}}
vtree vdd_tree 0 {{vdd}}
iref vdd iref 100u
xbias iref vbn vbt vdd 0 bias

* clock at the buffer's levels through the buffer's 100 ohm
vckp ckp_source 0 pwl({clock_p})
vckn ckn_source 0 pwl({clock_n})
rckp ckp_source ck_p 100
rckn ckn_source ck_n 100
cwckp ck_p 0 75f
cwckn ck_n 0 75f

vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})

{bit_source_cells()}
cck312 ck312 0 50f

* divider, tree and retimer with the lane's wire estimates
xdivider ck_p ck_n rst_n ck1250 ck1250_b ck625 ck625_b ck312 ck312_b vdd_divider 0 divider
xtree d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck312_b ck625 ck625_b ck1250 ck1250_b even even_b odd odd_b vdd_tree 0 latch_tree
xretimer even even_b odd odd_b ck_p ck_n vbn main0_p main0_n main1_p main1_n post0_p post0_n post1_p post1_n vdd 0 retimer
cw1250 ck1250 0 15f
cw1250b ck1250_b 0 15f
cw625 ck625 0 15f
cw625b ck625_b 0 15f
cw312 ck312 0 30f
cw312b ck312_b 0 15f
cweven even 0 10f
cwevenb even_b 0 10f
cwodd odd 0 10f
cwoddb odd_b 0 10f

* multiplexer inputs as 33 fF with the wire
cm0p main0_p 0 41f
cm0n main0_n 0 41f
cm1p main1_p 0 41f
cm1n main1_n 0 41f
cp0p post0_p 0 41f
cp0n post0_n 0 41f
cp1p post1_p 0 41f
cp1n post1_n 0 41f

.options method=gear rshunt=1e12
.save {saved}
.tran 5p {STOP:.4e} 0 5p
.control
set wr_singlescale
option numdgt=12
run
wrdata margins.dat {saved}
.endc
.end
""", names


def run_deck(folder, text):
    run_ngspice(folder, "margins", text, "margin")


def measure(time, signals, vdd, handoffs=TREE):
    stop = time[-1] - PERIOD
    figures = {}
    for handoff in handoffs:
        setup, hold = handoff_margins(handoff, time, signals, vdd, MEASURE_FROM, stop)
        figures[f"{handoff.name}_setup_ps"] = setup
        figures[f"{handoff.name}_hold_ps"] = hold
    main = [handoff for handoff in handoffs if not handoff.pair]
    figures["setup_min_ps"] = min(figures[f"{handoff.name}_setup_ps"] for handoff in main)
    figures["hold_min_ps"] = min(figures[f"{handoff.name}_hold_ps"] for handoff in main)
    pairs = [handoff for handoff in handoffs if handoff.pair]
    if pairs:
        figures["pair_hold_min_ps"] = min(figures[f"{handoff.name}_hold_ps"] for handoff in pairs)

    bits = line_bits(time, signals, MEASURE_FROM, stop)
    errors, offset, runner_up = order_errors(bits, prbs7(len(bits) + 127))
    figures["order_errors"] = errors
    figures["order_bits"] = len(bits)
    figures["order_runner_up_errors"] = runner_up
    return figures


def run(header, netlist, folder, vdd, handoffs=TREE):
    folder = Path(folder)
    netcheck.check_files([netlist] + [ROOT / "cells" / name for name in LEVELS])
    text, names = deck(header, netlist, handoffs)
    run_deck(folder, text)
    time, signals = load(folder / "margins.dat", names + [f"i({source})" for source in SUPPLIES])
    figures = measure(time, signals, vdd, handoffs)
    for source in SUPPLIES:
        figures[f"{source[1:]}_current_ma"] = -average(time, signals[f"i({source})"], MEASURE_FROM) * 1e3
    return figures


def average(time, value, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise RuntimeError("nothing to average after the start time")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def load(path, names):
    time, values = read_wrdata(path, single_scale=True)
    if values.shape[1] != len(names):
        raise RuntimeError(f"{path} holds {values.shape[1]} vectors, {len(names)} expected")
    return time, dict(zip(names, values.T))


def leaf_netlist(path):
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner (lowstack.blocks.corners)")
    parser.add_argument("--folder", default=None)
    options = parser.parse_args()

    if options.corner:
        folder = Path(options.folder or ROOT / "build" / "dev" / "datapath" / f"margins_{options.corner}")
        header = corners.write_setup(options.corner, folder)
        netlist = leaf_netlist(folder / "cells.spice")
        vdd = corners.corner(options.corner)["vdd"]
    else:
        header, netlist, folder, vdd = signoff_environment("run this bench through signoff or give --corner")

    figures = run(header, netlist, folder, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["order_errors"]:
        print(f"bit order wrong: {figures['order_errors']} errors in {figures['order_bits']} line bits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
