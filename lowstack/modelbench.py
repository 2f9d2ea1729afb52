"""Model bench: block simulations at the corner, the link model, training on it and the model's figures."""

import argparse
import os
import sys
from pathlib import Path

from lowstack import corners, modelblocks
from lowstack.link import NOMINAL, LinkModel

ROOT = Path(__file__).resolve().parent.parent
CLOCK_DUTY = 0.45
SEARCH_BITS = 2032
SEARCH_SEED = 1
POST_CODES = range(16)

# bits the lane bench compares at tt, so that the model's eye covers the same window
LANE_RUN_UI = 236
LANE_COMPARED = {"14db": 164, "4db": 189}


def duty_search(model, clock_duty):
    """Successive approximation on DCD_OUT, on 8'h55 then 8'hAA, as the RTL's duty loop does it."""
    found = {}
    for pattern in (0x55, 0xAA):
        code = 0
        for bit in range(4, -1, -1):
            code |= 1 << bit
            high = model.detector(code, clock_duty, pattern)
            up = not high if pattern == 0x55 else bool(high)
            if not up:
                code &= ~(1 << bit)
        found[pattern] = code
    trim = (found[0x55] + found[0xAA] + 1) >> 1
    failed = any(code in (0, 31) for code in found.values())
    return trim, failed, found


def preset_search(model, channel, trim, clock_duty, bits=SEARCH_BITS, seed=SEARCH_SEED):
    """Post code with the fewest margined far-end errors; a tie goes to the middle of the longest run."""
    counts = [model.far_end_errors(channel, code, trim, clock_duty, bits, seed) for code in POST_CODES]
    best = min(counts)
    runs, start = [], None
    for index, count in enumerate(counts + [None]):
        if count == best and start is None:
            start = index
        elif count != best and start is not None:
            runs.append((start, index - 1))
            start = None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    return POST_CODES[(first + last) // 2], counts


def train(model, folder, clock_duty=CLOCK_DUTY):
    """Codes from the RTL's training on the saved model when lowstack.training is present, else from the
    Python searches above, which follow the same rules."""
    try:
        from lowstack import training
    except ImportError:
        training = None
    if training is None:
        trim, failed, _ = duty_search(model, clock_duty)
        post14, _ = preset_search(model, "14db", trim, clock_duty)
        post4, _ = preset_search(model, "4db", trim, clock_duty)
        return {"trim": trim, "post_14db": post14, "post_4db": post4, "failed": failed, "rtl": False}

    path = Path(folder) / "model.json"
    model.save(path)
    long = training.train(str(path), "long", clock_duty, str(Path(folder) / "train_long"))
    short = training.train(str(path), "short", clock_duty, str(Path(folder) / "train_short"))
    if long["trim"] != short["trim"]:
        raise RuntimeError(f"the two trainings found trim codes {long['trim']} and {short['trim']}")
    return {"trim": long["trim"], "post_14db": long["post"], "post_4db": short["post"],
            "failed": long["failed"] or short["failed"], "rtl": True}


def figures(model, codes, clock_duty=CLOCK_DUTY):
    trim = codes["trim"]
    eye14, _ = model.time_eye("14db", codes["post_14db"], trim, clock_duty, LANE_RUN_UI, LANE_COMPARED["14db"])
    eye4, _ = model.time_eye("4db", codes["post_4db"], trim, clock_duty, LANE_RUN_UI, LANE_COMPARED["4db"])
    values = {
        "tj_eye_width_ui": model.tj_width("14db", codes["post_14db"], trim, clock_duty),
        "dj_4db_ui": model.dj("4db", codes["post_4db"], trim, clock_duty),
        "eye_width_14db_ui": eye14.width_ui,
        "eye_height_14db_mv": eye14.height_mv,
        "eye_width_4db_ui": eye4.width_ui,
        "eye_height_4db_mv": eye4.height_mv,
        "trim_code": trim,
        "trim_failed": int(codes["failed"]),
        "post_code_14db": codes["post_14db"],
        "post_code_4db": codes["post_4db"],
        "codes_from_rtl": int(codes["rtl"]),
        "even_duty_pct": 100 * model.even_duty(trim, clock_duty),
    }
    for name in ("coupling_loss_db", "coupling_edge_ps", "mux_current_ma", "mux_edge_ps", "clock_swing_v",
                 "gate_swing_v", "block_cpu_s"):
        values[name] = model.figures[name]
    values["output_capacitance_ff"] = model.output_capacitance_f * 1e15
    values["output_resistance_ohm"] = 1 / model.output_conductance_s
    values["main_tap_ma"] = model.main_unit_a * 52e3
    values["post_unit_ua"] = model.post_unit_a * 1e6
    return values


def dev_setup(corner, folder):
    """Corner header, start-up file and leaf netlist for a run outside signoff."""
    folder = Path(folder)
    header = corners.write_setup(corner, folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    netlist = folder / "cells.spice"
    cells = [cell for cell in modelblocks.LEAF_CELLS if (ROOT / "cells" / f"{cell}.sp").is_file()]
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in cells))
    return header, netlist


def write_nominal(folder):
    header, netlist = dev_setup("tt", folder)
    model = LinkModel.from_corner(header, netlist, folder)
    model.source = "generated by python3 -m lowstack.modelbench nominal: block simulations at tt, schematic"
    model.save(NOMINAL)
    return model


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "nominal"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--folder", help="run folder outside signoff")
    options = parser.parse_args(argv)

    if options.action == "nominal":
        model = write_nominal(options.folder or ROOT / "build/dev/model/nominal")
        print(f"wrote {NOMINAL} ({model.figures['block_cpu_s']:.0f} CPU s of block simulation)")
        return

    if options.corner:
        folder = Path(options.folder or ROOT / "build/dev/model" / options.corner)
        header, netlist = dev_setup(options.corner, folder)
    else:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff, or give --corner")

    model = LinkModel.from_corner(header, netlist, folder)
    model.save(Path(folder) / "model.json")
    codes = train(model, folder)
    if not codes["rtl"]:
        print("codes from the Python searches of lowstack/modelbench.py: lowstack.training is not present")
    for name, value in figures(model, codes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
