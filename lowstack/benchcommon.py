"""Lane run lengths, the training call, and the signoff or corner set-up that the benches share."""

import argparse
import os
from pathlib import Path

from lowstack import training
from lowstack.blocks import corners
from lowstack.blocks.timing import CLOCK_DUTY, progress

# lane run start-up
RESET_RELEASE = 3.0e-9

# Bits are compared from the measured latency plus the channel's pulse span to the run's end, so a
# run's length in UI grows with the channel's delay. Each length gives 136 bits at the latency that
# the lanes show at every corner: the 127 of a PRBS7 period, 8 for a handoff that takes one CK312
# word later, and 1 for the sampling phase.
LANE_RUN_UI = {"4db": 181, "14db": 206, "20db": 224}


def train_mode(model, folder, mode, clock_duty=CLOCK_DUTY, channel=None):
    """The RTL's bring-up in Icarus on the saved model, in mode "short", "long" or "auto"."""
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
    parser.add_argument("--corner", help="run outside signoff at this corner of lowstack/blocks/corners.py")
    parser.add_argument("--folder", help="run folder for a run outside signoff")
    return parser


def bench_environment(options, leaf_netlist):
    """Header, netlist, folder and supply from signoff, or from lowstack/blocks/corners.py with --corner."""
    if not options.corner:
        return signoff_environment("run this bench through signoff, or give --corner")

    if not options.folder:
        raise SystemExit("--corner needs --folder")
    folder = Path(options.folder).resolve()
    header = corners.write_setup(options.corner, folder)

    # the bench may run ngspice in a subfolder, where the folder's own .spiceinit is not read
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return header, leaf_netlist(folder / "cells.spice"), folder, header_vdd(header)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
