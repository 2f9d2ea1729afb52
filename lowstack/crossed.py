"""Each block's shortest bench once at every crossed corner, one run folder and one ngspice thread a worker."""

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lowstack.blocks import corners

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "crossed"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice's own error lines, not a figure such as "errors = 0"
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


@dataclass
class Bench:
    """A plain deck from benches/, run in its own folder, or a command that prints `name = number`.

    limits maps a figure to (min, max), either of which may be None; a figure named in limits
    that the run does not print counts as a failure.
    """
    block: str
    deck: str = ""
    post: list = field(default_factory=list)
    command: list = field(default_factory=list)
    limits: dict = field(default_factory=dict)


# add new blocks here
BENCHES = [
    Bench("divider", deck="benches/divider_load.sp", limits={"divider_current": (None, 2e-3)}),
    Bench("retimer latch", deck="benches/retimer_latch.sp",
          limits={"cml_ck_to_q_rise": (None, 100e-12), "cml_ck_to_q_fall": (None, 100e-12),
                  "latch_current": (None, 1.5e-3)}),
    Bench("latch tree", command=[sys.executable, "-m", "lowstack.margins", "--corner", "{corner}", "--folder", "{folder}"],
          limits={"setup_min_ps": (150, None), "hold_min_ps": (150, None), "order_errors": (None, 0)}),
    Bench("clock buffer and multiplexer", deck="benches/clock_mux.sp"),
    Bench("multiplexer data", deck="benches/mux_data.sp", limits={"errors": (None, 0)}),
    Bench("driver", deck="benches/driver.sp", post=[sys.executable, "-m", "lowstack.deemphasis", "{folder}"],
          limits={"deemph_max_db": (7, None), "deemph_step_max_db": (None, 1), "deemph_off_db": (None, 0.2),
                  "deemph_step_min_db": (0.1, None)}),
    Bench("multiplexer and driver, 4 dB", command=[sys.executable, "-m", "lowstack.muxdrv4", "--corner", "{corner}",
                                                   "--folder", "{folder}"],
          limits={"eye_height_mv": (200, None), "errors": (None, 0)}),
    Bench("gate trim", command=[sys.executable, "-m", "lowstack.dutytrim", "--corner", "{corner}", "--codes", "0", "16",
                                "31", "--folder", "{folder}"],
          limits={"range_low_pct": (4.5, None), "range_high_pct": (4.5, None)}),
    Bench("duty detector", deck="benches/dcc_detector.sp", limits={"ripple_mv": (None, 0.5), "settle_ns": (None, 60)}),
]


def localise(text):
    """Point a development deck's relative includes at the project and the kit, and give it the corner header."""
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = text.replace("../cells/", f"{ROOT / 'cells'}/")
    text = re.sub(r"^\.include\s+sg13g2_stdcell\.spice\s*$", f".include {stdcell}", text, flags=re.M)
    if not re.search(r"^\.include\s+header\.spice", text, flags=re.M):
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n{rest}"
    return text


def figures_from(text):
    """Figures printed as `name = number`; a bench that sweeps a code prints its first code first, and that one is kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def judge(bench, figures):
    """Names of the limits that the figures miss or lack."""
    misses = []
    for name, (low, high) in bench.limits.items():
        if name not in figures:
            misses.append(f"{name} missing")
        elif low is not None and figures[name] < low:
            misses.append(f"{name} {figures[name]:.4g} < {low:g}")
        elif high is not None and figures[name] > high:
            misses.append(f"{name} {figures[name]:.4g} > {high:g}")
    return misses


def one(job):
    index, corner = job
    bench = BENCHES[index]
    folder = TOP / corner / re.sub(r"\W+", "_", bench.block)
    folder.mkdir(parents=True, exist_ok=True)
    corners.write_setup(corner, folder)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    fill = lambda words: [word.format(corner=corner, folder=folder) for word in words]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log, status = "", "ok"
    try:
        if bench.deck:
            deck = folder / Path(bench.deck).name
            deck.write_text(localise((ROOT / bench.deck).read_text()))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                    env=environment)
            log = result.stdout + result.stderr
            bad = [line for line in log.splitlines() if ERROR.match(line)]
            if result.returncode != 0 or bad:
                status = "simulation failed"
            if bench.post and status == "ok":
                result = subprocess.run(fill(bench.post), cwd=ROOT, capture_output=True, text=True, env=environment)
                log += result.stdout + result.stderr
                if result.returncode != 0:
                    status = "measurement failed"
        else:
            result = subprocess.run(fill(bench.command), cwd=ROOT, capture_output=True, text=True, env=environment)
            log = result.stdout + result.stderr
            if result.returncode != 0:
                status = "bench failed"
    except OSError as error:
        log, status = str(error), "could not start"
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(log)
    figures = figures_from(log)
    misses = judge(bench, figures)
    if not figures and status == "ok":
        status = "no figures"
    if misses and status == "ok":
        status = "misses: " + "; ".join(misses)
    return dict(block=bench.block, corner=corner, status=status, figures=figures,
                cpu_s=used.ru_utime - started.ru_utime, folder=str(folder.relative_to(ROOT)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--corner", action="append", choices=sorted(corners.CROSSED),
                        help="run only these crossed corners (default: all)")
    parser.add_argument("--block", action="append", help="run only these blocks (default: all)")
    parser.add_argument("--keep", action="store_true",
                        help="keep the rows of build/crossed/results.csv that this run does not repeat")
    options = parser.parse_args()
    if options.workers < 1:
        raise SystemExit("--workers must be at least 1")

    names = options.corner or list(corners.CROSSED)
    chosen = [index for index, bench in enumerate(BENCHES) if not options.block or bench.block in options.block]
    if options.block and len(chosen) != len(options.block):
        raise SystemExit(f"unknown block in {options.block}; blocks are {[bench.block for bench in BENCHES]}")
    jobs = [(index, corner) for corner in names for index in chosen]
    started = time.time()
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        rows = list(pool.map(one, jobs))

    TOP.mkdir(parents=True, exist_ok=True)
    kept = read_results(TOP / "results.csv") if options.keep else {}
    for row in rows:
        kept[(row["block"], row["corner"])] = row
    write_results(TOP, [kept[key] for key in sorted(kept, key=order)])
    print(f"wall time {time.time() - started:.0f} s; results in {TOP / 'results.csv'}")
    return 0 if all(row["status"] == "ok" for row in rows) else 1


def order(key):
    blocks = [bench.block for bench in BENCHES]
    names = list(corners.CROSSED)
    block, corner = key
    return (names.index(corner) if corner in names else len(names), blocks.index(block) if block in blocks else len(blocks))


def read_results(path):
    """Rows of an earlier results.csv by (block, corner), so that a partial run can add to it."""
    rows = {}
    if not Path(path).is_file():
        return rows
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            row = rows.setdefault((line["block"], line["corner"]), dict(
                block=line["block"], corner=line["corner"], status=line["status"], figures={},
                cpu_s=float(line["cpu_s"]), folder=line["folder"]))
            if line["figure"]:
                row["figures"][line["figure"]] = float(line["value"])
    return rows


def write_results(top, rows):
    with open(top / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "corner", "figure", "value", "status", "cpu_s", "folder"])
        for row in rows:
            for name, value in sorted(row["figures"].items()) or [("", "")]:
                writer.writerow([row["block"], row["corner"], name, value, row["status"], f"{row['cpu_s']:.0f}",
                                 row["folder"]])
    limits = {bench.block: bench.limits for bench in BENCHES}
    table = ["| Block | Corner | Status | CPU s | Limited figures |", "|---|---|---|---|---|"]
    for row in rows:
        limited = ", ".join(f"{name} {row['figures'][name]:.4g}" for name in limits.get(row["block"], {})
                            if name in row["figures"])
        table.append(f"| {row['block']} | {row['corner']} | {row['status']} | {row['cpu_s']:.0f} | {limited} |")
    (top / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    sys.exit(main())
