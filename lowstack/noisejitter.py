"""Device-noise jitter at the pads: .noise of the muxdrv4 deck at a data crossing over the crossing's slew, run by signoff as noise_jitter."""

import re
import sys
from pathlib import Path

import numpy as np

from lowstack import muxdrv4
from lowstack.benchcommon import bench_environment, corner_parser, print_figures
from lowstack.blocks import netcheck
from lowstack.blocks.timing import CLOCK_START, UI, child_cpu_s
from lowstack.lanebench import SOLVERS, Stalled, average, run_ngspice
from lowstack.model.channel import write_spice
from lowstack.model.waveform import read_wrdata

# Even held high and odd held low, so the pads toggle every UI once the clock runs. With the
# clock sources at their mid-level, both multiplexer halves conduct equally and the pads sit at
# the crossing, which is the operating point that .noise linearises about. The servo, unclocked,
# holds VBCK 30 to 60 mV above its running level, so this point carries more multiplexer current
# at the crossing than the running bench; both levels are printed.
SLEW_RUN_UI = 56
SETTLE_UI = muxdrv4.SETTLE_UI
SLEW_FRACTION = 0.1

# Below 1 MHz (bit rate / 2500) is wander that the far end's clock recovery follows. The pads'
# capacitance rolls the spectrum off above 2.5 GHz, and 10 to 20 GHz adds about 1 % to the rms at
# tt, so the row's band ends at 10 GHz. The 2.5 GHz band of a receiver at this bit rate is printed too.
LOW_HZ = 1e6
HIGH_HZ = 10e9
RECEIVER_HZ = 2.5e9
SWEEP = "dec 40 1e5 2e10"

# the crossing must lie within this of zero for .noise to see the crossing's gains
CROSSING_TOLERANCE_V = 0.05

OPERATING_POINT = {"op_pad_v": "v(txp)-v(txn)", "op_mux_v": "v(dmain_p)-v(dmain_n)",
                   "op_main0_v": "v(main0_p)-v(main0_n)", "op_main1_v": "v(main1_p)-v(main1_n)",
                   "op_vbck_v": "v(vbck)"}


class MeasurementError(Exception):
    pass


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (V per root Hz) between low and high, by trapezoids on the power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("integrated_rms needs two 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise spectrum is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("noise spectrum's frequency does not increase or its density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def crossing_slews(time, value, start, end, ui=UI, fraction=SLEW_FRACTION):
    """Slew rates (V/s, positive) of the rising and of the falling zero crossings between start and end.

    Each is the rate through a band of plus and minus `fraction` of the half swing about zero,
    the half swing being the median of the samples above zero less that below, over two.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasurementError("crossing_slews needs two 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform is not finite or its time does not increase")
    keep = (time >= start) & (time <= end)
    time, value = time[keep], value[keep]
    if np.count_nonzero(value > 0) < 2 or np.count_nonzero(value < 0) < 2:
        raise MeasurementError("signal does not swing through zero in the window")
    band = fraction * (np.median(value[value > 0]) - np.median(value[value < 0])) / 2

    def crossings(level):
        below = value < level
        index = np.flatnonzero(below[:-1] != below[1:])
        times = time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])
        return times, np.where(below[index], 1, -1)

    zero, direction = crossings(0.0)
    lower, _ = crossings(-band)
    upper, _ = crossings(band)
    rises, falls = [], []
    for moment, sense in zip(zero, direction):
        before = lower if sense > 0 else upper
        after = upper if sense > 0 else lower
        earlier = before[before <= moment]
        later = after[after >= moment]
        if not len(earlier) or not len(later):
            continue
        first, last = earlier[-1], later[0]
        if moment - first > ui / 4 or last - moment > ui / 4:
            raise MeasurementError("a crossing stalls inside the slew band")
        (rises if sense > 0 else falls).append(2 * band / (last - first))
    if not rises or not falls:
        raise MeasurementError("no full rising or falling crossing in the window")
    return np.array(rises), np.array(falls)


def noise_jitter(rms, rises, falls):
    """RMS jitter in seconds: the noise over the slower of the mean rising and mean falling slew."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if not rms >= 0 or not len(rises) or not len(falls) or np.any(rises <= 0) or np.any(falls <= 0):
        raise MeasurementError("noise_jitter needs a noise and positive slews of both directions")
    return float(rms / min(rises.mean(), falls.mean()))


def read_spectrum(path):
    frequency, values = read_wrdata(path, single_scale=True)
    if values.shape[1] != 1:
        raise MeasurementError(f"{path} holds {values.shape[1]} vectors, the output noise expected")
    return frequency, values[:, 0]


def read_operating_point(log):
    """The operating-point values that the noise deck echoed, one line each."""
    found = {}
    for name in OPERATING_POINT:
        values = re.findall(rf"^{name} ([-+0-9.eE]+)\s*$", log, re.M)
        if len(values) != 1:
            raise MeasurementError(f"the noise run's log holds {len(values)} values of {name}, one expected")
        found[name] = float(values[0])
    return found


def noise_analysis():
    # .noise stops with 'ac input not found' unless its input source has an AC value, which the
    # bench's sources lack; only the output noise is read.
    lets = "\n".join(f"let {name} = {expression}\necho {name} $&{name}" for name, expression in OPERATING_POINT.items())
    return f""".control
op
{lets}
alter @vckp[acmag]=1
noise v(txp,txn) vckp {SWEEP}
setplot noise1
set wr_singlescale
option numdgt=12
wrdata noise.dat onoise_spectrum
.endc"""


def toggling():
    return np.tile([1, 0], SLEW_RUN_UI // 2 + 1)[:SLEW_RUN_UI]


def run_noise(header, netlist, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    channel_name = write_spice(muxdrv4.LOSS_DB, folder / "channel.sp")
    # KLU breaks .noise, so this deck names the sparse solver
    solver = dict(SOLVERS[0], solver=SOLVERS[0]["solver"] + "\n.options sparse")
    text = muxdrv4.deck(header, netlist, folder / "channel.sp", channel_name, toggling(), vdd,
                        CLOCK_START + SLEW_RUN_UI * UI, solver, analysis=noise_analysis())
    run_ngspice(folder, "noise", text, "noise")
    point = read_operating_point((folder / "ngspice.log").read_text())
    if abs(point["op_pad_v"]) > CROSSING_TOLERANCE_V:
        raise MeasurementError(f"the operating point is {point['op_pad_v']:.3f} V from the pads' crossing")
    return read_spectrum(folder / "noise.dat"), point


def run_slew(header, netlist, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    channel_name = write_spice(muxdrv4.LOSS_DB, folder / "channel.sp")
    stop = CLOCK_START + SLEW_RUN_UI * UI
    for attempt, solver in enumerate(SOLVERS):
        try:
            run_ngspice(folder, "muxdrv4", muxdrv4.deck(header, netlist, folder / "channel.sp", channel_name,
                                                        toggling(), vdd, stop, solver,
                                                        vectors=["v(txp)", "v(txn)", "v(vbck)"]),
                        "slew")
            break
        except Stalled:
            if attempt == len(SOLVERS) - 1:
                raise
            (folder / "ngspice.log").rename(folder / f"ngspice_stalled_{attempt}.log")
    time, values = read_wrdata(folder / "muxdrv4.dat", single_scale=True)
    if values.shape[1] != 3:
        raise MeasurementError(f"muxdrv4.dat holds {values.shape[1]} vectors, the two pads and VBCK expected")
    start = CLOCK_START + SETTLE_UI * UI
    rises, falls = crossing_slews(time, values[:, 0] - values[:, 1], start, stop)
    return rises, falls, average(time, values[:, 2], start)


def run(header, netlist, folder, vdd):
    folder = Path(folder)
    netcheck.check_files([netlist] + [muxdrv4.ROOT / "cells" / name for name in muxdrv4.LEVELS])
    cpu_before = child_cpu_s()
    (frequency, density), point = run_noise(header, netlist, folder / "noise", vdd)
    rises, falls, running_vbck = run_slew(header, netlist, folder / "slew", vdd)
    cpu_s = child_cpu_s() - cpu_before

    total = integrated_rms(frequency, density, LOW_HZ, HIGH_HZ)
    receiver = integrated_rms(frequency, density, LOW_HZ, RECEIVER_HZ)
    figures = {
        "noise_jitter_ps": noise_jitter(total, rises, falls) * 1e12,
        "noise_jitter_2g5_ps": noise_jitter(receiver, rises, falls) * 1e12,
        "noise_rms_uv": total * 1e6,
        "noise_rms_2g5_uv": receiver * 1e6,
        "slew_rise_v_per_ns": rises.mean() * 1e-9,
        "slew_fall_v_per_ns": falls.mean() * 1e-9,
        "crossings": len(rises) + len(falls),
    }
    figures.update(point)
    figures["running_vbck_v"] = running_vbck
    figures["cpu_s"] = cpu_s
    return figures


def main(argv):
    parser = corner_parser(__doc__)
    options = parser.parse_args(argv)

    header, netlist, folder, vdd = bench_environment(options, muxdrv4.leaf_netlist)

    print_figures(run(header, netlist, folder, vdd))


if __name__ == "__main__":
    main(sys.argv[1:])
