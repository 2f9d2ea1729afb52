"""Link model: the transmitter's measured current steps into pads, channel and far end."""

import json
import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.special import erfcinv

from lowstack.model import channel as channels
from lowstack.model.checker import check_bits, check_waveform
from lowstack.model.eye import eye_opening, jitter_width
from lowstack.model.prbs import prbs7

FORMAT = "lowstack link model 1"
NOMINAL = Path(__file__).with_name("nominal_tt.json")

UI = 400e-12
POST_UNITS = 80
POST_CODES = 32
CHANNELS = {"4db": 4.0, "14db": 14.0, "20db": 20.0}
FAR_OHM = 50.0
FAR_CAP = 200e-15

SAMPLES_PER_UI = 128
STAT_SAMPLES_PER_UI = 256
PULSE_PERIOD_UI = 1024
LEAD_UI = 16
TAIL_UI = 1024

FIT_PRE_UI = 4
FIT_POST_UI = 48
FIT_TAIL_UI = 1024
FIT_ROWS_PER_UNKNOWN = 1.25
FIT_RESIDUAL = 0.1

RJ_RMS = 2e-12
TARGET_BER = 1e-12
MARGIN_UI = 0.25
MARGIN_V = 0.020
TRAINING = {0x55: 1, 0xAA: 0}

SHAPES = ("main_rise", "main_fall", "post_rise", "post_fall")
FIELDS = {
    "corner": str, "source": str, "shape_start": float, "shape_step": float, "shapes": dict,
    "main_unit_a": float, "post_unit_a": float, "swing_ratio": float, "output_conductance_s": float, "output_capacitance_f": float,
    "duty_points": list, "figures": dict,
}


class ModelError(ValueError):
    pass


@lru_cache(maxsize=None)
def line_length(channel):
    if channel not in CHANNELS:
        raise ModelError(f"unknown channel {channel!r}; one of {', '.join(CHANNELS)}")
    return channels.length_for_loss(CHANNELS[channel])


@lru_cache(maxsize=None)
def fitted_channel(channel):
    """(Channel, fit) of a channel named by the path of its fitted JSON (lowstack/model/touchstone.py)."""
    if not str(channel).endswith(".json"):
        raise ModelError(f"unknown channel {channel!r}; one of {', '.join(CHANNELS)} or a fitted channel's .json")
    try:
        return channels.load_fitted(channel)
    except ValueError as error:
        raise ModelError(str(error)) from None


def channel_object(channel):
    """The Channel behind a model channel name."""
    if channel in CHANNELS:
        return channels.make_channel(CHANNELS[channel])
    return fitted_channel(channel)[0]


def channel_abcd(channel, frequency):
    """ABCD terms of one side: the RLGC line for the project's channels, the fitted SPICE view for a file's."""
    if channel in CHANNELS:
        return line_abcd(frequency, line_length(channel))
    line, fitter = fitted_channel(channel)
    a = skrf.network.s2a(channels.fitted_response(fitter, frequency, line.delay), channels.REFERENCE_IMPEDANCE)
    return a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]


def line_abcd(frequency, length):
    """ABCD terms of one side of the line."""
    impedance, admittance = channels.per_metre(frequency)
    gamma_length = np.sqrt(impedance * admittance) * length
    small = np.abs(gamma_length) < 1e-6
    safe = np.where(small, 1.0, gamma_length)
    ratio = np.where(small, 1.0, np.sinh(safe) / safe)
    a = np.cosh(gamma_length)
    return a, impedance * length * ratio, admittance * length * ratio, a


def q_inverse(probability):
    """x such that the Gaussian tail Q(x) equals `probability`."""
    return math.sqrt(2) * erfcinv(2 * probability)


class LinkModel:
    def __init__(self, **parameters):
        unknown = set(parameters) - set(FIELDS)
        missing = set(FIELDS) - set(parameters)
        if unknown or missing:
            raise ModelError(f"link model parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
        for name, kind in FIELDS.items():
            value = parameters[name]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind):
                raise ModelError(f"link model parameter {name} is {type(value).__name__}, {kind.__name__} expected")
            setattr(self, name, value)
        self._check()
        self._cache = {}

    def _check(self):
        numbers = [self.shape_start, self.shape_step, self.main_unit_a, self.post_unit_a, self.swing_ratio,
                   self.output_conductance_s, self.output_capacitance_f]
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError("link model holds a value that is not finite")
        if self.shape_step <= 0 or self.output_conductance_s <= 0 or self.output_capacitance_f < 0:
            raise ModelError("shape step, output conductance and capacitance must be positive")
        if self.main_unit_a <= 0:
            raise ModelError(f"main tap unit current {self.main_unit_a} A: the main tap must drive a one positive")
        if not 0 < self.swing_ratio <= 1:
            raise ModelError(f"swing ratio {self.swing_ratio} lies outside (0, 1]")
        if set(self.shapes) != set(SHAPES):
            raise ModelError(f"edge shapes {sorted(self.shapes)}, expected {list(SHAPES)}")
        for name, shape in self.shapes.items():
            shape = np.asarray(shape, dtype=float)
            if shape.ndim != 1 or len(shape) < 16 or not np.all(np.isfinite(shape)):
                raise ModelError(f"edge shape {name} is not a finite 1-D list")
            if abs(shape[0]) > 0.05 or abs(shape[-1] - 1) > 0.05:
                raise ModelError(f"edge shape {name} runs from {shape[0]:.3f} to {shape[-1]:.3f}, not 0 to 1")
        points = np.asarray(self.duty_points, dtype=float)
        if points.ndim != 2 or points.shape[1] != 3 or len(points) < 3 or not np.all(np.isfinite(points)):
            raise ModelError("duty_points must hold at least three [trim code, clock duty, even duty] rows")
        if len({(code, duty) for code, duty, _ in points}) != len(points):
            raise ModelError("duty_points repeat a trim code and clock duty")
        if not np.all((points[:, 2] > 0.3) & (points[:, 2] < 0.7)):
            raise ModelError("an even duty in duty_points lies outside 0.3 to 0.7")
        base = points[:, 1] == points[0, 1]
        if np.count_nonzero(base) < 2 or np.all(base):
            raise ModelError("duty_points need two trim codes at the first clock duty and a row at another duty")

    # construction and storage

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("link model file does not hold a JSON object")
        if data.get("format") != FORMAT:
            raise ModelError(f"link model format {data.get('format')!r}, {FORMAT!r} expected")
        return cls(**{key: value for key, value in data.items() if key != "format"})

    def to_dict(self):
        values = {name: getattr(self, name) for name in FIELDS}
        return {"source": values.pop("source"), "format": FORMAT, **values}

    def save(self, path):
        text = json.dumps(self.to_dict(), indent=1)
        text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match[1].split()) + "]", text)
        Path(path).write_text(text + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON: {error}") from None
        return cls.from_dict(data)

    @classmethod
    def nominal(cls):
        return cls.load(NOMINAL)

    # transmitter

    def currents(self, post_code, swing=0):
        """Main and post tap current amplitudes (A) at a post code; the post one is signed.

        swing=1 is the half swing, where every unit carries swing_ratio of its full current.
        """
        if not (isinstance(post_code, (int, np.integer)) and 0 <= post_code < POST_CODES):
            raise ModelError(f"post code {post_code!r} is not an integer from 0 to {POST_CODES - 1}")
        if not (isinstance(swing, (int, np.integer)) and swing in (0, 1)):
            raise ModelError(f"swing {swing!r} is not 0 or 1")
        scale = self.swing_ratio if swing else 1.0
        return scale * self.main_unit_a * (POST_UNITS - post_code), scale * self.post_unit_a * post_code

    def odd_shift(self, trim_code, clock_duty):
        """Delay (s) of every odd slot's start against its nominal place.

        It is piecewise linear in trim code through the rows of duty_points at the first row's
        clock duty, and linear in clock duty with the mean slope of the other rows.
        """
        if not (isinstance(trim_code, (int, np.integer)) and 0 <= trim_code <= 31):
            raise ModelError(f"trim code {trim_code!r} is not an integer from 0 to 31")
        if not 0.2 < clock_duty < 0.8:
            raise ModelError(f"clock duty {clock_duty} is outside 0.2 to 0.8")
        points = np.asarray(self.duty_points, dtype=float)
        shifts = 2 * UI * points[:, 2] - UI - self.crossing_skew()
        base_duty = points[0, 1]
        base = points[:, 1] == base_duty
        order = np.argsort(points[base, 0])
        codes, base_shifts = points[base, 0][order], shifts[base][order]

        def along_code(code):
            segment = min(max(int(np.searchsorted(codes, code)) - 1, 0), len(codes) - 2)
            slope = (base_shifts[segment + 1] - base_shifts[segment]) / (codes[segment + 1] - codes[segment])
            return base_shifts[segment] + slope * (code - codes[segment])

        slopes = [(shift - along_code(code)) / (duty - base_duty)
                  for (code, duty, _), shift in zip(points[~base], shifts[~base])]
        return float(along_code(trim_code) + np.mean(slopes) * (clock_duty - base_duty))

    def crossing_skew(self):
        """Fall crossing minus rise crossing of the main tap's edges (s)."""
        return self._crossing("main_fall") - self._crossing("main_rise")

    def _crossing(self, name):
        shape = np.asarray(self.shapes[name], dtype=float)
        index = int(np.flatnonzero(shape >= 0.5)[0])
        fraction = (0.5 - shape[index - 1]) / (shape[index] - shape[index - 1])
        return self.shape_start + (index - 1 + fraction) * self.shape_step

    def even_duty(self, trim_code, clock_duty, pattern=0x55):
        """Share of a clock period taken by the even UI at the pads, from the zero crossings."""
        shift = self.odd_shift(trim_code, clock_duty)
        skew = self.crossing_skew()
        if pattern == 0x55:
            return (UI + shift + skew) / (2 * UI)
        if pattern == 0xAA:
            return (UI + shift - skew) / (2 * UI)
        raise ModelError(f"training pattern {pattern!r} is not 0x55 or 0xAA")

    def detector(self, trim_code: int, clock_duty: float, pattern: int) -> int:
        """DCD_OUT: high when the averaged pad signal is above zero, so when the UI that carries the ones is longer."""
        even = self.even_duty(trim_code, clock_duty, pattern)
        if pattern == 0x55:
            return int(even > 0.5)
        return int(even < 0.5)

    # currents and far-end waveforms

    def _edge_spectra(self, samples_per_ui, points):
        key = ("edges", samples_per_ui, points)
        if key not in self._cache:
            step = UI / samples_per_ui
            grid = self.shape_start + step * np.arange(int(len(self.shapes["main_rise"]) * self.shape_step / step))
            spectra = {}
            for name in SHAPES:
                shape = np.asarray(self.shapes[name], dtype=float)
                source = self.shape_start + self.shape_step * np.arange(len(shape))
                levels = np.interp(grid, source, shape, left=0.0, right=1.0)
                increments = np.diff(np.concatenate([[0.0], levels]))
                increments[-1] += 1.0 - levels[-1]
                padded = np.zeros(points)
                padded[:len(increments)] = increments
                spectra[name] = np.fft.rfft(padded)
            spectra["main_mean"] = (spectra["main_rise"] + spectra["main_fall"]) / 2
            spectra["post_mean"] = (spectra["post_rise"] + spectra["post_fall"]) / 2
            self._cache[key] = spectra
        return self._cache[key]

    def current(self, events, slots, trim_code, clock_duty, samples_per_ui=SAMPLES_PER_UI, start=0.0):
        """Norton current (A) over `slots` UI from (slot, step in A, edge shape) events.

        Odd slots start late by odd_shift(). The waveform is periodic over the slots, so the
        events must sum to zero and the first slot must be settled at `start`.
        """
        points = slots * samples_per_ui
        spectra = self._edge_spectra(samples_per_ui, points)
        frequency = np.fft.rfftfreq(points, UI / samples_per_ui)
        shifts = (0.0, self.odd_shift(trim_code, clock_duty))
        total = np.zeros(len(frequency), dtype=complex)
        trains = {}
        for slot, step, shape in events:
            key = (shape, slot % 2)
            if key not in trains:
                trains[key] = np.zeros(points)
            trains[key][(slot * samples_per_ui) % points] += step
        for (shape, parity), train in trains.items():
            delay = self.shape_start + shifts[parity]
            total += np.fft.rfft(train) * spectra[shape] * np.exp(-2j * np.pi * frequency * delay)
        return start + np.cumsum(np.fft.irfft(total, n=points))

    def transfer(self, channel, frequency):
        """Far-end voltage of one side for the driver's Norton current (ohm), pads and far end included."""
        a, b, c, d = channel_abcd(channel, frequency)
        omega = 2j * np.pi * frequency
        source = self.output_conductance_s + omega * self.output_capacitance_f
        load = 1 / FAR_OHM + omega * FAR_CAP
        return 1 / (source * (a + b * load) + c + d * load)

    def far_end(self, channel, current, samples_per_ui=SAMPLES_PER_UI):
        step = UI / samples_per_ui
        key = ("transfer", channel, len(current), samples_per_ui)
        if key not in self._cache:
            self._cache[key] = self.transfer(channel, np.fft.rfftfreq(len(current), step))
        voltage = np.fft.irfft(np.fft.rfft(current) * self._cache[key], n=len(current))
        return step * np.arange(len(current)), voltage

    def line_events(self, bits, post_code, first_slot, swing=0):
        """Events of a bit sequence sent from `first_slot` after ones, and back to ones after it."""
        main, post = self.currents(post_code, swing)
        sequence = np.concatenate([[1, 1], np.asarray(bits, dtype=int), [1, 1]])
        events = []
        for index in range(2, len(sequence)):
            slot = first_slot + index - 2
            change = sequence[index] - sequence[index - 1]
            if change:
                events.append((slot, 2 * main * change, "main_rise" if change > 0 else "main_fall"))
            change = sequence[index - 1] - sequence[index - 2]
            if change and post:
                events.append((slot, 2 * post * change, "post_rise" if change > 0 else "post_fall"))
        return events, main + post

    def waveform(self, channel, bits, post_code, trim_code, clock_duty, swing=0):
        """Far-end differential voltage for `bits` sent after LEAD_UI ones (bit 0 in an even slot)."""
        key = ("waveform", channel, tuple(int(bit) for bit in bits), post_code, trim_code, clock_duty, swing)
        if key not in self._cache:
            slots = 1 << math.ceil(math.log2(LEAD_UI + len(bits) + TAIL_UI))
            events, ones = self.line_events(bits, post_code, LEAD_UI, swing)
            current = self.current(events, slots, trim_code, clock_duty, start=ones)
            self._cache[key] = self.far_end(channel, current)
        return self._cache[key]

    def pulses(self, channel, post_code, trim_code, clock_duty, samples_per_ui=STAT_SAMPLES_PER_UI, swing=0):
        """Far-end response to a single one on a zero line, for a bit in an even and in an odd slot.

        Each row is referred to its own slot's start, over PULSE_PERIOD_UI.
        """
        key = ("pulses", channel, post_code, trim_code, clock_duty, samples_per_ui, swing)
        if key not in self._cache:
            main, post = self.currents(post_code, swing)
            main_rows, post_rows = self._unit_pulses(channel, trim_code, clock_duty, samples_per_ui)
            self._cache[key] = main * main_rows + post * post_rows
        return self._cache[key]

    def _unit_pulses(self, channel, trim_code, clock_duty, samples_per_ui):
        """Far-end pulses of one ampere on the main tap and on the post tap, even and odd rows.

        The pulses are linear in the tap currents, so a post code costs only their sum.
        """
        key = ("unit pulses", channel, trim_code, clock_duty, samples_per_ui)
        if key not in self._cache:
            taps = []
            for shape, delay in (("main_mean", 0), ("post_mean", 1)):
                rows = []
                for parity in (0, 1):
                    slot = 8 + parity
                    events = [(slot + delay, 1.0, shape), (slot + delay + 1, -1.0, shape)]
                    current = self.current(events, PULSE_PERIOD_UI, trim_code, clock_duty, samples_per_ui)
                    _, voltage = self.far_end(channel, current, samples_per_ui)
                    rows.append(np.roll(voltage, -slot * samples_per_ui))
                taps.append(np.array(rows))
            self._cache[key] = tuple(taps)
        return self._cache[key]

    # figures

    def bathtub(self, channel, post_code, trim_code, clock_duty, rj_rms=RJ_RMS, threshold=0.0, swing=0):
        pulses = self.pulses(channel, post_code, trim_code, clock_duty, swing=swing)
        return statistical_eye(pulses, STAT_SAMPLES_PER_UI, rj_rms / UI, threshold)

    def tj_width(self, channel, post_code, trim_code, clock_duty, rj_rms=RJ_RMS, ber=TARGET_BER, swing=0):
        phases, rates = self.bathtub(channel, post_code, trim_code, clock_duty, rj_rms, swing=swing)
        return bathtub_width(phases, rates, ber)

    def dj(self, channel, post_code, trim_code, clock_duty, swing=0):
        """Peak-to-peak spread (UI) of the zero crossings over two periods of PRBS7, no random jitter."""
        bits = np.tile(prbs7(127), 4)
        time, voltage = self.waveform(channel, bits, post_code, trim_code, clock_duty, swing)
        reference = self.sampling_reference(channel, post_code, trim_code, clock_duty, swing)
        return crossing_spread(time, voltage, bits, LEAD_UI * UI + reference, range(127, 381))

    def sampling_reference(self, channel, post_code, trim_code, clock_duty, swing=0):
        """Middle of the main lobe of the mean pulse (s after its slot start), where the far end samples first."""
        pulse = self.pulses(channel, post_code, trim_code, clock_duty, swing=swing).mean(axis=0)
        return pulse_centre(pulse, UI / STAT_SAMPLES_PER_UI)

    def time_eye(self, channel, post_code, trim_code, clock_duty, run_bits, count, swing=0):
        """Eye of the lane's own sequence, measured as the lane bench measures its far end."""
        bits = prbs7(run_bits)
        time, voltage = self.waveform(channel, bits, post_code, trim_code, clock_duty, swing)
        start = (LEAD_UI - 4) * UI
        span = channels.pulse_span(channel_object(channel))
        result = check_bits(time, voltage, UI, start, bits, span, min_bits=min(count, 127))
        window = bits[result.first_bit:result.first_bit + min(count, result.compared) - 1]
        return eye_opening(time, voltage, UI, result.first_sample, window), result

    def window_tj_width(self, channel, post_code, trim_code, clock_duty, run_bits, count, swing=0,
                        rj_rms=RJ_RMS, ber=TARGET_BER):
        """Width at `ber` of the time-domain waveform over the lane's window, from its crossings with random jitter."""
        bits = prbs7(run_bits)
        time, voltage = self.waveform(channel, bits, post_code, trim_code, clock_duty, swing)
        _, result = self.time_eye(channel, post_code, trim_code, clock_duty, run_bits, count, swing)
        window = bits[result.first_bit:result.first_bit + min(count, result.compared) - 1]
        return jitter_width(time, voltage, UI, result.first_sample, window, rj_rms, ber)

    def far_end_errors(self, channel: str, post_code: int, trim_code: int, clock_duty: float, bits: int,
                       seed: int, swing: int = 0) -> int:
        """Bits failing the margined slicer: a one must be above +20 mV and a zero below -20 mV
        at 0.25 UI either side of the eye centre, each instant moved by 2 ps rms random jitter."""
        if not (isinstance(bits, (int, np.integer)) and bits > 0):
            raise ModelError(f"bit count {bits!r} is not a positive integer")
        period = np.tile(prbs7(127), 4)
        time, voltage = self.waveform(channel, period, post_code, trim_code, clock_duty, swing)
        reference = LEAD_UI * UI + self.sampling_reference(channel, post_code, trim_code, clock_duty, swing)
        segment = period[127:381]
        centre = eye_opening(time, voltage, UI, reference + 127 * UI, segment).offset_ui

        return margined_errors(time, voltage, reference + (127 + centre) * UI, segment, bits, seed)


def margined_errors(time, voltage, first_centre, segment, bits, seed, rj_rms=RJ_RMS):
    """Bits of `segment`, repeated to `bits`, that fail the margined slicer.

    Bit n is centred at first_centre + n * UI. A one fails when either sample, 0.25 UI before
    or after its centre and each moved by its own Gaussian jitter, is below +20 mV, and a
    zero when either is above -20 mV.
    """
    segment = np.asarray(segment)
    if segment.ndim != 1 or len(segment) == 0 or not np.all((segment == 0) | (segment == 1)):
        raise ModelError("segment must be a 1-D sequence of 0 and 1")
    if not (isinstance(bits, (int, np.integer)) and bits > 0):
        raise ModelError(f"bit count {bits!r} is not a positive integer")
    last = first_centre + (len(segment) - 1 + MARGIN_UI) * UI + 6 * rj_rms
    if first_centre - MARGIN_UI * UI - 6 * rj_rms < time[0] or last > time[-1]:
        raise ModelError("margined samples reach outside the waveform")
    rng = np.random.default_rng(seed)
    index = np.arange(bits) % len(segment)
    nominal = first_centre + index * UI
    wanted = segment[index] == 1
    failed = np.zeros(bits, dtype=bool)
    for side in (-MARGIN_UI, MARGIN_UI):
        instants = nominal + side * UI + rng.normal(0.0, rj_rms, bits)
        levels = np.interp(instants, time, voltage)
        failed |= np.where(wanted, levels < MARGIN_V, levels > -MARGIN_V)
    return int(np.count_nonzero(failed))


def pulse_centre(pulse, step):
    """Middle of the span where the periodic pulse stays above half its peak, around the peak."""
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ModelError("pulse response has no positive peak")
    above = pulse >= pulse[peak] / 2
    if above.all():
        raise ModelError("pulse response never falls below half its peak")
    points = len(pulse)
    start = peak
    while above[(start - 1) % points]:
        start -= 1
    stop = peak
    while above[(stop + 1) % points]:
        stop += 1
    return (start + stop) / 2 * step


def statistical_eye(pulses, samples_per_ui, rj_ui, threshold=0.0, span_ui=0.75, bin_volts=2.5e-4):
    """Bathtub BER(phase) of random NRZ data from the pulse responses of even and odd bits.

    pulses holds one row a parity, sampled at samples_per_ui and referred to the bit's own slot.
    A bit is taken at every phase in [-span_ui, span_ui) about the middle of the mean pulse's
    main lobe; the ISI of the other bits is summed exactly on a voltage grid, and random jitter
    is a Gaussian spread of the sampling phase. Returns (phase in UI, BER).
    """
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 2 or pulses.shape[0] != 2 or not np.all(np.isfinite(pulses)):
        raise ModelError("pulses must be two finite rows, even then odd")
    if rj_ui < 0 or bin_volts <= 0:
        raise ModelError("random jitter must not be negative and the bin must be positive")
    points = pulses.shape[1]
    slots = points // samples_per_ui
    if slots * samples_per_ui != points or slots < 4:
        raise ModelError("pulse rows must hold a whole number of UI, at least 4")

    centre = pulse_centre(pulses.mean(axis=0), 1.0 / samples_per_ui)
    offsets = np.arange(-int(span_ui * samples_per_ui), int(span_ui * samples_per_ui))
    phases = offsets / samples_per_ui
    peak = np.abs(pulses).max()

    rates = np.zeros(len(phases))
    for parity in (0, 1):
        # cursors a[k, phase] of the bit k slots before the one under test
        others = [k for k in range(-slots // 2, slots // 2) if k != 0]
        positions = (centre * samples_per_ui + offsets[None, :] + np.array(others)[:, None] * samples_per_ui)
        indices = np.round(positions).astype(int) % points
        rows = np.array([(parity + k) % 2 for k in others])
        cursors = pulses[rows[:, None], indices]
        keep = np.abs(cursors).max(axis=1) >= 1e-4 * peak
        cursors = cursors[keep]
        main = pulses[parity, np.round(centre * samples_per_ui + offsets).astype(int) % points]

        # exact ISI distribution on a voltage grid, as the product of each cursor's two-point spectrum
        shifts = np.round(cursors / bin_volts).astype(int)
        shifts = shifts[np.any(shifts != 0, axis=1)]
        reach = int(np.abs(shifts).sum(axis=0).max()) + 2
        bins = 1 << math.ceil(math.log2(2 * reach + 2))
        frequency = np.arange(bins // 2 + 1) / bins
        spectrum = np.ones((len(phases), len(frequency)))
        for row in shifts:
            spectrum *= np.cos(2 * np.pi * row[:, None] * frequency[None, :])
        density = np.fft.irfft(spectrum, n=bins, axis=1)
        density = np.clip(np.fft.fftshift(density, axes=1), 0.0, None)
        below = np.cumsum(density, axis=1)
        volts = (np.arange(bins) - bins // 2) * bin_volts

        # a one fails when main + isi < threshold, a zero when -main + isi > threshold
        one_index = np.searchsorted(volts, threshold - main, side="left") - 1
        zero_index = np.searchsorted(volts, threshold + main, side="right") - 1
        one_fails = np.where(one_index >= 0, below[np.arange(len(phases)), np.clip(one_index, 0, bins - 1)], 0.0)
        zero_fails = 1.0 - np.where(zero_index >= 0, below[np.arange(len(phases)), np.clip(zero_index, 0, bins - 1)], 0.0)
        rates += 0.25 * (one_fails + np.clip(zero_fails, 0.0, 1.0))

    if rj_ui > 0:
        fine = 8
        fine_phases = np.arange(phases[0], phases[-1], 1.0 / (samples_per_ui * fine))
        fine_rates = np.interp(fine_phases, phases, rates)
        reach = int(np.ceil(9 * rj_ui * samples_per_ui * fine))
        kernel_phase = np.arange(-reach, reach + 1) / (samples_per_ui * fine)
        kernel = np.exp(-0.5 * (kernel_phase / rj_ui) ** 2)
        kernel /= kernel.sum()
        padded = np.concatenate([np.full(reach, fine_rates[0]), fine_rates, np.full(reach, fine_rates[-1])])
        rates = np.convolve(padded, kernel, mode="valid")
        phases = fine_phases
    return phases, np.clip(rates, 0.0, 1.0)


def bathtub_width(phases, rates, ber=TARGET_BER):
    """Width (UI) of the span around the bathtub's floor where BER <= ber, ends interpolated in log BER."""
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.shape != rates.shape or phases.ndim != 1 or len(phases) < 3:
        raise ModelError("bathtub phases and rates must be 1-D arrays of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(rates))) or np.any(np.diff(phases) <= 0):
        raise ModelError("bathtub is not finite or its phases do not increase")
    floor = int(np.argmin(rates))
    if rates[floor] > ber:
        return 0.0
    open_flags = rates <= ber
    if open_flags[0] or open_flags[-1]:
        raise ModelError("bathtub is still open at the end of its phase span")
    left = floor
    while open_flags[left - 1]:
        left -= 1
    right = floor
    while open_flags[right + 1]:
        right += 1
    logs = np.log10(np.maximum(rates, 1e-300))
    target = math.log10(ber)

    def cross(inside, outside):
        fraction = (target - logs[inside]) / (logs[outside] - logs[inside])
        return phases[inside] + fraction * (phases[outside] - phases[inside])

    return float(cross(right, right + 1) - cross(left, left - 1))


def crossing_spread(time, voltage, bits, first_centre, indices):
    """Peak-to-peak (UI) of the zero crossings between bits of different value.

    Bit n's nominal centre is first_centre + n * UI; the crossing between bits n and n + 1 is
    sought within half a UI of their boundary, and a transition with no crossing there counts
    as a closed eye (1 UI).
    """
    times = []
    for index in indices:
        if bits[index] == bits[index + 1]:
            continue
        boundary = first_centre + (index + 0.5) * UI
        keep = (time >= boundary - UI / 2) & (time <= boundary + UI / 2)
        t, v = time[keep], voltage[keep]
        sign = 1 if bits[index + 1] > bits[index] else -1
        found = np.flatnonzero((sign * v[:-1] < 0) & (sign * v[1:] >= 0))
        if len(found) != 1:
            return 1.0
        k = found[0]
        times.append((t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - boundary) / UI)
    if not times:
        raise ModelError("no transitions in the bits given")
    return float(max(times) - min(times))
