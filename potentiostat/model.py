"""Behavioural model of the potentiostat macro"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

NOMINAL_OHM = 2000.0
FULL_SCALE_UA = 500.0
SWING_V = 0.8


class ModelError(ValueError):
    """Parameters or inputs that the model must refuse"""


# Parameter checks

def number(data, name, positive=False):
    if name not in data:
        raise ModelError(f"missing parameter {name}")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"garbled parameter {name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"garbled parameter {name}: {value} is not finite")
    if positive and not value > 0.0:
        raise ModelError(f"garbled parameter {name}: {value} must be positive")
    return value


def series(data, name, length=None):
    if name not in data:
        raise ModelError(f"missing parameter {name}")
    value = data[name]
    if not isinstance(value, (list, tuple)) or not value:
        raise ModelError(f"garbled parameter {name}: not a list of numbers")
    numbers = [number({name: item}, name) for item in value]
    if length is not None and len(numbers) != length:
        raise ModelError(f"garbled parameter {name}: {len(numbers)} values against {length} frequencies")
    return tuple(numbers)


def table(data, name, rows, length):
    """A list of rows, one for each cell current, each of one value a frequency."""
    if name not in data:
        raise ModelError(f"missing parameter {name}")
    value = data[name]
    if not isinstance(value, (list, tuple)) or len(value) != rows:
        raise ModelError(f"garbled parameter {name}: not {rows} rows, one for each cell current")
    return tuple(series({name: row}, name, length) for row in value)


@dataclass(frozen=True)
class CopyRatio:
    """One half's copy ratio k(I) = k0 * (1 + change * (|I| / 500 uA)^order) at its trimmed code."""

    at_zero: float
    change: float
    order: float

    def __call__(self, current_ua):
        share = np.abs(np.asarray(current_ua, dtype=float)) / FULL_SCALE_UA
        return self.at_zero * (1.0 + self.change * share**self.order)

    @classmethod
    def from_dict(cls, data, half):
        if not isinstance(data, dict):
            raise ModelError(f"missing parameter {half}: no copy ratio")
        ratio = cls(
            number(data, "at_zero", positive=True),
            number(data, "change"),
            number(data, "order", positive=True),
        )
        if abs(ratio.change) >= 0.5:
            raise ModelError(f"garbled parameter {half}.change: {ratio.change} is not a small change")
        return ratio


@dataclass(frozen=True)
class Parameters:
    corner: str
    feedback_ohm: float
    offset_v: float
    source: CopyRatio
    sink: CopyRatio
    supply_current_ua: tuple
    supply_hz: tuple
    supply_real_ua_per_v: tuple
    supply_imag_ua_per_v: tuple
    noise_floor_pa: float
    flicker_corner_hz: float

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("model parameters are not a table")
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError("missing parameter corner")
        corner_hz = number(data, "flicker_corner_hz")
        if corner_hz < 0.0:
            raise ModelError(f"garbled parameter flicker_corner_hz: {corner_hz} is negative")
        frequencies = series(data, "supply_hz")
        if any(f <= 0.0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise ModelError("garbled parameter supply_hz: frequencies must be positive and ascending")
        currents = series(data, "supply_current_ua")
        if any(b <= a for a, b in zip(currents, currents[1:])):
            raise ModelError("garbled parameter supply_current_ua: currents must be ascending")
        return cls(
            corner=corner,
            feedback_ohm=number(data, "feedback_ohm", positive=True),
            offset_v=number(data, "offset_v"),
            source=CopyRatio.from_dict(data.get("source"), "source"),
            sink=CopyRatio.from_dict(data.get("sink"), "sink"),
            supply_current_ua=currents,
            supply_hz=frequencies,
            supply_real_ua_per_v=table(data, "supply_real_ua_per_v", len(currents), len(frequencies)),
            supply_imag_ua_per_v=table(data, "supply_imag_ua_per_v", len(currents), len(frequencies)),
            noise_floor_pa=number(data, "noise_floor_pa", positive=True),
            flicker_corner_hz=corner_hz,
        )

    def to_dict(self):
        return asdict(self)


def load(path):
    """Parameters from a JSON file that the model bench wrote."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no model parameters")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled model parameters ({error})") from None
    return Parameters.from_dict(data)


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")


# Readout

def transimpedance(parameters, current_ua):
    """R_T(I) = Rf * k(I), with the sourcing half's copy for I >= 0 and the sinking half's below."""
    current = np.asarray(current_ua, dtype=float)
    ratio = np.where(current >= 0.0, parameters.source(current), parameters.sink(current))
    return parameters.feedback_ohm * ratio


def readout(parameters, current_ua):
    """OUT - VREF = -R_T(I) * I + offset, in V."""
    current = np.asarray(current_ua, dtype=float)
    return -transimpedance(parameters, current) * current * 1e-6 + parameters.offset_v


def reading(out_minus_vref_v):
    """Cell current that a user reads from OUT - VREF through the nominal 2 kohm, in uA."""
    return -np.asarray(out_minus_vref_v, dtype=float) / NOMINAL_OHM * 1e6


# Supply transfer

def supply_transfer(parameters, frequency_hz, current_ua=0.0):
    """Input-referred supply transfer H(f, I) in uA/V.

    Each cell current of the table has its own response, interpolated in log
    frequency, and the responses are interpolated linearly in current. A table
    stands in for poles and zeros because the readout sees VDD through both
    loops, and the response has a zero, a resonance near 3 MHz and a notch between.
    """
    frequency, current = np.broadcast_arrays(np.asarray(frequency_hz, dtype=float),
                                             np.asarray(current_ua, dtype=float))
    low, high = parameters.supply_hz[0], parameters.supply_hz[-1]
    if np.any(frequency < low) or np.any(frequency > high):
        raise ModelError(f"supply transfer asked outside {low:g} Hz to {high:g} Hz")
    currents = np.asarray(parameters.supply_current_ua)
    margin = 0.1 * max(abs(currents[0]), abs(currents[-1]), FULL_SCALE_UA)
    if np.any(current < currents[0] - margin) or np.any(current > currents[-1] + margin):
        raise ModelError(f"supply transfer asked outside {currents[0]:g} uA to {currents[-1]:g} uA")

    # Each table row at the asked frequencies
    place = np.log10(frequency)
    table = np.log10(parameters.supply_hz)
    rows = np.array([np.interp(place, table, real) + 1j * np.interp(place, table, imag)
                     for real, imag in zip(parameters.supply_real_ua_per_v, parameters.supply_imag_ua_per_v)])
    if len(currents) == 1:
        return rows[0]

    # Linear in current between rows, held at the end rows
    held = np.clip(current, currents[0], currents[-1])
    upper = np.clip(np.searchsorted(currents, held, side="right"), 1, len(currents) - 1)
    lower = upper - 1
    share = (held - currents[lower]) / (currents[upper] - currents[lower])
    below = np.take_along_axis(rows, lower[None, ...], 0)[0]
    above = np.take_along_axis(rows, upper[None, ...], 0)[0]
    return below + share * (above - below)


def supply_ripple(parameters, time_s, amplitude_v, frequency_hz, current_ua=0.0):
    """Input-referred readout error from a sine of amplitude_v on VDD, in uA, at the cell current of each time."""
    time = np.asarray(time_s, dtype=float)
    transfer = supply_transfer(parameters, np.full(time.shape, float(frequency_hz)), current_ua)
    phase = 2.0 * math.pi * frequency_hz * time
    return amplitude_v * np.real(transfer * np.exp(1j * phase))


# Noise

def noise_density(parameters, frequency_hz):
    """Input-referred noise S(f) = floor * sqrt(1 + fc / f), in A/rtHz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    if np.any(frequency <= 0.0):
        raise ModelError("noise density asked at a frequency that is not positive")
    return parameters.noise_floor_pa * 1e-12 * np.sqrt(1.0 + parameters.flicker_corner_hz / frequency)


def noise_series(parameters, samples, rate_hz, seed):
    """Input-referred noise in uA at rate_hz, shaped from a seeded white sequence.

    White noise of one-sided density S has variance S^2 * rate / 2. The spectrum is
    scaled bin by bin to the flicker slope, and the DC bin is dropped.
    """
    if samples < 2 or rate_hz <= 0.0:
        raise ModelError(f"noise series of {samples} samples at {rate_hz} Hz")
    white = np.random.default_rng(seed).standard_normal(samples)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(samples, 1.0 / rate_hz)
    shape = np.zeros_like(frequency)
    shape[1:] = noise_density(parameters, frequency[1:]) / (parameters.noise_floor_pa * 1e-12)
    shaped = np.fft.irfft(spectrum * shape, samples)
    return shaped * parameters.noise_floor_pa * 1e-12 * math.sqrt(rate_hz / 2.0) * 1e6


# Cell dummy

@dataclass(frozen=True)
class Cell:
    """Randles dummy: CE to RE, RE to the interface, Rct across Cdl, and the WE return."""

    counter_ohm: float = 200.0
    solution_ohm: float = 300.0
    charge_ohm: float = 1300.0
    cdl_f: float = 1e-6
    return_ohm: float = 10.0

    def current(self, time_s, cell_v):
        """Cell current in uA for RE - WE return given at each time, from rest.

        The voltage is taken as linear between samples, and the double layer is
        stepped with the exact solution of its first-order equation.
        """
        time = np.asarray(time_s, dtype=float)
        voltage = np.asarray(cell_v, dtype=float)
        if time.shape != voltage.shape or time.ndim != 1 or time.size < 2:
            raise ModelError("cell drive needs matching time and voltage records")
        if np.any(np.diff(time) <= 0.0):
            raise ModelError("cell drive time does not ascend")
        series_ohm = self.solution_ohm + self.return_ohm
        if self.cdl_f <= 0.0:
            return voltage / (series_ohm + self.charge_ohm) * 1e6

        # dVc/dt = -Vc / tau + V(t) / (Rs * Cdl), with tau = Cdl * (Rs || Rct)
        rate = (series_ohm + self.charge_ohm) / (series_ohm * self.charge_ohm * self.cdl_f)
        gain = 1.0 / (series_ohm * self.cdl_f)
        layer = np.zeros_like(voltage)
        for index in range(1, time.size):
            step = time[index] - time[index - 1]
            slope = (voltage[index] - voltage[index - 1]) / step
            decay = math.exp(-rate * step)
            held = (1.0 - decay) / rate
            ramped = step / rate - (1.0 - decay) / rate**2
            layer[index] = layer[index - 1] * decay + gain * (voltage[index - 1] * held + slope * ramped)
        return (voltage - layer) / series_ohm * 1e6


# Replay

def triangle_voltage(time_s, rate_v_per_s, swing_v=SWING_V):
    """VSET - VREF of one triangle from 0 V to +swing, -swing and back, at the given times."""
    if rate_v_per_s <= 0.0:
        raise ModelError(f"triangle at {rate_v_per_s} V/s")
    quarter = swing_v / rate_v_per_s
    corners = ([0.0, quarter, 3.0 * quarter, 4.0 * quarter], [0.0, swing_v, -swing_v, 0.0])
    return np.interp(np.asarray(time_s, dtype=float), *corners)


def triangle(rate_v_per_s, sample_hz, swing_v=SWING_V):
    """Time and VSET - VREF of one triangle sampled at sample_hz."""
    if rate_v_per_s <= 0.0 or sample_hz <= 0.0:
        raise ModelError(f"triangle at {rate_v_per_s} V/s sampled at {sample_hz} Hz")
    span = 4.0 * swing_v / rate_v_per_s
    time = np.append(np.arange(0.0, span, 1.0 / sample_hz), span)
    return time, triangle_voltage(time, rate_v_per_s, swing_v)


def replay(parameters, rate_v_per_s, cell=Cell(), sample_hz=2000.0, seed=1, ripple=None):
    """One triangle on the cell, read through the model.

    ripple is (amplitude in V, frequency in Hz) of a sine on VDD, or None, with
    the frequency below half the sample rate. Returns time, VSET - VREF, the true
    current in uA, OUT - VREF and the reading in uA.
    """
    if ripple is not None and not ripple[1] < sample_hz / 2.0:
        raise ModelError(f"ripple at {ripple[1]:g} Hz needs a sample rate above {2.0 * ripple[1]:g} Hz, "
                         f"not {sample_hz:g} Hz")
    time, cell_v = triangle(rate_v_per_s, sample_hz)
    true_ua = cell.current(time, cell_v)
    noise_ua = noise_series(parameters, time.size, sample_hz, seed)
    sensed_ua = true_ua + noise_ua
    if ripple is not None:
        amplitude, frequency = ripple
        sensed_ua = sensed_ua + supply_ripple(parameters, time, amplitude, frequency, true_ua)
    out = readout(parameters, sensed_ua)
    return time, cell_v, true_ua, out, reading(out)
