"""Replays a list of detector decisions through the dcc bench's own search (benches/dcc_search.ctl)."""

import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "dcc_search.ctl"
DECISIONS = 14

# timing of the replay deck, in ns: the wait before each bit's strobe, and the read after it
WAITS, READ = {4: 12, 3: 10, 2: 8, 1: 6, 0: 5}, 2


def strobe_times():
    """The fourteen strobes of the search, 8'h55 first, on the same schedule as benches/dcc_search.ctl.

    Each byte has five search strobes and then two checks, each check wait1 after the last reading.
    """
    times, reading = [], 0.0
    for _ in range(2):
        for bit in (4, 3, 2, 1, 0, 1, 1):
            times.append(reading + WAITS[bit])
            reading = times[-1] + READ
    return times


def replay_deck(decisions, vdd=1.2):
    levels = [vdd if decision else 0.0 for decision in decisions]
    points = [(0.0, levels[0])]
    for strobe, level in zip(strobe_times(), levels):
        change = strobe + READ / 2
        points += [(change - 0.1, points[-1][1]), (change, level)]
    pwl = " ".join(f"{time:.3f}n {level:.3f}" for time, level in points)
    stop = strobe_times()[-1] + 2 * READ
    trims = "\n".join(f"vtrim{bit} tsrc{bit} 0 dc 0\nrtrim{bit} tsrc{bit} trim{bit} 1k\nctrim{bit} trim{bit} 0 10f"
                      for bit in range(5))
    waits = "\n".join(f".csparam wait{bit}={wait}n" for bit, wait in WAITS.items())
    return f"""duty loop search on replayed decisions
.param vdd={vdd}
.csparam trim_level={{vdd}}
{waits}
.csparam read={READ}n
.csparam stop={stop}n
vsupply vdd 0 {{vdd}}
rsupply vdd 0 1k
{trims}
vdcd dcd_out 0 pwl({pwl})
rdcd dcd_out 0 1meg
.include {SEARCH}
.control
echo code_55 = $&code_55
echo code_aa = $&code_aa
echo code = $&code
echo failed = $&failed
echo check_failed = $&check_failed
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let value = trials[$index]
  echo trial = $&value
end
.endc
.end
"""


def parse(log):
    """Codes, flag and trial codes from the replay's log; any missing figure is an error."""
    figures = {}
    for name in ("code_55", "code_aa", "code", "failed", "check_failed"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"search replay printed {len(found)} values of {name}")
        figures[name] = int(round(float(found[0])))
    trials = [int(round(float(value))) for value in re.findall(r"^trial = (\S+)\s*$", log, re.MULTILINE)]
    if len(trials) != DECISIONS:
        raise RuntimeError(f"search replay printed {len(trials)} trial codes, {DECISIONS} expected")
    figures["trials"] = trials
    return figures


def replay(decisions, folder=None):
    """Run the search on `decisions` (fourteen DCD_OUT values, one a strobe, 8'h55 first) and return its figures."""
    decisions = [int(decision) for decision in decisions]
    if len(decisions) != DECISIONS or any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"{DECISIONS} decisions of 0 or 1 expected, got {decisions}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "replay.sp").write_text(replay_deck(decisions))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        log = result.stdout + result.stderr
        (folder / "replay.log").write_text(log)
        errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
        if result.returncode != 0 or errors:
            raise RuntimeError("search replay failed:\n" + "\n".join(errors or log.splitlines()[-20:]))
        return parse(log)


def run_search(decisions):
    """(code_55, code_AA, code, end of range, check failed) that the bench's search reaches on these decisions."""
    figures = replay(decisions)
    return (figures["code_55"], figures["code_aa"], figures["code"], bool(figures["failed"]),
            bool(figures["check_failed"]))


def consumed(decisions, code_55, code_aa):
    """The decisions that a search which skips the checks of a result at 0 or 31 reads, in order.

    The bench strobes on a fixed schedule and ignores those two answers, the RTL does not strobe.
    """
    decisions = list(decisions)
    if len(decisions) != DECISIONS:
        raise ValueError(f"{DECISIONS} decisions expected, got {len(decisions)}")
    kept = []
    for half, code in zip((decisions[:7], decisions[7:]), (code_55, code_aa)):
        kept += half if 0 < code < 31 else half[:5]
    return kept
