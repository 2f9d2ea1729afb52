"""Each block's shortest bench once at every crossed corner, one run folder and one ngspice thread a worker."""

import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lowstack.blocks import corners

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "crossed"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice's own error lines, not a figure such as "errors = 0"; a stop and resume in .control
# interrupts a transient on purpose, so only an interruption due to an error counts
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|unknown model type|unable to find definition of model|"
                   r"could not find include file|interrupted due to error|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
                   r"too (few|many) parameters for subcircuit", re.I)
INCLUDE = re.compile(r"^\.(?:include|inc|lib)\s+(\S+)", re.I | re.M)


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


def rows(config, *names):
    """Bounds of named [[spec]] rows of a signoff configuration and its includes, by the figure's own name.

    Two rows on one figure give the tighter bound of each side.
    """
    specs = {}
    pending = [ROOT / "signoff" / f"{config}.toml"]
    while pending:
        with open(pending.pop(), "rb") as handle:
            table = tomllib.load(handle)
        included = table.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for spec in table.get("spec", []):
            specs[spec["name"]] = spec
    limits = {}
    for name in names:
        if name not in specs:
            raise KeyError(f"signoff/{config}.toml holds no row {name}")
        spec = specs[name]
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"row {name} has no bound")
        figure = spec["figure"].split(".", 1)[1]
        low, high = limits.get(figure, (None, None))
        if "min" in spec:
            low = spec["min"] if low is None else max(low, spec["min"])
        if "max" in spec:
            high = spec["max"] if high is None else min(high, spec["max"])
        limits[figure] = (low, high)
    return limits


def module(name, *words):
    return [sys.executable, "-m", name, "--corner", "{corner}", "--folder", "{folder}", *words]


# add new blocks here
BENCHES = [
    Bench("divider", deck="benches/divider_load.sp", limits={"divider_current": (None, 2e-3)}),
    Bench("retimer latch", deck="benches/retimer_latch.sp",
          limits={"cml_ck_to_q_rise": (None, 100e-12), "cml_ck_to_q_fall": (None, 100e-12),
                  "latch_current": (None, 1.5e-3)}),
    Bench("latch tree", command=module("lowstack.margins"),
          limits={**rows("lane", "margin_setup", "margin_hold", "margin_late_hold"), "order_errors": (None, 0)}),

    # no limit of its own: its figures must be printed, and are reported
    Bench("clock buffer and multiplexer", deck="benches/clock_mux.sp",
          limits={name: (None, None) for name in ("ck_amp", "g_amp", "out_rise", "mux_ma", "buffer_ma")}),
    Bench("multiplexer data", deck="benches/mux_data.sp", limits={"errors": (None, 0)}),
    Bench("driver", deck="benches/driver.sp", post=[sys.executable, "-m", "lowstack.deemphasis", "{folder}"],
          limits=rows("lane", "driver_deemphasis_range", "driver_deemphasis_reach", "driver_deemphasis_step",
                      "driver_deemphasis_off", "driver_deemphasis_monotonic", "tx_launch_swing")),
    Bench("multiplexer and driver, 4 dB", command=module("lowstack.muxdrv4"),
          limits={**rows("lane", "muxdrv_4db_eye_height", "muxdrv_4db_half_swing_eye_height",
                         "muxdrv_4db_post_errors", "muxdrv_4db_post_delay"),
                  "errors": (None, 0), "errors_half_swing": (None, 0)}),
    Bench("gate trim", command=module("lowstack.dutytrim", "--codes", "0", "16", "31"),
          limits={"range_low_pct": (4.5, None), "range_high_pct": (4.5, None)}),
    Bench("duty detector", deck="benches/dcc_detector.sp", limits=rows("leaves", "detector_ripple", "detector_settling")),
    Bench("post step", command=module("lowstack.poststep"), limits=rows("lane", "post_step_vbn", "post_step_clock_swing")),
    Bench("replica servo", deck="benches/servo_current.sp", limits=rows("leaves", "servo_mux_current", "servo_settling")),
    Bench("tail DAC", deck="benches/tail_dac_dnl.sp", post=[sys.executable, "-m", "lowstack.dacstep", "{folder}"],
          limits=rows("output", "tail_dac_dnl")),
]


def localise(text, home=ROOT / "benches"):
    """Point a development deck's relative includes at the project and the kit, and give it the corner header.

    home is the deck's own folder: a file beside the deck that it includes by its bare name (a control
    file such as cpu_seconds.ctl) is named by its full path, since the deck runs in a folder of its own.
    """
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = re.sub(r"^(\.include\s+)\.\./", lambda match: f"{match.group(1)}{ROOT}/", text, flags=re.M | re.I)
    beside = lambda match: (f"{match.group(1)}{Path(home) / match.group(2)}" if (Path(home) / match.group(2)).is_file()
                            else match.group(0))
    text = re.sub(r"^(\.include\s+)([^\s/\\\"']+)\s*$", beside, text, flags=re.M | re.I)
    text = re.sub(r"^\.include\s+sg13g2_stdcell\.spice\s*$", f".include {stdcell}", text, flags=re.M)
    if not re.search(r"^\.include\s+header\.spice", text, flags=re.M):
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n{rest}"
    return text


def missing_includes(text, folder):
    """Files that a deck includes and that do not exist, relative paths taken from its run folder."""
    return [name for name in INCLUDE.findall(text) if not (Path(folder) / name.strip("\"'")).is_file()]


def init_problem(folder):
    """Why the run folder's ngspice init cannot load the kit's models, or None when it can."""
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        return f"no {path}"
    loaded = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "osdi":
            model = Path(words[1].strip("'\""))
            if not model.is_file():
                return f"{path} loads {model}, which does not exist"
            loaded.append(model.name)
    lacking = [name for name in corners.NEEDED_OSDI if name not in loaded]
    if lacking:
        return f"{path} does not load {', '.join(lacking)}"
    return None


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
    row = dict(block=bench.block, corner=corner, status="ok", figures={}, cpu_s=0.0,
               folder=str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log, row["status"] = run(bench, corner, folder)
    except Exception as error:
        log, row["status"] = f"{type(error).__name__}: {error}", f"could not run: {type(error).__name__}"
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    row["cpu_s"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    if folder.is_dir():
        (folder / "run.log").write_text(log)
    row["figures"] = figures_from(log)
    misses = judge(bench, row["figures"])
    if row["status"] == "ok" and not row["figures"]:
        row["status"] = "no figures"
    elif row["status"] == "ok" and misses:
        row["status"] = "misses: " + "; ".join(misses)
    return row


def run(bench, corner, folder):
    """One bench at one corner in its folder: the log and "ok", or why it failed.

    The folder's .spiceinit is named by SPICE_USERINIT_DIR as well, because ngspice reads it only from
    its working folder otherwise, and a command bench may run ngspice in a folder of its own.
    """
    # a file left by an earlier run must not stand in for one that this run failed to write
    shutil.rmtree(folder, ignore_errors=True)
    corners.write_setup(corner, folder)
    problem = init_problem(folder)
    if problem:
        return problem, "no ngspice init"
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    fill = lambda words: [word.format(corner=corner, folder=folder) for word in words]

    if not bench.deck:
        result = subprocess.run(fill(bench.command), cwd=ROOT, capture_output=True, text=True, env=environment)
        return result.stdout + result.stderr, "ok" if result.returncode == 0 else "bench failed"

    deck = folder / Path(bench.deck).name
    deck.write_text(localise((ROOT / bench.deck).read_text(), (ROOT / bench.deck).parent))
    lacking = missing_includes(deck.read_text(), folder)
    if lacking:
        return "missing: " + " ".join(lacking), "missing include"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    if result.returncode != 0 or any(ERROR.search(line) for line in log.splitlines()):
        return log, "simulation failed"
    if bench.post:
        result = subprocess.run(fill(bench.post), cwd=ROOT, capture_output=True, text=True, env=environment)
        log += result.stdout + result.stderr
        if result.returncode != 0:
            return log, "measurement failed"
    return log, "ok"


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
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"commit {revision()}, {len(rows)} runs, {len(failed)} failed, "
          f"{sum(row['cpu_s'] for row in rows) / 60:.1f} CPU minutes, wall time {time.time() - started:.0f} s; "
          f"results in {TOP / 'results.csv'}")
    return 1 if failed else 0


def revision():
    """The tree's commit, marked when it has changes that are not committed."""
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                            text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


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
    table.append("")
    table.append(f"Commit {revision()}, {sum(row['cpu_s'] for row in rows) / 60:.1f} CPU minutes over {len(rows)} runs.")
    (top / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    sys.exit(main())
