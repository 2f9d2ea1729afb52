"""Logic bench: the cocotb cases around the nominal link model, then the Icarus reset test."""

import os
import re
import sys
from pathlib import Path

from lowstack import training
from lowstack.model.link import LinkModel

CASES = training.ROOT / "tests" / "logic"

# cases that fail on the present RTL, kept in and printed, and left out of the failure count
MISSES = {}


def outputs():
    """Output ports of the RTL's top level, read from its source."""
    text = (training.RTL / f"{training.TOPLEVEL}.sv").read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, flags=re.MULTILINE)
    if not names:
        raise RuntimeError(f"no output ports found in {training.TOPLEVEL}.sv")
    return names


def tally(cases, misses=MISSES):
    """(failed, missed, passing misses) from [(name, passed)]; a listed case that fails is a miss."""
    failed = [name for name, passed in cases if not passed and name not in misses]
    missed = [name for name, passed in cases if not passed and name in misses]
    passing = [name for name, passed in cases if passed and name in misses]
    absent = sorted(set(misses) - {name for name, _ in cases})
    if absent:
        raise RuntimeError(f"listed misses not run: {', '.join(absent)}")
    return failed, missed, passing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", training.ROOT / "build" / "dev" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / "nominal_model.json"
    LinkModel.nominal().save(model_path)
    build_dir = folder / "sim_build"
    training.build(build_dir)

    environment = {"LOGIC_MODEL": str(model_path), "LOGIC_TRACES": str(folder / "traces")}
    results = training.run(folder / "cases", "logic_cases", environment, python_paths=[CASES], build_dir=build_dir)
    cases = training.read_results(results)
    failed, missed, passing = tally(cases)

    unknown = []
    for port in outputs():
        results = training.run(folder / "reset" / port, "logic_reset", {"RESET_PORT": port}, python_paths=[CASES], build_dir=build_dir)
        verdicts = training.read_results(results)
        if len(verdicts) != 1:
            raise RuntimeError(f"reset test for {port}: {len(verdicts)} results, expected 1")
        if not verdicts[0][1]:
            unknown.append(port)

    for name in failed:
        print(f"failed case: {name}", file=sys.stderr)
    for name in missed:
        print(f"listed miss: {name}: {MISSES[name]}", file=sys.stderr)
    for name in passing:
        print(f"listed miss now passes: {name}", file=sys.stderr)
    for port in unknown:
        print(f"unknown after reset: {port}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    print(f"listed_misses = {len(missed)}")
    print(f"reset_unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
