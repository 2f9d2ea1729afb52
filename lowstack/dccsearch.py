"""Replays a list of detector decisions through the dcc bench's own search (benches/dcc_search.ctl)."""

import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "dcc_search.ctl"
DECISIONS = 16

# timing of the replay deck: a 1 ns cycle, the strobe 4 cycles after each TRIM step for 2 cycles,
# DCD_EQ for 2 cycles, the 8'hAA byte 3 cycles after its first step
CYCLE, WAIT, STROBE, EQUALISE, PATTERN_DELAY = 1, 4, 2, 2, 3


def strobe_times():
    """The sixteen strobes of the search in ns, 8'h55 first, on the schedule of benches/dcc_search.ctl.

    Each trial starts on a TRIM step, strobes WAIT cycles later, and ends one cycle after its strobe.
    """
    span = (WAIT + STROBE + 1) * CYCLE
    return [index * span + WAIT * CYCLE for index in range(DECISIONS)]


def replay_deck(decisions, vdd=1.2):
    levels = [vdd if decision else 0.0 for decision in decisions]
    points = [(0.0, levels[0])]
    for strobe, level in zip(strobe_times(), levels):
        change = strobe + CYCLE / 2
        points += [(change - 0.1, points[-1][1]), (change, level)]
    pwl = " ".join(f"{time:.3f}n {level:.3f}" for time, level in points)
    trims = "\n".join(f"vtrim{bit} tsrc{bit} 0 dc 0\nrtrim{bit} tsrc{bit} trim{bit} 1k\nctrim{bit} trim{bit} 0 10f"
                      for bit in range(5))
    return f"""duty loop search on replayed decisions
.param vdd={vdd}
.csparam trim_level={{vdd}}
.csparam cycle={CYCLE}n
.csparam wait_cycles={WAIT}
.csparam equalise={EQUALISE}
.csparam strobe_cycles={STROBE}
.csparam pattern_delay={PATTERN_DELAY}
.csparam check_wait=0
.csparam settle={2 * CYCLE}n
.csparam window={CYCLE}n
.csparam swing=0.55
.csparam edge=60p
vsupply vdd 0 {{vdd}}
rsupply vdd 0 1k
{trims}
vstrobe strobe 0 pwl(0 0 1n 0)
rstrobe strobe 0 1k
vequalise equalise 0 pwl(0 0 1n 0)
requalise equalise 0 1k
vevenp even_p 0 pwl(0 0 1n 0)
revenp even_p 0 1k
vevenn even_n 0 pwl(0 0 1n 0)
revenn even_n 0 1k
vdcd dcd_out 0 pwl({pwl})
rdcd dcd_out 0 1meg
.include {SEARCH}
.control
echo code_55 = $&code_55
echo code_aa = $&code_aa
echo code = $&code
echo failed = $&failed
echo check_failed = $&check_failed
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
    """Run the search on `decisions` (sixteen DCD_OUT values, one a strobe, 8'h55 first) and return its figures."""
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

    The bench strobes on a fixed schedule and ignores those three answers, the RTL does not strobe.
    """
    decisions = list(decisions)
    if len(decisions) != DECISIONS:
        raise ValueError(f"{DECISIONS} decisions expected, got {len(decisions)}")
    kept = []
    for half, code in zip((decisions[:8], decisions[8:]), (code_55, code_aa)):
        kept += half if 0 < code < 31 else half[:5]
    return kept
