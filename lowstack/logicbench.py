"""Logic bench: the cocotb cases around the nominal link model, then the Icarus reset test."""

import os
import re
import sys
from pathlib import Path

from lowstack import training

CASES = training.ROOT / "tests" / "logic"


def outputs():
    """Output ports of the RTL's top level, read from its source."""
    text = (training.RTL / f"{training.TOPLEVEL}.sv").read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, flags=re.MULTILINE)
    if not names:
        raise RuntimeError(f"no output ports found in {training.TOPLEVEL}.sv")
    return names


def main():
    from lowstack.link import LinkModel

    folder = Path(os.environ.get("SIGNOFF_DIR", training.ROOT / "build" / "dev" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / "nominal_model.json"
    LinkModel.nominal().save(model_path)
    build_dir = folder / "sim_build"
    training.build(build_dir)

    environment = {"LOGIC_MODEL": str(model_path), "LOGIC_TRACES": str(folder / "traces")}
    results = training.run(folder / "cases", "logic_cases", environment, python_paths=[CASES], build_dir=build_dir)
    cases = training.read_results(results)
    failed = [name for name, passed in cases if not passed]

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
    for port in unknown:
        print(f"unknown after reset: {port}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
