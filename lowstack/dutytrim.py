"""Even UI share at the driver output against trim code, from the dcc bench's circuit at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lowstack import evenodd, sweep
from lowstack.blocks import corners
from lowstack.model.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dcc.sp"

# each code runs from its own operating point; the coupling networks re-centre the clock
# within about four of their 5 ns time constants, so the window starts at 20 ns
SETTLE = 20e-9
WINDOW = 4.8e-9
CLOCK_CURRENTS = "@n.xmux_main.xck0.nsg13_lv_nmos[ids] @n.xmux_main.xck1.nsg13_lv_nmos[ids]"


def circuit(header, netlist, clock_duty):
    """The dcc bench's circuit with the corner's header and cells, without its search and windows."""
    text = DECK.read_text()
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    lines = [line for line in text.splitlines()[1:]
             if not re.match(r"(?i)\s*\.(include|end)\b", line) and not line.startswith(".csparam")]
    body = "\n".join(lines)
    return f"""trim sweep on the dcc bench's circuit
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'retimer.sp'}
{body}
.param clk_duty={clock_duty}
"""


def sweep_deck(header, netlist, clock_duty, codes, vdd):
    stop = SETTLE + WINDOW
    steps = []
    for code in codes:
        steps.append("\n".join(f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)))
        steps.append(f"tran 2p {stop:.4e} 0 10p")
        steps.append(f"wrdata trim{code}.dat v(txp)-v(txn) {CLOCK_CURRENTS}")
    control = "\n".join([f"save v(txp) v(txn) {CLOCK_CURRENTS}"] + steps)
    return circuit(header, netlist, clock_duty) + f"""
.control
set wr_singlescale
option numdgt=12
{control}
.endc
.end
"""


def duty_vs_code(header, netlist, folder, codes, clock_duty, vdd=None):
    """{code: even UI share at the driver output (0.5 is balanced)} for the training byte 8'h55."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD") or _header_vdd(header))
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 31 for code in codes):
        raise ValueError(f"trim codes must lie in 0 to 31, got {codes}")
    for code in codes:
        (folder / f"trim{code}.dat").unlink(missing_ok=True)
    (folder / "trim.sp").write_text(sweep_deck(header, netlist, clock_duty, codes, vdd))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line or "aborted" in line]
    if result.returncode != 0 or errors:
        raise RuntimeError("trim sweep failed:\n" + "\n".join(errors[:10] or log.splitlines()[-10:]))
    shares = {}
    for code in codes:
        path = folder / f"trim{code}.dat"
        if not path.is_file():
            raise RuntimeError(f"trim sweep wrote no waveform for code {code}")
        time, values = read_wrdata(path, single_scale=True)
        mismatch = evenodd.even_odd(time, values[:, 0], SETTLE, SETTLE + WINDOW, 0x55)
        shares[code] = 0.5 + mismatch / 4
    return shares


def end_figures(folder, code):
    """Even and odd levels at the driver output and the clock transistors' least current, for one swept code."""
    time, values = read_wrdata(Path(folder) / f"trim{code}.dat", single_scale=True)
    if values.shape[1] != 3:
        raise RuntimeError(f"trim{code}.dat holds {values.shape[1]} vectors, 3 expected")
    keep = (time >= SETTLE) & (time <= SETTLE + WINDOW)
    tx, clock_even, clock_odd = values[keep].T
    return dict(even_level_mv=1e3 * np.percentile(tx, 99), odd_level_mv=-1e3 * np.percentile(tx, 1),
                clock_off_na=1e9 * min(clock_even.min(), clock_odd.min()))


def _header_vdd(header):
    found = re.findall(r"(?m)^\.param vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise RuntimeError(f"{header} sets no vdd")
    return found[-1]


def range_and_step(shares):
    """Range either side of code 16 and the largest step, in percent of duty, from a full sweep."""
    if sorted(shares) != list(range(32)):
        raise ValueError("range and step need all 32 codes")
    percent = {code: 100 * share for code, share in shares.items()}
    steps = [percent[code + 1] - percent[code] for code in range(31)]
    return dict(range_low_pct=percent[16] - percent[0], range_high_pct=percent[31] - percent[16],
                step_max_pct=max(steps), step_min_pct=min(steps), share_code16=shares[16])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(list(corners.CORNERS) + list(corners.CROSSED)))
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--codes", type=int, nargs="*", default=list(range(32)))
    parser.add_argument("--folder", help="run folder (default: build/dev/dcc/trim_CORNER_DUTY)")
    options = parser.parse_args()
    folder = Path(options.folder or ROOT / "build" / "dev" / "dcc" / f"trim_{options.corner}_{options.duty}").resolve()
    header = corners.write_setup(options.corner, folder)
    netlist = folder / "cells.spice"
    sweep.leaf_netlist(netlist)
    shares = duty_vs_code(header, netlist, folder, options.codes, options.duty, corners.corner(options.corner)["vdd"])
    for code, share in shares.items():
        print(f"code {code:2d}  even share {100 * share:.3f} %")
    if len(shares) == 32:
        for name, value in range_and_step(shares).items():
            print(f"{name} = {value:.4g}")
    elif {0, 16, 31} <= set(shares):
        print(f"range_low_pct = {100 * (shares[16] - shares[0]):.4g}")
        print(f"range_high_pct = {100 * (shares[31] - shares[16]):.4g}")
    for code in (0, 31):
        if code in shares:
            for name, value in end_figures(folder, code).items():
                print(f"code{code}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
