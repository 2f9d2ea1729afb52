"""Minutes of each bench of a signoff run, from its run folders, for the README's bench table."""

import argparse
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# signoff's time-out of a run whose bench gives no minutes
DEFAULT_MINUTES = 30

# signoff writes a run's command line beside its log before the run starts
COMMANDS = ("run.log.cmd", "command.log.cmd")


@dataclass
class Bench:
    name: str
    timeout: float
    runs: list = field(default_factory=list)

    @property
    def total(self):
        return sum(minutes for _, minutes in self.runs)

    @property
    def longest(self):
        return max(self.runs, key=lambda run: run[1])


def run_minutes(folder):
    """Minutes from the first file that signoff wrote into a run folder to the last file that the run wrote."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not any((folder / name[:-4]).is_file() for name in COMMANDS):
        raise ValueError(f"{folder}: the run wrote no log")
    return (max(times) - min(times)) / 60


def run_folders(spec):
    """{bench: [(where, folder)]} for every folder under spec/BENCH/CORNER that holds a run's command line."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for command in sorted(bench.rglob("*.log.cmd")):
            if command.name not in COMMANDS:
                continue
            where = "/".join(command.parent.relative_to(bench).parts)
            if not where:
                raise ValueError(f"{command}: a run's command line must sit in a corner's folder")
            found.setdefault(bench.name, []).append((where, command.parent))
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            if not any(command.name in COMMANDS for command in corner.rglob("*.log.cmd")):
                raise ValueError(f"{corner}: no run in this folder")
    return found


def timeouts(config):
    """{bench: minutes} of a configuration, with signoff's default where a bench gives none."""
    data = tomllib.loads(Path(config).read_text())
    return {bench["name"]: float(bench.get("minutes", DEFAULT_MINUTES)) for bench in data.get("bench", [])}


def collect(out, config):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no spec folder, so the configuration's benches did not run there")
    limits = timeouts(config)
    benches = []
    for name, folders in run_folders(spec).items():
        if name not in limits:
            raise SystemExit(f"{spec / name}: no bench of that name in {config}")
        bench = Bench(name, limits[name])
        bench.runs = [(where, run_minutes(folder)) for where, folder in folders]
        benches.append(bench)
    if not benches:
        raise SystemExit(f"{spec}: no run folders")
    return benches


def table(benches):
    lines = ["| Bench | Runs | Minutes, all runs | Longest run | Minutes | Time-out | Within half |",
             "|---|---|---|---|---|---|---|"]
    for bench in benches:
        where, longest = bench.longest
        lines.append(f"| {bench.name} | {len(bench.runs)} | {bench.total:.1f} | {where} | {longest:.1f} | "
                     f"{bench.timeout:g} | {'yes' if longest <= bench.timeout / 2 else 'no'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration, for each bench's time-out")
    parser.add_argument("out", help="the run's folder, build/signoff/NAME")
    options = parser.parse_args()
    benches = collect(options.out, options.config)
    print(table(benches))
    print(f"\nall runs: {sum(bench.total for bench in benches):.1f} minutes")


if __name__ == "__main__":
    main()
