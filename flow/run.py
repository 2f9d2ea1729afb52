#!/usr/bin/env python3
"""Lane logic through the stock OpenROAD flow, then timed on its routed result one corner at a time."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
DERATE_PCT = 5
SECTIONS = ("annotation", "setup", "hold", "d_max", "d_min")
STAGE_FOLDERS = ("logs", "objects", "reports", "results", "sta")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"


class ReportError(Exception):
    pass


# report parsing

def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (\w+)", line.strip())
        if heading:
            name = heading[1]
            found[name] = []
        elif name:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ReportError(f"report sections missing: {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def paths(text):
    found = re.split(r"(?m)^Startpoint:", text)[1:]
    if not found:
        raise ReportError("no timing path in the report")
    return found


def path_values(text, label, what):
    values = []
    for path in paths(text):
        found = re.search(rf"(?m)^\s*({NUMBER})\s+{label}", path)
        if not found:
            raise ReportError(f"a timing path without {what}")
        values.append(float(found[1]))
    return values


def worst_slack(text):
    return min(path_values(text, r"slack \((?:MET|VIOLATED)\)", "a slack line"))


def arrivals(text):
    # each path gives its arrival twice, the second time negated in the slack sum
    return path_values(text, "data arrival time", "a data arrival time")


def unannotated(text):
    # the tree builder's dummy loads (clkload*) drive nothing, so they have no parasitics
    counts = re.findall(r"(?m)^Found (\d+) (unannotated|partially unannotated) drivers\.", text)
    if [kind for _, kind in counts] != ["unannotated", "partially unannotated"]:
        raise ReportError("no parasitic annotation summary")
    pins = [line.split()[0] for line in text.splitlines() if line.startswith(" ") and line.strip()]
    if len(pins) != sum(int(count) for count, _ in counts):
        raise ReportError("the parasitic annotation report does not list every driver it counts")
    return [pin for pin in pins if not pin.startswith("clkload")]


def derate_pct(sdc):
    lines = re.findall(r"(?m)^set_timing_derate\b.*$", sdc)
    sides, margins = set(), []
    for line in lines:
        derate = re.fullmatch(rf"set_timing_derate\s+-(early|late)\s+({NUMBER})", line.strip())
        if not derate:
            raise ReportError(f"derate not understood: {line.strip()}")
        factor = float(derate[2])
        sides.add(derate[1])
        margins.append(1.0 - factor if derate[1] == "early" else factor - 1.0)
    if sides != {"early", "late"}:
        raise ReportError("the constraints as applied hold no early and late derate")
    return round(100.0 * min(margins), 6)


def route_violations(metrics, drc_report):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"no {key} in the routing metrics")
    count = int(metrics[key])
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if listed != count:
        raise ReportError(f"the routing metrics count {count} violations and the DRC report lists {listed}")
    return count


def elapsed_seconds(log):
    times = re.findall(r"Elapsed time: ([\d:.]+)\[h:\]min:sec", log)
    if len(times) != 1:
        raise ReportError(f"{len(times)} elapsed times in one stage log")
    seconds = 0.0
    for part in times[0].split(":"):
        seconds = 60.0 * seconds + float(part)
    return seconds


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"no {key} in the final metrics")
    return metrics[key]


# flow and timing

def make(work, *arguments, **options):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name the OpenROAD flow folder")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    return subprocess.run(command, check=True, **options)


def variables(work, *names):
    printed = make(work, "-s", "--no-print-directory", *(f"print-{name}" for name in names),
                   capture_output=True, text=True).stdout
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", printed))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise ReportError(f"the flow sets no {', '.join(missing)}")
    return found


def run_flow(work):
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as output:
        try:
            make(work, "finish", stdout=output, stderr=subprocess.STDOUT)
        except subprocess.CalledProcessError as error:
            raise ReportError(f"the flow stopped with code {error.returncode}, see {log}") from None


def time_corner(corner, setting, work):
    folder = work / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    report, constraints, log = (folder / f"{corner}{suffix}" for suffix in (".rpt", ".sdc", ".log"))
    report.unlink(missing_ok=True)
    constraints.unlink(missing_ok=True)
    results = Path(setting["RESULTS_DIR"])
    environment = os.environ | {
        "STA_CORNER": corner,
        "STA_LIBERTY": setting[f"{corner.upper()}_LIB_FILES"],
        "STA_ODB": str(results / "6_final.odb"),
        "STA_SPEF": str(results / "6_final.spef"),
        "STA_SDC": setting["SDC_FILE"],
        "STA_DERATE_PCT": str(DERATE_PCT),
        "STA_OUT": str(folder),
    }
    command = [setting["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit",
               "-threads", setting["NUM_CORES"], str(FLOW / "sta.tcl")]
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise ReportError(f"OpenSTA at the {corner} corner stopped with code {done.returncode}, see {log}")
    return report.read_text(), constraints.read_text()


def measure(work):
    setting = variables(work, "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "OPENROAD_EXE",
                        "NUM_CORES", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))
    logs, reports = Path(setting["LOG_DIR"]), Path(setting["REPORTS_DIR"])
    routed = json.loads((logs / "5_2_route.json").read_text())
    figures = {"route_violations": route_violations(routed, (reports / "5_route_drc.rpt").read_text())}

    derates, earliest, latest = [], {}, {}
    for corner in CORNERS:
        text, constraints = time_corner(corner, setting, work)
        part = sections(text)
        bare = unannotated(part["annotation"])
        if bare:
            raise ReportError(f"no parasitics at the {corner} corner on {', '.join(bare[:5])}")
        figures[f"{corner}_setup_slack_ns"] = worst_slack(part["setup"])
        figures[f"{corner}_hold_slack_ns"] = worst_slack(part["hold"])
        earliest[corner] = min(arrivals(part["d_min"]))
        latest[corner] = max(arrivals(part["d_max"]))
        derates.append(derate_pct(constraints))

    figures["derate_pct"] = min(derates)
    for corner in CORNERS:
        figures[f"{corner}_d_arrival_min_ns"] = earliest[corner]
        figures[f"{corner}_d_arrival_max_ns"] = latest[corner]
    figures["d_arrival_min_ns"] = min(earliest.values())
    figures["d_arrival_max_ns"] = max(latest.values())

    final = json.loads((logs / "6_report.json").read_text())
    figures["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))
    figures["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    figures["die_area_um2"] = metric(final, "finish__design__die__area")
    stages = sorted(logs.glob("*.log"))
    if not stages:
        raise ReportError(f"no stage logs in {logs}")
    figures["flow_seconds"] = round(sum(elapsed_seconds(stage.read_text()) for stage in stages), 1)
    return figures


def printed(value):
    if isinstance(value, float):
        return f"{value:.4f}".rstrip("0").rstrip(".")
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    parser.add_argument("--sta-only", action="store_true", help="time the routed result already in the work folder")
    arguments = parser.parse_args(argv)
    work = arguments.work.resolve()
    try:
        if not arguments.sta_only:
            run_flow(work)
        figures = measure(work)
    except (ReportError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {printed(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
