import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

from lowstack.model.waveform import read_wrdata

LIGHT_SPEED = 299_792_458.0
NYQUIST = 1.25e9
UNIT_INTERVAL = 400e-12
REFERENCE_IMPEDANCE = 50.0

# fr-4 class stripline, 90 um by 18 um copper trace
DC_RESISTANCE = 11.0  # ohm/m
SKIN_RESISTANCE = 2.2e-3  # ohm/(m sqrt(Hz)), roughness included
PERMITTIVITY = 4.2  # at 1 GHz
LOSS_TANGENT = 0.02  # at 1 GHz
PERMITTIVITY_FREQUENCY = 1e9
DS_LOWER = 4  # Djordjevic-Sarkar corner exponents, log10(Hz)
DS_UPPER = 12

FREQUENCY_STEP = 10e6
FREQUENCY_STOP = 40e9
LOSSES_DB = (4.0, 14.0, 20.0)


def permittivity(frequency):
    """Complex relative permittivity of the Djordjevic-Sarkar dielectric."""
    frequency = np.asarray(frequency, dtype=float)
    lower, upper = 10.0**DS_LOWER, 10.0**DS_UPPER

    def shape(f):
        return np.log10((upper + 1j * f) / (lower + 1j * f))

    at_reference = shape(PERMITTIVITY_FREQUENCY)
    slope = -LOSS_TANGENT * PERMITTIVITY / at_reference.imag
    infinite = PERMITTIVITY - slope * at_reference.real
    return infinite + slope * shape(frequency)


def line_constants():
    """External inductance and vacuum capacitance per metre, 50 ohm at 1 GHz."""
    inductance = REFERENCE_IMPEDANCE * np.sqrt(PERMITTIVITY) / LIGHT_SPEED
    capacitance = 1.0 / (LIGHT_SPEED**2 * inductance)
    return inductance, capacitance


def per_metre(frequency):
    """Series impedance and shunt admittance per metre."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    inductance, capacitance = line_constants()
    impedance = (
        DC_RESISTANCE
        + SKIN_RESISTANCE * np.sqrt(frequency) * (1 + 1j)
        + 1j * omega * inductance
    )
    admittance = 1j * omega * capacitance * permittivity(frequency)
    return impedance, admittance


def _sinh_ratio(x):
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x**2 / 6, np.sinh(safe) / safe)


def line_s(frequency, length):
    """S-parameters (n, 2, 2) of one side at 50 ohm, DC included."""
    impedance, admittance = per_metre(frequency)
    gamma_length = np.sqrt(impedance * admittance) * length
    a = np.cosh(gamma_length)
    b = impedance * length * _sinh_ratio(gamma_length)
    c = admittance * length * _sinh_ratio(gamma_length)
    z0 = REFERENCE_IMPEDANCE
    denominator = 2 * a + b / z0 + c * z0
    s = np.empty((len(np.atleast_1d(frequency)), 2, 2), dtype=complex)
    s[:, 0, 0] = (b / z0 - c * z0) / denominator
    s[:, 1, 1] = s[:, 0, 0]
    s[:, 0, 1] = 2 / denominator
    s[:, 1, 0] = s[:, 0, 1]
    return s


def loss_db(frequency, length):
    return -20 * np.log10(np.abs(line_s(np.atleast_1d(frequency), length)[:, 1, 0]))


def length_for_loss(loss):
    """Line length in metres with the given insertion loss at 1.25 GHz."""
    return brentq(lambda length: loss_db(NYQUIST, length)[0] - loss, 1e-3, 10.0, xtol=1e-9)


def frequency_grid():
    count = int(round(FREQUENCY_STOP / FREQUENCY_STEP)) + 1
    return np.arange(count) * FREQUENCY_STEP


def high_frequency_delay(length, frequency=FREQUENCY_STOP):
    """Phase delay of the line at the top of the frequency grid."""
    impedance, admittance = per_metre(np.array([frequency]))
    beta = np.sqrt(impedance * admittance).imag[0]
    return beta * length / (2 * np.pi * frequency)


@dataclass
class Channel:
    loss: float
    length: float
    delay: float
    network: skrf.Network
    data: skrf.Network | None = None
    source: str = ""

    @property
    def name(self):
        if self.source:
            return "touchstone_channel"
        return f"channel{int(round(self.loss))}db"


def make_channel(loss):
    """One side of the 4 dB, 14 dB or 20 dB channel as a scikit-rf network from DC to 40 GHz.

    The differential line is two uncoupled, identical 50 ohm lines, so its
    differential loss equals the loss of one side. Pads and the far-end
    termination belong to the bench, not to the channel.
    """
    length = length_for_loss(loss)
    frequency = skrf.Frequency.from_f(frequency_grid(), unit="Hz")
    network = skrf.Network(frequency=frequency, s=line_s(frequency.f, length), z0=REFERENCE_IMPEDANCE)
    line = Channel(loss, length, high_frequency_delay(length), network)
    network.name = line.name
    return line


def trapezoid_spectrum(frequency, width=UNIT_INTERVAL, edge=20e-12, start=100e-12):
    """Spectrum of a unit pulse with linear edges, 50 % width `width`."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(channel, width=UNIT_INTERVAL, edge=20e-12, start=100e-12, pad=0.0):
    """Far-end voltage for a 1 V open-circuit pulse, 50 ohm source and load.

    pad is a shunt capacitance placed at each end of the line. Returns time
    and voltage over one period of the frequency grid (100 ns).
    """
    frequency = channel.network.f
    if pad:
        shunt = np.zeros((len(frequency), 2, 2), dtype=complex)
        shunt[:, 0, 0] = shunt[:, 1, 1] = 1
        shunt[:, 1, 0] = 2j * np.pi * frequency * pad
        abcd = shunt @ channel.network.a @ shunt
        z0 = REFERENCE_IMPEDANCE
        a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
        transfer = z0 / (a * z0 + b + c * z0 * z0 + d * z0)
    else:
        transfer = channel.network.s[:, 1, 0] / 2
    spectrum = transfer * trapezoid_spectrum(frequency, width, edge, start)
    spectrum[-1] = spectrum[-1].real
    step = frequency[1] - frequency[0]
    points = 2 * (len(frequency) - 1)
    dt = 1.0 / (points * step)
    voltage = np.fft.irfft(spectrum, n=points) / dt
    return np.arange(points) * dt, voltage


def pulse_span(channel, ui=UNIT_INTERVAL, fraction=0.01, pad=0.0):
    """UI count from the first to the last cursor above `fraction` of the main cursor."""
    time, voltage = pulse_response(channel, width=ui, pad=pad)
    stride = int(round(ui / (time[1] - time[0])))
    peak = np.argmax(voltage)
    cursors = voltage[peak % stride :: stride]
    above = np.flatnonzero(np.abs(cursors) >= fraction * voltage[peak])
    return int(above[-1] - above[0] + 1)


def measured_s(data, frequency):
    """A measured 2-port at `frequency`, extended below its lowest sample towards a real DC value.

    Between DC and the lowest sample each term runs linearly in frequency, which is how a line's
    phase and loss begin. The samples must already have the line delay taken out.
    """
    below = [0.0] if data.f[0] > 0 else []
    known = np.concatenate([below, data.f])
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            values = np.concatenate([data.s[:1, i, j].real[:len(below)], data.s[:, i, j]])
            s[:, i, j] = np.interp(frequency, known, values.real) + 1j * np.interp(frequency, known, values.imag)
    return s


def measured_grid(measured, points=200, lowest=1e4, below=5):
    """Fit frequencies for measured data: `points` log-spaced over its own span, and `below`
    log-spaced points from `lowest` up to its lowest sample.

    A log grid from `lowest` put half of its points below the data's lowest sample, where they
    hold only the straight line to DC, and the fit followed that line rather than the data.
    """
    measured = measured[measured > 0]
    extension = np.geomspace(lowest, measured[0], below + 1)[:-1] if measured[0] > lowest else []
    return np.concatenate([extension, np.geomspace(measured[0], measured[-1], points)])


def fit_target(channel, points=200, lowest=1e4):
    """S-parameters with the line delay taken out of the transmission terms.

    The samples are log-spaced from 10 kHz, evaluated directly from the RLGC
    model. A sample at exactly DC made the pole relocation ill-conditioned,
    and starting at 10 MHz left the DC gain 2.7 % low on the 14 dB channel.
    A channel read from a file is sampled over the file's own span instead,
    from its data with the delay already taken out.
    """
    if channel.data is not None:
        frequency = measured_grid(channel.data.f, points, lowest)
        s = measured_s(channel.data, frequency)

        # the far-end reflection as for the project's line below
        s[:, 1, 1] = s[:, 0, 0]
        return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE_IMPEDANCE)

    frequency = np.geomspace(lowest, FREQUENCY_STOP, points)
    s = line_s(frequency, channel.length)
    advance = np.exp(2j * np.pi * frequency * channel.delay)
    s[:, 1, 0] *= advance
    s[:, 0, 1] *= advance

    # the far-end reflection is set equal to the near-end one, because
    # advancing it by 2 TD would make it acausal; the lossless line then
    # returns it 2 TD late, which matters only behind a mismatched far end
    s[:, 1, 1] = s[:, 0, 0]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE_IMPEDANCE)


def fit(channel):
    fitter = VectorFitting(fit_target(channel))
    fitter.vector_fit(n_poles_real=4, n_poles_cmplx=12, init_pole_spacing="log", fit_constant=True, enforce_dc=False)
    if not fitter.is_passive():
        fitter.passivity_enforce()
    return fitter


def fitted_subckt(fitter, name):
    """SPICE lines of the fitted 2-port, every port referenced to its REF pin.

    Each state is scaled by its pole magnitude and sits on a capacitor of
    1/|pole|, so every conductance and gain is of order one. With the usual
    1 F states the fastest poles need resistors below the 1e-12 ohm that
    ngspice clamps to, and the spread of values made Sparse 1.3 factor a
    nearly dense matrix.
    """
    z0 = REFERENCE_IMPEDANCE
    vccs = 1 / 2 / np.sqrt(z0)
    cccs = np.sqrt(z0) / 2
    wave = 2 / np.sqrt(z0)
    lines = [f".subckt {name} p1 p2 ref"]

    # port networks and reflected waves
    for i in range(2):
        lines += [f"vsense{i + 1} p{i + 1} s{i + 1} 0", f"rport{i + 1} s{i + 1} ref {z0:g}"]
        for j in range(2):
            index = 2 * i + j
            d = fitter.constant_coeff[index]
            tag = f"{i + 1}{j + 1}"
            if d != 0.0:
                lines.append(f"gd{tag} ref s{i + 1} p{j + 1} ref {wave * d * vccs:.12e}")
                lines.append(f"fd{tag} ref s{i + 1} vsense{j + 1} {wave * d * cccs:.12e}")
            for k, pole in enumerate(fitter.poles):
                residue = wave * fitter.residues[index, k] / abs(pole)
                if pole.imag == 0.0:
                    lines.append(f"gr{k}_{tag} ref s{i + 1} x{k}_{j + 1} ref {residue.real:.12e}")
                else:
                    lines.append(f"gr{k}re_{tag} ref s{i + 1} x{k}re_{j + 1} ref {residue.real:.12e}")
                    lines.append(f"gr{k}im_{tag} ref s{i + 1} x{k}im_{j + 1} ref {residue.imag:.12e}")

    # state networks driven by the incident waves
    for j in range(2):
        for k, pole in enumerate(fitter.poles):
            capacitance = 1 / abs(pole)
            leak = -pole.real / abs(pole)
            if pole.imag == 0.0:
                node = f"x{k}_{j + 1}"
                lines += [
                    f"cx{k}_{j + 1} {node} ref {capacitance:.12e}",
                    f"gx{k}_{j + 1} ref {node} p{j + 1} ref {vccs:.12e}",
                    f"fx{k}_{j + 1} ref {node} vsense{j + 1} {cccs:.12e}",
                    f"rx{k}_{j + 1} {node} ref {1 / leak:.12e}",
                ]
            else:
                real, imag = f"x{k}re_{j + 1}", f"x{k}im_{j + 1}"
                turn = pole.imag / abs(pole)
                lines += [
                    f"cx{k}re_{j + 1} {real} ref {capacitance:.12e}",
                    f"gx{k}re_{j + 1} ref {real} p{j + 1} ref {2 * vccs:.12e}",
                    f"fx{k}re_{j + 1} ref {real} vsense{j + 1} {2 * cccs:.12e}",
                    f"rx{k}re_{j + 1} {real} ref {1 / leak:.12e}",
                    f"gy{k}re_{j + 1} ref {real} {imag} ref {turn:.12e}",
                    f"cx{k}im_{j + 1} {imag} ref {capacitance:.12e}",
                    f"gy{k}im_{j + 1} ref {imag} {real} ref {-turn:.12e}",
                    f"rx{k}im_{j + 1} {imag} ref {1 / leak:.12e}",
                ]
    lines.append(f".ends {name}")
    return lines


def write_spice(loss, path, name=None):
    """Write `.subckt NAME INP INN OUTP OUTN REF` for the 4 dB, 14 dB or 20 dB channel.

    REF is the reference of all four single-ended ports. Returns the subcircuit name.
    """
    return write_channel(make_channel(loss), path, name)


def write_channel(channel, path, name=None, fitter=None):
    """write_spice() for any Channel, with its fit when it has one already."""
    name = name or channel.name
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fitter = fitter or fit(channel)
    td = f"{channel.delay:.9e}"
    if channel.source:
        what = f"from {channel.source}"
        generator = "lowstack/model/touchstone.py"
    else:
        what = f"{channel.length * 100:.2f} cm"
        generator = "lowstack/model/channel.py"
    lines = [
        f"* {name}: {channel.loss:.1f} dB at 1.25 GHz, {what}, td {channel.delay * 1e9:.4f} ns",
        f"* generated by {generator}",
        *fitted_subckt(fitter, f"{name}_fit"),
        "",
        f".subckt {name} INP INN OUTP OUTN REF",
        f"xfitp INP midp REF {name}_fit",
        f"tlinep midp REF OUTP REF z0={REFERENCE_IMPEDANCE:g} td={td} rel=10",
        f"xfitn INN midn REF {name}_fit",
        f"tlinen midn REF OUTN REF z0={REFERENCE_IMPEDANCE:g} td={td} rel=10",
        f".ends {name}",
        "",
    ]
    path.write_text("\n".join(lines))
    return name


FITTED_FORMAT = "lowstack fitted channel 1"


def fitted_response(fitter, frequency, delay):
    """S-parameters (n, 2, 2) of the SPICE view: the fitted 2-port and the lossless line behind it."""
    s_domain = 2j * np.pi * np.asarray(frequency, dtype=float)
    s = np.empty((len(s_domain), 2, 2), dtype=complex)
    for index in range(4):
        response = np.full(len(s_domain), complex(fitter.constant_coeff[index]))
        for pole, residue in zip(fitter.poles, fitter.residues[index]):
            response += residue / (s_domain - pole)
            if pole.imag != 0.0:
                response += np.conj(residue) / (s_domain - np.conj(pole))
        s[:, index // 2, index % 2] = response
    late = np.exp(-s_domain * delay)
    s[:, 1, 0] *= late
    s[:, 0, 1] *= late
    s[:, 1, 1] *= late**2
    return s


def save_fitted(channel, fitter, path):
    """Keep a fitted channel as JSON, enough to rebuild its SPICE view and the model's line."""
    data = {
        "format": FITTED_FORMAT,
        "source": channel.source,
        "loss_db": channel.loss,
        "delay_s": channel.delay,
        "poles": [[pole.real, pole.imag] for pole in fitter.poles],
        "residues": [[[value.real, value.imag] for value in row] for row in fitter.residues],
        "constants": [float(np.real(value)) for value in fitter.constant_coeff],
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_fitted(path):
    """(Channel, fit) from save_fitted(); the Channel's network is the fitted line on the project's grid."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a fitted channel: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FITTED_FORMAT:
        raise ValueError(f"{path}: format {data.get('format') if isinstance(data, dict) else None!r}, "
                         f"{FITTED_FORMAT!r} expected")
    fitter = SimpleNamespace(
        poles=np.array([complex(*pole) for pole in data["poles"]]),
        residues=np.array([[complex(*value) for value in row] for row in data["residues"]]),
        constant_coeff=np.array(data["constants"], dtype=float),
    )
    if fitter.residues.shape != (4, len(fitter.poles)) or fitter.constant_coeff.shape != (4,):
        raise ValueError(f"{path}: residues or constants do not match a 2-port with {len(fitter.poles)} poles")
    frequency = skrf.Frequency.from_f(frequency_grid(), unit="Hz")
    network = skrf.Network(frequency=frequency, s=fitted_response(fitter, frequency.f, data["delay_s"]),
                           z0=REFERENCE_IMPEDANCE)
    channel = Channel(float(data["loss_db"]), float("nan"), float(data["delay_s"]), network, source=data["source"])
    network.name = channel.name
    return channel, fitter


def simulate_pulse(loss, folder, width=UNIT_INTERVAL, edge=20e-12, start=100e-12, stop=None, pad=0.0):
    """Run the SPICE view in ngspice and return (time, far-end differential voltage).

    The deck drives a 1 V open-circuit differential pulse through 50 ohm a side
    and loads each output with 50 ohm, with an optional pad capacitance on
    every pin, the same set-up as pulse_response().
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel = make_channel(loss)
    name = write_spice(loss, folder / f"{channel.name}.sp")
    stop = stop or start + channel.delay + 25 * width
    corners = [0, start, start + edge, start + width, start + width + edge]
    positive = " ".join(f"{t:.6e} {v:g}" for t, v in zip(corners, [0, 0, 0.5, 0.5, 0]))
    negative = " ".join(f"{t:.6e} {v:g}" for t, v in zip(corners, [0, 0, -0.5, -0.5, 0]))
    pads = "".join(f"cpad{node} {node} 0 {pad:g}\n" for node in ("inp", "inn", "outp", "outn")) if pad else ""
    deck = f"""{name} pulse response
.include {name}.sp
vp sp 0 pwl({positive})
vn sn 0 pwl({negative})
rsp sp inp 50
rsn sn inn 50
xline inp inn outp outn 0 {name}
rlp outp 0 50
rln outn 0 50
{pads}.control
tran 5p {stop:.6e} 0 5p
wrdata {name}_pulse.txt v(outp)-v(outn)
quit
.endc
.end
"""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}_pulse.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}_pulse.sp"], cwd=folder, capture_output=True, text=True, timeout=600
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    time, values = read_wrdata(folder / f"{name}_pulse.txt")
    return time, values[:, 0]


if __name__ == "__main__":
    print(write_spice(float(sys.argv[1]), sys.argv[2]))
