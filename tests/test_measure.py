"""Readout measurement tests"""

import math

import numpy as np
import pytest

from potentiostat.measure import Reading, TrimError, gain_errors, readout_error, slopes, worst

CURRENTS_UA = (10.4, 497.0, -9.6, -503.0)


def readings(source=2.0314, sink=1.9721, offset_ua=2.0, vdd=3.3, vref_shift=0.0):
    """Readings of a part with the given slopes, offset and a VREF step between points"""
    rows = []
    for index, current in enumerate(CURRENTS_UA):
        vref = vdd / 2 + vref_shift * (index % 2)
        slope = source if current > 0 else sink
        rows.append(Reading(16, 16, current, vref - slope * (current + offset_ua) / 1000, vref, vdd))
    return rows


# slopes

def test_slopes_known_answer():
    source, sink = slopes(readings(vref_shift=0.003))
    assert source == pytest.approx(2.0314, rel=1e-9)
    assert sink == pytest.approx(1.9721, rel=1e-9)


def test_slopes_ignore_order():
    assert slopes(readings()[::-1]) == pytest.approx(slopes(readings()), rel=1e-12)


@pytest.mark.parametrize("low, high, half", [(0, 1, "sourced"), (2, 3, "sunk")])
def test_slopes_reject_exchanged_edges(low, high, half):
    rows = readings()
    one, other = rows[low], rows[high]
    rows[low] = Reading(16, 16, other.current_ua, one.out_v, one.vref_v, one.vdd_v)
    rows[high] = Reading(16, 16, one.current_ua, other.out_v, other.vref_v, other.vdd_v)
    with pytest.raises(TrimError, match=rf"swapped records at codes \(16, 16\): the {half} slope is -"):
        slopes(rows)


def test_slopes_reject_reversed_sign():
    rows = [Reading(16, 16, r.current_ua, 2 * r.vref_v - r.out_v, r.vref_v, r.vdd_v) for r in readings()]
    with pytest.raises(TrimError, match=r"sourced current of \+497\.0 uA moves OUT up"):
        slopes(rows)


def test_slopes_reject_missing_and_garbled():
    with pytest.raises(TrimError, match=r"missing records: no reading at \+10 uA"):
        slopes(readings()[1:])
    with pytest.raises(TrimError, match=r"garbled reading \(.*\): out_v is not finite"):
        slopes(readings()[:3] + [(16, 16, -503.0, math.nan, 1.65, 3.3)])
    with pytest.raises(TrimError, match=r"mix the code pairs \[\(15, 16\), \(16, 16\)\]"):
        slopes(readings()[:3] + [(15, 16, -503.0, 2.65, 1.65, 3.3)])


def test_slopes_clip_margin_at_low_supply():
    rows = readings(source=1.985, sink=1.985, vdd=3.0)
    with pytest.raises(TrimError, match=r"clipped reading at codes \(16, 16\), \+497\.0 uA: OUT 0\.509 V"):
        slopes(rows)
    assert slopes(rows, clip_margin_v=0.05)[0] == pytest.approx(1.985, rel=1e-9)


# gain errors

def test_gain_errors_known_answer():
    source, sink = gain_errors(readings(source=2.03, sink=1.97))
    assert source == pytest.approx(1.5, abs=1e-9)
    assert sink == pytest.approx(-1.5, abs=1e-9)
    assert gain_errors(readings(source=2.03, sink=1.97), nominal_kohm=1.993)[0] == pytest.approx(1.8565, abs=1e-4)


# readout error over a record

def record(first_error, second_error, transimpedance_kohm=2.0):
    time = np.linspace(0.0, 1.0, 1001)
    true = 400.0 * np.sin(2 * np.pi * time)
    error = first_error * np.exp(-((time - 0.3) / 0.02) ** 2) + second_error * np.exp(-((time - 0.7) / 0.02) ** 2)
    out = 1.65 - transimpedance_kohm * (true + error) / 1000.0
    return time, out, np.full_like(time, 1.65), true


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0), (-3.0, 5.0)])
def test_readout_error_takes_largest(first, second):
    assert readout_error(*record(first, second)) == pytest.approx(5.0, abs=1e-9)


def test_readout_error_uses_transimpedance():
    time, out, vref, true = record(1.0, -2.0, transimpedance_kohm=1.9)
    assert readout_error(time, out, vref, true, transimpedance_kohm=1.9) == pytest.approx(2.0, abs=1e-9)
    assert readout_error(time, out, 1.65, true, transimpedance_kohm=1.9) == pytest.approx(2.0, abs=1e-9)
    assert readout_error(time, out, vref, true) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda t, o, v, i: ([], [], [], []), "empty"),
    (lambda t, o, v, i: (t, o[:-1], v, i), r"out_v holds 1000 points against 1001"),
    (lambda t, o, v, i: (t, o, v, i[:5]), r"true_ua holds 5 points"),
    (lambda t, o, v, i: (t, np.where(t == 0.5, np.nan, o), v, i), r"out_v holds a point that is not finite"),
    (lambda t, o, v, i: (t[::-1], o, v, i), r"time_s does not ascend"),
], ids=["empty", "short_out", "short_true", "nan", "descending"])
def test_readout_error_rejects_bad_record(change, message):
    with pytest.raises(ValueError, match=message):
        readout_error(*change(*record(1.0, 1.0)))


# worst value

@pytest.mark.parametrize("values, expected", [
    ([2.0, -2.5], -2.5),
    ([-2.5, 2.0], -2.5),
    ([2.5, -2.0], 2.5),
    ([-2.0, 2.5], 2.5),
    ([0.1, -0.3, 0.2], -0.3),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        worst(values)
