"""Readout gain measurements"""

import math
from dataclasses import dataclass

import numpy as np

NOMINAL_KOHM = 2.0
SLOPE_SPAN = 0.30
SWING_LIMIT_V = 0.45
CLIP_MARGIN_V = 0.10
CODES = range(32)
POINTS_UA = (10.0, 500.0, -10.0, -500.0)
FIELDS = ("code_p", "code_n", "current_ua", "out_v", "vref_v", "vdd_v")


class TrimError(ValueError):
    """Record or result that the trim must reject"""


@dataclass(frozen=True)
class Reading:
    code_p: int
    code_n: int
    current_ua: float
    out_v: float
    vref_v: float
    vdd_v: float

    @property
    def codes(self):
        return (self.code_p, self.code_n)


def as_reading(item):
    if isinstance(item, Reading):
        values = [getattr(item, name) for name in FIELDS]
    else:
        values = list(item)
    text = ", ".join(str(value) for value in values)
    if len(values) != len(FIELDS):
        raise TrimError(f"garbled reading ({text}): {len(values)} fields, expected {len(FIELDS)}")

    # convert every field
    numbers = []
    for name, value in zip(FIELDS, values):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"garbled reading ({text}): {name} is not a number") from None
        if not math.isfinite(number):
            raise TrimError(f"garbled reading ({text}): {name} is not finite")
        numbers.append(number)

    # check codes and supplies
    for name, code in zip(FIELDS[:2], numbers[:2]):
        if code != int(code) or int(code) not in CODES:
            raise TrimError(f"garbled reading ({text}): {name} is not a code from 0 to 31")
    code_p, code_n, current, out, vref, vdd = numbers
    if not 0.0 < vref < vdd:
        raise TrimError(f"garbled reading ({text}): VREF does not lie between 0 V and VDD")
    return Reading(int(code_p), int(code_n), current, out, vref, vdd)


def label(point_ua):
    return f"{point_ua:+.0f} uA"


def point_of(reading):
    magnitude = abs(reading.current_ua)
    for nominal in (10.0, 500.0):
        if 0.5 * nominal <= magnitude <= 1.5 * nominal:
            return math.copysign(nominal, reading.current_ua)
    raise TrimError(
        f"garbled reading at codes {reading.codes}: "
        f"{reading.current_ua:+.2f} uA is near none of the points +-10 and +-500 uA"
    )


def by_point(readings):
    readings = [as_reading(item) for item in readings]
    if not readings:
        raise TrimError("missing records: no readings")
    pairs = sorted({reading.codes for reading in readings})
    if len(pairs) > 1:
        raise TrimError(f"readings of one slope measurement mix the code pairs {pairs}")
    codes = pairs[0]

    # file each reading under its point
    table = {}
    for reading in readings:
        point = point_of(reading)
        if table.get(point, reading) != reading:
            raise TrimError(f"garbled records: two different readings at {label(point)} for codes {codes}")
        table[point] = reading

    missing = [label(point) for point in POINTS_UA if point not in table]
    if missing:
        raise TrimError(f"missing records: no reading at {', '.join(missing)} for codes {codes}")
    return table


def check_clipping(reading, margin_v):
    low = SWING_LIMIT_V + margin_v
    high = reading.vdd_v - SWING_LIMIT_V - margin_v
    if not low <= reading.out_v <= high:
        raise TrimError(
            f"clipped reading at codes {reading.codes}, {reading.current_ua:+.1f} uA: "
            f"OUT {reading.out_v:.3f} V lies outside {low:.2f} V to {high:.2f} V"
        )


def check_direction(reading, point):
    readout = reading.vref_v - reading.out_v
    if readout * point > 0.0:
        return
    half = "sourced" if point > 0 else "sunk"
    move = "up" if readout < 0 else "down"
    raise TrimError(
        f"swapped direction at codes {reading.codes}: {half} current of {reading.current_ua:+.1f} uA "
        f"moves OUT {move} (OUT {reading.out_v:.3f} V, VREF {reading.vref_v:.3f} V)"
    )


def slope_kohm(low, high):
    rise = (high.vref_v - high.out_v) - (low.vref_v - low.out_v)
    return 1000.0 * rise / (high.current_ua - low.current_ua)


def check_slope(slope, half, codes, low, high):
    if slope <= 0.0:
        raise TrimError(
            f"swapped records at codes {codes}: the {half} slope is {slope:.4f} kohm, "
            f"so OUT moves the wrong way from {label(low)} to {label(high)}"
        )
    least = NOMINAL_KOHM * (1.0 - SLOPE_SPAN)
    most = NOMINAL_KOHM * (1.0 + SLOPE_SPAN)
    if not least <= slope <= most:
        raise TrimError(
            f"{half} slope of {slope:.4f} kohm at codes {codes} lies outside {least:.1f} to {most:.1f} kohm: "
            f"wrong range or a broken part"
        )


def slopes(readings, clip_margin_v=CLIP_MARGIN_V):
    """Return the sourced and sunk slopes in kohm from the four readings of one code pair.

    The default margin rejects readings within 0.1 V of the swing limit, which suits the
    tester at 3.3 V. Note that at 3.0 V a trimmed part reads about 0.5 V at +500 uA, inside
    that margin, so a corner bench at low supply must pass a smaller margin.
    """
    table = by_point(readings)
    codes = table[POINTS_UA[0]].codes

    # reject clipped and reversed readings
    for reading in table.values():
        check_clipping(reading, clip_margin_v)
    for point in (500.0, -500.0):
        check_direction(table[point], point)

    # take each slope from its own pair of points
    source = slope_kohm(table[10.0], table[500.0])
    sink = slope_kohm(table[-10.0], table[-500.0])
    check_slope(source, "sourced", codes, 10.0, 500.0)
    check_slope(sink, "sunk", codes, -10.0, -500.0)
    return source, sink


def gain_errors(readings, nominal_kohm=NOMINAL_KOHM, clip_margin_v=CLIP_MARGIN_V):
    source, sink = slopes(readings, clip_margin_v)
    return 100.0 * (source / nominal_kohm - 1.0), 100.0 * (sink / nominal_kohm - 1.0)


def readout_error(time_s, out_v, vref_v, true_ua, transimpedance_kohm=NOMINAL_KOHM):
    time = np.asarray(time_s, dtype=float)
    out = np.asarray(out_v, dtype=float)
    vref = np.asarray(vref_v, dtype=float)
    true = np.asarray(true_ua, dtype=float)

    # check the record
    if time.ndim != 1 or time.size == 0:
        raise ValueError("readout record is empty")
    for name, values in (("out_v", out), ("vref_v", vref), ("true_ua", true)):
        if values.shape != time.shape and not (name == "vref_v" and values.ndim == 0):
            raise ValueError(f"{name} holds {values.size} points against {time.size} time points")
    for name, values in (("time_s", time), ("out_v", out), ("vref_v", vref), ("true_ua", true)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds a point that is not finite")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time_s does not ascend")
    if not transimpedance_kohm > 0.0:
        raise ValueError("transimpedance must be positive")

    readout = 1000.0 * (vref - out) / transimpedance_kohm
    return float(np.max(np.abs(readout - true)))


def worst(values):
    numbers = [float(value) for value in values]
    if not numbers:
        raise ValueError("no values to pick from")
    if any(math.isnan(number) for number in numbers):
        raise ValueError("a value is NaN")
    return max(numbers, key=abs)
