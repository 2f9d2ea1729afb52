"""Supply-ripple sensitivity of the pad crossings on the muxdrv4 deck, run by signoff as ripple."""

import sys
from pathlib import Path

import numpy as np

from lowstack import muxdrv4
from lowstack.benchcommon import bench_environment, corner_parser, print_figures
from lowstack.blocks import netcheck
from lowstack.blocks.timing import CLOCK_START, UI, child_cpu_s
from lowstack.lanebench import SOLVERS, Stalled, run_ngspice
from lowstack.model.channel import write_spice
from lowstack.model.prbs import prbs7
from lowstack.model.waveform import read_wrdata

# 40 UI for the servo to settle, then 54 UI of PRBS7 at the pads. The runs keep muxdrv4's 20 ps
# step limit. With 4 ps, VDD's figures at tt fell from 2.64 to 2.41 ps pp (312.5 MHz) and from
# 2.41 to 2.34 ps of split (1.25 GHz, 0 degrees), so these read high by up to a tenth.
RUN_UI = 96
SETTLE_UI = muxdrv4.SETTLE_UI
END_MARGIN_UI = 2

AMPLITUDE = 0.02
RIPPLE_MVPP = 2 * AMPLITUDE * 1e3
# the bench feeds each multiplexer core from a source of its own; the lane's VDDMUX pin feeds both
SUPPLIES = {"vdd": ("vdd",), "vddmux": ("vmux", "vpost")}
LOW_HZ = 312.5e6
HIGH_HZ = 1.25e9

# The 1.25 GHz ripple is locked to the clock, so the split depends on its phase. Two runs in
# quadrature give the amplitude of a split that follows the cosine of that phase.
HIGH_PHASES = (0, 90)

VECTORS = ["v(txp)", "v(txn)"]


class MeasurementError(Exception):
    pass


def pad_crossings(time, value, start, end, ui=UI):
    """Zero crossings of a differential waveform between start and end, and their directions (+1 rising)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasurementError("pad_crossings needs two 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform is not finite or its time does not increase")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")

    below = value < 0
    index = np.flatnonzero(below[:-1] != below[1:])
    fraction = -value[index] / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(below[index], 1, -1)
    keep = (times >= start) & (times <= end)
    times, directions = times[keep], directions[keep]
    if len(times) < 2:
        raise MeasurementError("fewer than two pad crossings in the window")

    # NRZ at the pads crosses once a UI at most; two crossings closer than half a UI are a glitch
    if np.any(np.diff(times) < ui / 2):
        raise MeasurementError("two pad crossings closer than half a UI")
    return times, directions


def paired_shifts(reference, rippled, ui=UI):
    """Time of each reference crossing's counterpart in the rippled run, less its own time.

    Both arguments are (times, directions). The counterpart is the nearest rippled crossing, which
    must run the same way, lie within a quarter UI and serve no other reference crossing.
    """
    reference_times, reference_directions = reference
    rippled_times, rippled_directions = rippled
    if len(reference_times) < 2 or len(rippled_times) < 2:
        raise MeasurementError("too few crossings to pair")
    after = np.clip(np.searchsorted(rippled_times, reference_times), 1, len(rippled_times) - 1)
    closer = np.abs(rippled_times[after - 1] - reference_times) <= np.abs(rippled_times[after] - reference_times)
    position = np.where(closer, after - 1, after)
    shifts = rippled_times[position] - reference_times
    if np.any(np.abs(shifts) > ui / 4):
        raise MeasurementError("a reference crossing has no rippled crossing within a quarter UI")
    if np.any(rippled_directions[position] != reference_directions):
        raise MeasurementError("a paired crossing runs the other way")
    if len(np.unique(position)) != len(position):
        raise MeasurementError("one rippled crossing pairs with two reference crossings")
    return shifts


def peak_to_peak(shifts):
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or len(shifts) < 2 or not np.all(np.isfinite(shifts)):
        raise MeasurementError("peak-to-peak needs two finite shifts or more")
    return float(shifts.max() - shifts.min())


def parities(times, ui=UI):
    """0 or 1 for each crossing: the parity of its UI, counted from the crossings' mean phase."""
    times = np.asarray(times, dtype=float)
    angle = 2 * np.pi * times / ui
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    return np.round(times / ui - phase).astype(int) % 2


def even_odd_split(times, shifts, ui=UI):
    """Mean shift of the crossings in even UIs less that of the crossings in odd UIs."""
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if times.shape != shifts.shape or times.ndim != 1 or not np.all(np.isfinite(shifts)):
        raise MeasurementError("even_odd_split needs one shift a crossing")
    parity = parities(times, ui)
    if np.count_nonzero(parity == 0) < 2 or np.count_nonzero(parity == 1) < 2:
        raise MeasurementError("even-odd split needs two crossings of each parity")
    return float(shifts[parity == 0].mean() - shifts[parity == 1].mean())


def quadrature_amplitude(in_phase, quadrature):
    """Largest split over the ripple's phase, from splits at 0 and 90 degrees."""
    return float(np.hypot(in_phase, quadrature))


def ripple_wave(vdd, frequency, phase):
    return f"sin({vdd:.4f} {AMPLITUDE} {frequency:.6e} 0 0 {phase})"


def run_case(header, netlist, folder, vdd, ripple):
    """One muxdrv4 transient at full swing with the given supply ripple, and its pad voltage."""
    folder.mkdir(parents=True, exist_ok=True)
    channel_name = write_spice(muxdrv4.LOSS_DB, folder / "channel.sp")
    reference = prbs7(RUN_UI)
    stop = CLOCK_START + RUN_UI * UI
    for attempt, solver in enumerate(SOLVERS):
        try:
            text = muxdrv4.deck(header, netlist, folder / "channel.sp", channel_name, reference, vdd, stop, solver,
                                vectors=VECTORS, ripple=ripple)
            run_ngspice(folder, "muxdrv4", text, "ripple")
            break
        except Stalled:
            if attempt == len(SOLVERS) - 1:
                raise
            (folder / "ngspice.log").rename(folder / f"ngspice_stalled_{attempt}.log")
    time, values = read_wrdata(folder / "muxdrv4.dat", single_scale=True)
    if values.shape[1] != len(VECTORS):
        raise MeasurementError(f"muxdrv4.dat holds {values.shape[1]} vectors, {len(VECTORS)} expected")
    return time, values[:, 0] - values[:, 1]


def measured_window():
    return CLOCK_START + SETTLE_UI * UI, CLOCK_START + (RUN_UI - END_MARGIN_UI) * UI


def rippled_crossings(waveform):
    """Crossings of a rippled run over the measured window and half a UI either side, so that a
    reference crossing at the window's edge still finds its counterpart."""
    start, end = measured_window()
    return pad_crossings(*waveform, start - UI / 2, end + UI / 2)


def run(header, netlist, folder, vdd):
    folder = Path(folder)
    netcheck.check_files([netlist] + [muxdrv4.ROOT / "cells" / name for name in muxdrv4.LEVELS])
    cpu_before = child_cpu_s()
    reference = pad_crossings(*run_case(header, netlist, folder / "reference", vdd, None), *measured_window())
    figures = {"crossings": len(reference[0]), "bits": RUN_UI - SETTLE_UI - END_MARGIN_UI}

    for supply, sources in SUPPLIES.items():
        low = rippled_crossings(run_case(header, netlist, folder / f"{supply}_312m", vdd,
                                         dict.fromkeys(sources, ripple_wave(vdd, LOW_HZ, 0))))
        swing = peak_to_peak(paired_shifts(reference, low)) * 1e12
        figures[f"{supply}_312m_pp_ps"] = swing
        figures[f"{supply}_312m_ps_per_mvpp"] = swing / RIPPLE_MVPP

        splits = []
        for phase in HIGH_PHASES:
            high = rippled_crossings(run_case(header, netlist, folder / f"{supply}_1g25_{phase}", vdd,
                                              dict.fromkeys(sources, ripple_wave(vdd, HIGH_HZ, phase))))
            splits.append(even_odd_split(reference[0], paired_shifts(reference, high)) * 1e12)
            figures[f"{supply}_1g25_split_{phase}_ps"] = splits[-1]
        split = quadrature_amplitude(*splits)
        figures[f"{supply}_1g25_split_ps"] = split
        figures[f"{supply}_1g25_ps_per_mvpp"] = split / RIPPLE_MVPP

    figures["cpu_s"] = child_cpu_s() - cpu_before
    return figures


def main(argv):
    parser = corner_parser(__doc__)
    options = parser.parse_args(argv)

    header, netlist, folder, vdd = bench_environment(options, muxdrv4.leaf_netlist)

    print_figures(run(header, netlist, folder, vdd))


if __name__ == "__main__":
    main(sys.argv[1:])
