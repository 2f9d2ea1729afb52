"""Short code sweeps of the transistor lane at one corner, one run folder and one ngspice thread a code."""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lowstack import lanebench
from lowstack.blocks import corners

CELLS = ["bias", "replica_servo", "clock_buffer", "gate_trim", "clock_coupling", "mux_core", "divider", "cmos_latch", "cml_latch",
         "tail_dac", "driver", "pad", "duty_detector"]


def leaf_netlist(path):
    text = [(lanebench.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS]
    path.write_text("\n".join(text))
    return path


def one(job):
    bench, corner, code_name, code, folder = job
    folder = Path(folder)
    header = corners.write_setup(corner, folder)
    netlist = leaf_netlist(folder / "cells.spice")
    os.chdir(folder)
    os.environ["SIGNOFF_CORNER"] = corner
    try:
        figures = lanebench.run(bench, header, netlist, folder, corners.CORNERS[corner]["vdd"], **{code_name: code})
    except Exception as error:
        return dict(code=code, failure=str(error).splitlines()[0])
    return dict(code=code, **figures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(lanebench.BENCHES))
    parser.add_argument("code", choices=["post", "trim"])
    parser.add_argument("values", type=int, nargs="+")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args()

    top = lanebench.ROOT / "build" / "sweep" / f"{options.bench}_{options.code}_{options.corner}"
    jobs = [(options.bench, options.corner, options.code, value, str(top / f"{options.code}{value}"))
            for value in options.values]
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(one, jobs))

    names = ["code", "errors", "bits", "eye_width_ui", "eye_height_mv", "latency_ui", "power_mw", "failure"]
    writer = csv.DictWriter(sys.stdout, names, extrasaction="ignore")
    writer.writeheader()
    writer.writerows(rows)
    with open(top / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, names, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return 0 if all("failure" not in row for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
