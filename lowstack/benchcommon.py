"""Timing, clock source, training call and progress lines shared by the model and lane benches."""

import argparse
import os
import resource
import sys
from pathlib import Path

UI = 400e-12
PERIOD = 2 * UI

# lane run start-up
CLOCK_START = 0.2e-9
RESET_RELEASE = 3.0e-9

# Bits are compared from the measured latency plus the channel's pulse span to the run's end, so a
# run's length in UI grows with the channel's delay. Each length gives 136 bits at the latency that
# the lanes show at every corner: the 127 of a PRBS7 period, 8 for a handoff that takes one CK312
# word later, and 1 for the sampling phase.
LANE_RUN_UI = {"4db": 181, "14db": 206, "20db": 224}

# clock source: 50 ohm per side, open-circuit 0.6 V to 1.2 V, 10-90 % edge 60 ps
CLOCK_LOW, CLOCK_HIGH = 0.6, 1.2
CLOCK_RAMP = 60e-12 / 0.8
CLOCK_DUTY = 0.45


def clock_pwl(stop, duty=CLOCK_DUTY):
    """Piecewise-linear P and N sides, both starting at the mid-level."""
    middle = (CLOCK_LOW + CLOCK_HIGH) / 2
    half = CLOCK_RAMP / 2
    points_p = [(0.0, middle), (CLOCK_START, middle), (CLOCK_START + half, CLOCK_HIGH)]
    edge = CLOCK_START
    high = True
    while edge < stop:
        edge += (duty if high else 1 - duty) * PERIOD
        level = CLOCK_LOW if high else CLOCK_HIGH
        points_p += [(edge - half, CLOCK_HIGH if high else CLOCK_LOW), (edge + half, level)]
        high = not high
    points_n = [(time, 2 * middle - value) for time, value in points_p]
    text = lambda points: " ".join(f"{time:.7e} {value:.4f}" for time, value in points)
    return text(points_p), text(points_n)


def progress(message):
    """A line on stderr for whoever watches the run.

    signoff reads every 'name = number' line of a command bench as a figure, so a progress
    line must never hold ' = '.
    """
    if " = " in message or "=" in message.split(" ", 1)[0]:
        raise ValueError(f"progress line looks like a figure: {message}")
    print(message, file=sys.stderr, flush=True)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def train_mode(model, folder, mode, clock_duty=CLOCK_DUTY, channel=None):
    """The RTL's bring-up in Icarus on the saved model, in mode "short", "long" or "auto"."""
    from lowstack import training

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.json"
    model.save(path)
    name = f"train_{mode}" if channel is None else f"train_{mode}_{Path(channel).stem}"
    progress(f"training: RTL in Icarus, {mode} mode on the {channel or 'default'} channel of the model")
    result = training.train(str(path), mode, clock_duty, str(folder / name), channel=channel)
    progress(f"training: {mode} mode found trim {result['trim']} and post {result['post']}"
             + (f", failed with cause {result['cause']}" if result["failed"] else ""))
    return result


def signoff_environment(hint="run this bench through signoff"):
    """Corner header, leaf netlist, run folder and supply that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: {hint}")


def header_vdd(header):
    """Supply of a corner header, from its .param vdd line."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            return float(words[1].split("=", 1)[1])
    raise SystemExit(f"{header}: no .param vdd line")


def corner_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run outside signoff at this corner of lowstack/corners.py")
    parser.add_argument("--folder", help="run folder for a run outside signoff")
    return parser


def bench_environment(options, leaf_netlist):
    """Header, netlist, folder and supply from signoff, or from lowstack/corners.py with --corner."""
    if not options.corner:
        return signoff_environment("run this bench through signoff, or give --corner")
    from lowstack import corners

    if not options.folder:
        raise SystemExit("--corner needs --folder")
    folder = Path(options.folder).resolve()
    header = corners.write_setup(options.corner, folder)
    return header, leaf_netlist(folder / "cells.spice"), folder, header_vdd(header)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
