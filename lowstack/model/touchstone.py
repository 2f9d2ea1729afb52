"""A user's channel from a Touchstone file: checks, the differential through response and its fit."""

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

from lowstack.model import channel as channels

LOWEST_NEEDED = 10e6
HIGHEST_NEEDED = 10e9

# measured files can exceed unity slightly after calibration, and the fit enforces passivity
# on what is accepted
PASSIVITY_TOLERANCE = 0.01

# causality is judged on the through impulse response, the phase delay at the highest frequency
# taken out, tapered by a raised cosine and sampled on a uniform grid. Its energy earlier than
# -2 / fmax (beyond the taper's own spread) must be at most 1 % of the whole. The project's
# channels, sampled every 10 to 50 MHz and cut anywhere from 10 to 40 GHz, hold at most 0.2 %,
# and the same channels reversed in time (S conjugated) hold 2.8 % (4 dB cut at 10 GHz) to 100 %.
ACAUSAL_LIMIT = 0.01
ACAUSAL_GUARD = 2.0

# the fitted through response may differ from the data by this much anywhere up to fmax; the
# project's own fit of its 4 dB line is 0.023 off at 40 GHz
FIT_LIMIT = 0.03

# port order: in+, in-, out+, out-
PROJECT_PORTS = (1, 3, 2, 4)
PROJECT_LOSSES = {"4db": 4.0, "14db": 14.0, "20db": 20.0}
# project files: DC, log-spaced to 100 MHz, where the line turns from RC to LC, then every 20 MHz
PROJECT_LOW_POINTS = 31
PROJECT_STEP = 20e6
PROJECT_STOP = 40e9
# the files that must be refused are kept small
BAD_STEP = 40e6
BAD_STOP = 10e9


class ChannelRefused(ValueError):
    """A Touchstone channel that failed a check; the message begins with the check's name."""


def refuse(check, message):
    raise ChannelRefused(f"{check}: {message}")


def read(path):
    path = Path(path)
    if path.suffix.lower() not in (".s2p", ".s4p"):
        refuse("readable", f"{path} is neither a .s2p nor a .s4p file")
    if not path.is_file():
        refuse("readable", f"{path} does not exist")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        refuse("readable", f"scikit-rf cannot read {path}: {error}")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)) or np.any(np.diff(network.f) <= 0):
        refuse("readable", f"{path} holds fewer than two frequencies, a value that is not finite or an unordered frequency")
    return network


def port_order(network, path, ports):
    """File port numbers of in+, in-, out+ and out- for a .s4p, of in and out for a .s2p."""
    expected = 4 if Path(path).suffix.lower() == ".s4p" else 2
    if network.nports != expected:
        refuse("ports", f"{path} has {network.nports} ports, {expected} expected for its suffix")
    if expected == 4 and ports is None:
        refuse("port order", f"{path} needs its port order, the file's numbers of in+, in-, out+ and out- "
                             f"(PORTS=1,3,2,4 for the project's files)")
    if ports is None:
        return (1, 2)
    try:
        order = tuple(int(word) for word in str(ports).split(","))
    except ValueError:
        refuse("port order", f"{ports!r} is not a list of port numbers")
    if sorted(order) != list(range(1, expected + 1)):
        refuse("port order", f"{ports!r} is not an order of ports 1 to {expected}")
    return order


def check_span(network):
    lowest, highest = network.f[0], network.f[-1]
    if lowest > LOWEST_NEEDED or highest < HIGHEST_NEEDED:
        refuse("span", f"{lowest / 1e6:g} MHz to {highest / 1e9:g} GHz, at most {LOWEST_NEEDED / 1e6:g} MHz "
                       f"to at least {HIGHEST_NEEDED / 1e9:g} GHz needed")


def check_passivity(network):
    largest = np.linalg.svd(network.s, compute_uv=False)[:, 0]
    worst = int(np.argmax(largest))
    if largest[worst] > 1 + PASSIVITY_TOLERANCE:
        refuse("passivity", f"largest singular value of S is {largest[worst]:.4f} at {network.f[worst] / 1e9:.4g} GHz, "
                            f"at most {1 + PASSIVITY_TOLERANCE:g} allowed")


def differential(network, order):
    """Differential 2-port at 100 ohm, as the 50 ohm half circuit that the project's line uses."""
    if network.nports == 4:
        single = network.copy()
        single.renormalize(channels.REFERENCE_IMPEDANCE)
        index = [port - 1 for port in order]
        s = single.s[:, index][:, :, index]
        pairs = ((0, 1), (2, 3))
        mixed = np.empty((len(network.f), 2, 2), dtype=complex)
        for i, (ip, im) in enumerate(pairs):
            for j, (jp, jm) in enumerate(pairs):
                mixed[:, i, j] = (s[:, ip, jp] - s[:, ip, jm] - s[:, im, jp] + s[:, im, jm]) / 2
    else:
        reduced = network.copy()
        reduced.renormalize(2 * channels.REFERENCE_IMPEDANCE)
        index = [port - 1 for port in order]
        mixed = reduced.s[:, index][:, :, index]
    if np.abs(mixed[:, 1, 0]).max() < 1e-3:
        refuse("port order", f"ports {','.join(map(str, order))} leave no through path from the inputs to the outputs")
    return skrf.Network(frequency=network.frequency, s=mixed, z0=channels.REFERENCE_IMPEDANCE)


def phase_delay(half):
    """Phase delay (s) of the through response at the highest frequency, the phase unwrapped from DC.

    The file must turn the phase by less than half a cycle between samples (a step below
    1 / (2 x delay), 66 MHz on the 14 dB channel), or the unwrapped phase and the delay are wrong.
    """
    through = half.s[:, 1, 0]
    phase = np.unwrap(np.concatenate([[0.0], np.angle(through)]))[1:]
    return float(-phase[-1] / (2 * np.pi * half.f[-1]))


def acausal_share(half, delay):
    """Share of the through impulse response's energy earlier than -ACAUSAL_GUARD / fmax, with `delay` taken out."""
    frequency, through = half.f, half.s[:, 1, 0] * np.exp(2j * np.pi * half.f * delay)
    highest = frequency[-1]
    step = min(np.min(np.diff(frequency)), frequency[0]) if frequency[0] > 0 else np.min(np.diff(frequency))
    step = max(step, highest / 2**16)
    grid = np.arange(int(highest / step) + 1) * step
    known = np.concatenate([[0.0], frequency]) if frequency[0] > 0 else frequency
    values = np.concatenate([[through[0].real], through]) if frequency[0] > 0 else through
    spectrum = np.interp(grid, known, values.real) + 1j * np.interp(grid, known, values.imag)
    spectrum *= np.cos(np.pi * grid / (2 * highest)) ** 2
    impulse = np.fft.irfft(spectrum, n=2 * (len(grid) - 1))
    dt = 1.0 / (len(impulse) * step)
    time = np.arange(len(impulse)) * dt
    time = np.where(time >= len(impulse) * dt / 2, time - len(impulse) * dt, time)
    energy = impulse**2
    return float(energy[time < -ACAUSAL_GUARD / highest].sum() / energy.sum())


def check_causality(half, delay):
    share = acausal_share(half, delay)
    if share > ACAUSAL_LIMIT:
        refuse("causality", f"{100 * share:.2f} % of the through impulse response's energy comes before its "
                            f"delay of {delay * 1e9:.4g} ns, at most {100 * ACAUSAL_LIMIT:g} % allowed")


def check_fit(channel, fitter):
    data = channel.data
    fitted = channels.fitted_response(fitter, data.f, 0.0)[:, 1, 0]
    worst = int(np.argmax(np.abs(fitted - data.s[:, 1, 0])))
    error = abs(fitted[worst] - data.s[worst, 1, 0])
    if error > FIT_LIMIT:
        refuse("fit", f"the fitted through response is {error:.4f} from the data at {data.f[worst] / 1e9:.4g} GHz, "
                      f"at most {FIT_LIMIT:g} allowed")


def load(path, ports=None, say=print):
    """Channel and fit from a Touchstone file, or ChannelRefused naming the failed check."""
    network = read(path)
    order = port_order(network, path, ports)
    names = ("in+", "in-", "out+", "out-") if len(order) == 4 else ("in", "out")
    say(f"touchstone: {path}, " + ", ".join(f"{name} port {port}" for name, port in zip(names, order)))
    check_span(network)
    check_passivity(network)
    half = differential(network, order)
    delay = phase_delay(half)
    check_causality(half, delay)

    # delay out, reciprocal through terms
    advanced = half.s.copy()
    advance = np.exp(2j * np.pi * half.f * delay)
    through = (advanced[:, 1, 0] + advanced[:, 0, 1]) / 2 * advance
    advanced[:, 1, 0] = advanced[:, 0, 1] = through
    data = skrf.Network(frequency=half.frequency, s=advanced, z0=channels.REFERENCE_IMPEDANCE)

    loss = float(-20 * np.log10(np.abs(channels.measured_s(data, np.array([channels.NYQUIST]))[0, 1, 0])))
    channel = channels.Channel(loss, float("nan"), delay, None, data=data, source=str(path))
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter = channels.fit(channel)
    check_fit(channel, fitter)
    frequency = skrf.Frequency.from_f(channels.frequency_grid(), unit="Hz")
    channel.network = skrf.Network(frequency=frequency, s=channels.fitted_response(fitter, frequency.f, delay),
                                   z0=channels.REFERENCE_IMPEDANCE)
    say(f"touchstone: {loss:.2f} dB at 1.25 GHz, delay {delay * 1e9:.4f} ns, every check passed")
    return channel, fitter


def fitted_loss(fitter, frequency=channels.NYQUIST):
    return float(-20 * np.log10(np.abs(channels.fitted_response(fitter, [frequency], 0.0)[0, 1, 0])))


def prepare(path, ports, folder):
    """Check and fit a file, and write channel.json and channel.sp into `folder`."""
    channel, fitter = load(path, ports)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channels.save_fitted(channel, fitter, folder / "channel.json")
    channels.write_channel(channel, folder / "channel.sp", fitter=fitter)
    return folder / "channel.json"


# project files

def four_port(half):
    """Single-ended 4-port of two uncoupled, identical sides, ports in+, out+, in-, out-."""
    s = np.zeros((len(half.f), 4, 4), dtype=complex)
    s[:, :2, :2] = half.s
    s[:, 2:, 2:] = half.s
    return s


def project_grid():
    low = np.geomspace(1e5, 1e8, PROJECT_LOW_POINTS)
    high = np.arange(int(round(1e8 / PROJECT_STEP)) + 1, int(round(PROJECT_STOP / PROJECT_STEP)) + 1) * PROJECT_STEP
    return np.concatenate([[0.0], low, high])


def sampled(network, step, stop):
    stride = int(round(step / (network.f[1] - network.f[0])))
    keep = network[::stride]
    return keep[keep.f <= stop * (1 + 1e-9)]


def write_touchstone(path, frequency, s, comments):
    """A 4-port Touchstone 1.0 file in real and imaginary parts at 50 ohm, frequency in Hz."""
    lines = [f"! {line}" for line in comments] + ["# Hz S RI R 50"]
    for index, f in enumerate(frequency):
        values = [s[index, i, j] for i in range(4) for j in range(4)]
        words = [f"{value.real:.7e} {value.imag:.7e}" for value in values]
        lines += [f"{f:.6e} " + " ".join(words[:4])] + ["  " + " ".join(words[row:row + 4]) for row in (4, 8, 12)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_project(folder):
    """The 4 dB, 14 dB and 20 dB channels, and small files that each fail one check."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = "python3 -m lowstack.model.touchstone write " + str(folder)
    header = [f"generated by lowstack/model/touchstone.py ({command}), do not edit"]
    order = ("port order: 1 in+, 2 out+, 3 in-, 4 out- "
             f"(give PORTS={','.join(map(str, PROJECT_PORTS))})")
    written = []
    for name, loss in PROJECT_LOSSES.items():
        line = channels.make_channel(loss)
        frequency = project_grid()
        half = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                            s=channels.line_s(frequency, line.length), z0=channels.REFERENCE_IMPEDANCE)
        comments = header + [f"{loss:g} dB channel at 1.25 GHz, two uncoupled 50 ohm sides of "
                             f"{line.length * 100:.2f} cm", order]
        path = folder / f"channel{name}.s4p"
        write_touchstone(path, half.f, four_port(half), comments)
        written.append(path)

    # files that a check must refuse, from the 14 dB channel every 40 MHz to 10 GHz
    coarse = sampled(channels.make_channel(14.0).network, BAD_STEP, BAD_STOP)
    s = four_port(coarse)
    short = coarse.f <= 5e9
    write_touchstone(folder / "short_span.s4p", coarse.f[short], s[short],
                     header + ["14 dB channel cut at 5 GHz, refused under span", order])
    gain = s.copy()
    gain[:, 1, 0] *= 1.2
    gain[:, 0, 1] *= 1.2
    gain[:, 3, 2] *= 1.2
    gain[:, 2, 3] *= 1.2
    write_touchstone(folder / "active.s4p", coarse.f, gain,
                     header + ["14 dB channel with 1.2 times its through terms, refused under passivity", order])
    write_touchstone(folder / "acausal.s4p", coarse.f, np.conj(s),
                     header + ["14 dB channel reversed in time (S conjugated), refused under causality", order])
    written += [folder / name for name in ("short_span.s4p", "active.s4p", "acausal.s4p")]
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lowstack.model.touchstone")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the project's channels as .s4p files")
    write.add_argument("folder")
    prepared = commands.add_parser("fit", help="check and fit a user's channel")
    prepared.add_argument("file")
    prepared.add_argument("--ports", help="file port numbers of in+, in-, out+, out- (a .s4p needs it)")
    prepared.add_argument("--out", required=True, help="folder for channel.json and channel.sp")
    options = parser.parse_args(argv)
    if options.command == "write":
        for path in write_project(options.folder):
            print(path)
        return 0
    try:
        print(prepare(options.file, options.ports or None, options.out))
    except ChannelRefused as refusal:
        print(f"channel refused, {refusal}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
