"""Trim procedure tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from potentiostat.measure import Reading, TrimError
from potentiostat.trim import START, TARGET_KOHM, candidates, choose, code_steps, propose, read_records, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GROUPS = (1, 2, 4, 8, 16)
OFFSET_UA = 1.5


def units(code, groups=GROUPS):
    return 86 + sum(size for bit, size in enumerate(groups) if code >> bit & 1)


NOMINAL_CODE = TARGET_KOHM * 101.5 / 2.0 - 86


def readings_for(pair, source, sink, high_ua=500.0, vdd=3.3):
    vref = vdd / 2
    currents = (9.8, high_ua + 1.3, -10.1, -high_ua + 0.6)
    return [
        Reading(*pair, current, vref - (source if current > 0 else sink) * (current + OFFSET_UA) / 1000, vref, vdd)
        for current in currents
    ]


class Part:
    """Model part whose halves need the exact codes code_p and code_n"""

    def __init__(self, code_p=NOMINAL_CODE, code_n=NOMINAL_CODE, coupling=0.027,
                 groups_p=GROUPS, groups_n=GROUPS, high_ua=500.0, vdd=3.3, drop=()):
        self.gain_p = TARGET_KOHM / (86 + code_p)
        self.gain_n = TARGET_KOHM / (86 + code_n)
        self.coupling = coupling
        self.groups_p, self.groups_n = groups_p, groups_n
        self.high_ua, self.vdd, self.drop = high_ua, vdd, drop
        self.batches = []

    def slopes(self, code_p, code_n):
        half_p = self.gain_p * units(code_p, self.groups_p)
        half_n = self.gain_n * units(code_n, self.groups_n)
        c = self.coupling
        return (1 - c) * half_p + c * half_n, (1 - c) * half_n + c * half_p

    def measure(self, pairs):
        self.batches.append(list(pairs))
        return [
            reading
            for pair in pairs if pair not in self.drop
            for reading in readings_for(pair, *self.slopes(*pair), self.high_ua, self.vdd)
        ]


def first_readings(**options):
    return Part(**options).measure([START])


# known answers

# Parts that need a code near 0 are driven at 430 uA, because 500 uA clips at the start codes.
@pytest.mark.parametrize("coupling", [0.027, 0.0])
@pytest.mark.parametrize("code_p, code_n, high_ua", [
    (NOMINAL_CODE, NOMINAL_CODE, 500.0),
    (15.3, 16.2, 500.0),
    (16.4, 14.7, 500.0),
    (0.3, 30.8, 430.0),
    (30.8, 0.3, 430.0),
    (31.45, 31.2, 500.0),
    (-0.4, 12.6, 430.0),
])
def test_known_codes(code_p, code_n, high_ua, coupling):
    part = Part(code_p, code_n, coupling, high_ua=high_ua)
    result = trim(part.measure, coupling)
    expected = (min(max(round(code_p), 0), 31), min(max(round(code_n), 0), 31))

    assert result.proposal.exact_p == pytest.approx(code_p, abs=1e-6)
    assert result.proposal.exact_n == pytest.approx(code_n, abs=1e-6)
    assert (result.proposal.code_p, result.proposal.code_n) == expected
    assert (result.code_p, result.code_n) == expected
    source, sink = part.slopes(*expected)
    assert result.source_kohm == pytest.approx(source, rel=1e-9)
    assert result.sink_kohm == pytest.approx(sink, rel=1e-9)
    assert result.source_error_pct == pytest.approx(100 * (source / TARGET_KOHM - 1), abs=1e-7)
    assert result.sink_error_pct == pytest.approx(100 * (sink / TARGET_KOHM - 1), abs=1e-7)


def test_nominal_part_reads_its_errors():
    result = trim(Part().measure)
    assert (result.code_p, result.code_n) == (15, 15)
    assert result.source_kohm == pytest.approx(2.0 * 101 / 101.5, rel=1e-9)
    assert result.source_error_pct == pytest.approx(-0.3930, abs=1e-4)
    assert result.sink_error_pct == pytest.approx(-0.3930, abs=1e-4)


@pytest.mark.parametrize("start", [(12, 20), (10, 30)])
def test_other_start_codes(start):
    result = trim(Part(7.2, 24.4).measure, start=start)
    assert result.proposal.exact_p == pytest.approx(7.2, abs=1e-6)
    assert result.proposal.exact_n == pytest.approx(24.4, abs=1e-6)
    assert (result.code_p, result.code_n) == (7, 24)


# A part whose rppd is 10% high needs code 5.96 in both halves.
def test_high_rppd_part_from_the_documented_start():
    part = Part(5.96, 5.96)
    result = trim(part.measure)
    assert START == (12, 12)
    assert part.batches[0] == [START]
    assert (result.code_p, result.code_n) == (6, 6)


def test_high_rppd_part_clips_from_the_middle_codes():
    with pytest.raises(TrimError, match=r"clipped reading at codes \(16, 16\), \+501\.3 uA"):
        trim(Part(5.96, 5.96).measure, start=(16, 16))


def test_measure_called_in_two_batches():
    part = Part(7.2, 24.4)
    result = trim(part.measure)
    assert part.batches == [[START], candidates(7, 24)]
    assert part.batches[1] == [(7, 24), (6, 24), (8, 24), (7, 23), (7, 25)]
    assert len(result.readings) == 4 + 4 * 5
    assert result.readings[:4] == tuple(part.measure([START]))


def test_candidates_stay_within_codes():
    assert candidates(0, 31) == [(0, 31), (1, 31), (0, 30)]
    assert candidates(31, 0) == [(31, 0), (30, 0), (31, 1)]


# joint solve of both codes

def test_coupling_solved_jointly():
    readings = Part(7.2, 24.4, coupling=0.027).measure([START])
    joint = propose(readings, coupling=0.027)
    assert (joint.code_p, joint.code_n) == (7, 24)
    assert joint.exact_p == pytest.approx(7.2, abs=1e-6)

    # A solve that ignores the coupling lands a code high on the sourcing half.
    separate = propose(readings, coupling=0.0)
    assert (separate.code_p, separate.code_n) == (8, 24)


# nearest of the candidates

@pytest.mark.parametrize("half", ["p", "n"])
@pytest.mark.parametrize("group_16, exact, proposed, chosen", [
    (14.8, 15.6, 16, 17),
    (17.2, 15.55, 16, 15),
])
def test_neighbour_beats_proposal(half, group_16, exact, proposed, chosen):
    groups = (1, 2, 4, 8, group_16)
    if half == "p":
        part = Part(code_p=exact, groups_p=groups)
    else:
        part = Part(code_n=exact, groups_n=groups)
    result = trim(part.measure)
    codes = {"p": (result.proposal.code_p, result.code_p), "n": (result.proposal.code_n, result.code_n)}
    assert codes[half] == (proposed, chosen)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slopes, best", [
    ({(15, 15): (1.990, 2.004), (14, 15): (2.000, 1.999)}, (14, 15)),
    ({(15, 15): (2.002, 1.995), (14, 15): (2.007, 1.998)}, (15, 15)),
])
def test_choose_keeps_smaller_larger_error(slopes, best, order):
    pairs = list(slopes)[::order]
    readings = [reading for pair in pairs for reading in readings_for(pair, *slopes[pair])]
    result = choose(readings, pairs)
    assert (result.code_p, result.code_n) == best
    assert result.source_kohm == pytest.approx(slopes[best][0], rel=1e-9)


@pytest.mark.parametrize("pairs", [[(15, 15), (14, 15)], [(14, 15), (15, 15)]])
def test_choose_keeps_first_of_equals(pairs):
    readings = [reading for pair in pairs for reading in readings_for(pair, 1.990, 1.996)]
    assert (choose(readings, pairs).code_p, choose(readings, pairs).code_n) == pairs[0]


def test_no_code_within_tolerance():
    part = Part(groups_p=(1, 2, 4, 6, 16))
    with pytest.raises(TrimError, match=r"trim failed: at the nearest codes \(17, 15\) the sourced slope of 2\.0285 kohm is \+1\.53% "):
        trim(part.measure)


# swapped directions

def test_sourced_current_moving_out_up():
    readings = first_readings()
    readings[:2] = [Reading(*START, r.current_ua, 2 * r.vref_v - r.out_v, r.vref_v, r.vdd_v) for r in readings[:2]]
    with pytest.raises(TrimError, match=r"swapped direction at codes \(12, 12\): sourced current of \+501\.3 uA moves OUT up"):
        propose(readings)


def test_source_and_sink_records_exchanged():
    readings = first_readings()
    exchanged = [Reading(*START, -r.current_ua, r.out_v, r.vref_v, r.vdd_v) for r in readings]
    with pytest.raises(TrimError, match=r"swapped direction at codes \(12, 12\): sourced current of \+499\.4 uA moves OUT up"):
        propose(exchanged)


@pytest.mark.parametrize("low, high, half", [(0, 1, "sourced"), (2, 3, "sunk")])
def test_edges_exchanged(low, high, half):
    readings = first_readings()
    one, other = readings[low], readings[high]
    readings[low] = Reading(*START, one.current_ua, other.out_v, one.vref_v, one.vdd_v)
    readings[high] = Reading(*START, other.current_ua, one.out_v, other.vref_v, other.vdd_v)
    with pytest.raises(TrimError, match=rf"swapped records at codes \(12, 12\): the {half} slope is -"):
        propose(readings)


# missing and garbled records

def test_missing_point():
    readings = first_readings()
    del readings[2]
    with pytest.raises(TrimError, match=r"missing records: no reading at -10 uA for codes \(12, 12\)"):
        propose(readings)


def test_missing_code_pair():
    part = Part(7.2, 24.4, drop={(7, 25)})
    with pytest.raises(TrimError, match=r"missing records: no readings for codes \(7, 25\)"):
        trim(part.measure)


def test_missing_start_pair():
    with pytest.raises(TrimError, match=r"missing records: no readings for codes \(12, 12\)"):
        trim(Part(drop={START}).measure)


@pytest.mark.parametrize("change, message", [
    (lambda row: row[:5], r"5 fields, expected 6"),
    (lambda row: row + (3.3,), r"7 fields, expected 6"),
    (lambda row: row[:2] + ("ten",) + row[3:], r"current_ua is not a number"),
    (lambda row: row[:3] + (math.nan,) + row[4:], r"out_v is not finite"),
    (lambda row: (32,) + row[1:], r"code_p is not a code from 0 to 31"),
    (lambda row: row[:4] + (3.4,) + row[5:], r"VREF does not lie between 0 V and VDD"),
], ids=["five_fields", "seven_fields", "text", "nan", "code", "vref"])
def test_garbled_reading(change, message):
    readings = [tuple(vars(reading).values()) for reading in first_readings()]
    readings[1] = change(readings[1])
    with pytest.raises(TrimError, match=r"garbled reading \(.*\): " + message):
        propose(readings)


def test_duplicated_point():
    readings = first_readings()
    copy = readings[1]
    assert propose(readings + [copy]).code_p == 15
    different = Reading(*START, copy.current_ua, copy.out_v + 0.001, copy.vref_v, copy.vdd_v)
    with pytest.raises(TrimError, match=r"garbled records: two different readings at \+500 uA for codes \(12, 12\)"):
        propose(readings + [different])


def test_current_at_no_point():
    readings = first_readings()
    stray = readings[0]
    readings[0] = Reading(*START, 120.0, stray.out_v, stray.vref_v, stray.vdd_v)
    with pytest.raises(TrimError, match=r"garbled reading at codes \(12, 12\): \+120\.00 uA is near none"):
        propose(readings)


# clipped, out of range and broken parts

@pytest.mark.parametrize("options, message", [
    ({"code_p": 0.3}, r"codes \(12, 12\), \+501\.3 uA: OUT 0\.514 V lies outside 0\.55 V to 2\.75 V"),
    ({"code_n": 0.3}, r"codes \(12, 12\), -499\.4 uA: OUT 2\.775 V lies outside 0\.55 V to 2\.75 V"),
])
def test_clipped_reading(options, message):
    # A part that needs a code near 0 clips at 500 uA from the start codes.
    with pytest.raises(TrimError, match=r"clipped reading at " + message):
        trim(Part(**options).measure)


@pytest.mark.parametrize("options, message", [
    ({"code_p": 33.0}, r"the sourcing half needs code 33\.00"),
    ({"code_n": -1.2, "high_ua": 430.0}, r"the sinking half needs code -1\.20"),
])
def test_code_out_of_range(options, message):
    with pytest.raises(TrimError, match=r"code out of range: " + message + r".*cannot be trimmed"):
        trim(Part(**options).measure)


@pytest.mark.parametrize("code_p, slope", [(70.0, r"1\.2\d+"), (-14.0, r"2\.69\d+")])
def test_slope_far_from_design(code_p, slope):
    part = Part(code_p, high_ua=380.0)
    with pytest.raises(TrimError, match=rf"sourced slope of {slope} kohm .* outside 1\.4 to 2\.6 kohm: wrong range"):
        trim(part.measure)


@pytest.mark.parametrize("vdd, accepted", [(3.36, True), (3.24, True), (3.37, False), (3.2, False)])
def test_supply(vdd, accepted):
    part = Part(vdd=vdd)
    if accepted:
        assert trim(part.measure).code_p == 15
    else:
        with pytest.raises(TrimError, match=rf"supply of {vdd:.3f} V at codes \(12, 12\).* outside 3\.3 V \+-2%"):
            trim(part.measure)


# tester files

def run_trim(*names):
    command = [sys.executable, "-m", "potentiostat.trim", *(str(CASES / name) for name in names)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_read_records():
    readings = read_records(CASES / "first.csv")
    assert len(readings) == 4
    assert readings[1] == Reading(12, 12, 501.3, 0.598110, 1.65, 3.3)


def test_command_proposes_codes():
    run = run_trim("first.csv")
    print(run.stdout)
    assert run.returncode == 0
    assert "proposed codes: TRIM_P = 7 (7.20), TRIM_N = 24 (24.40)" in run.stdout


def test_command_chooses_codes():
    run = run_trim("first.csv", "neighbours.csv")
    print(run.stdout)
    assert run.returncode == 0
    assert "chosen codes: TRIM_P = 7, TRIM_N = 24" in run.stdout
    assert "sourced slope = 1.9936 kohm (-0.22% from 1.998 kohm)" in run.stdout
    assert "sunk slope = 1.9908 kohm (-0.36% from 1.998 kohm)" in run.stdout


@pytest.mark.parametrize("name, message", [
    ("garbled_text.csv", r"garbled_text.csv line 5: garbled reading .*: out_v is not a number"),
    ("garbled_fields.csv", r"garbled_fields.csv line 4: garbled reading .*: 5 fields, expected 6"),
    ("garbled_nan.csv", r"garbled_nan.csv line 6: garbled reading .*: current_ua is not finite"),
    ("duplicated.csv", r"two different readings at -500 uA for codes \(12, 12\)"),
    ("missing_point.csv", r"missing records: no reading at \+500 uA for codes \(12, 12\)"),
    ("swapped.csv", r"swapped direction at codes \(12, 12\): sourced current"),
    ("clipped.csv", r"clipped reading at codes \(12, 12\), -499\.4 uA"),
    ("empty.csv", r"missing records: .*empty.csv holds no readings"),
    ("other_start.csv", r"first records must be taken at the start codes \(12, 12\), not at \(16, 16\)"),
])
def test_command_rejects(name, message):
    run = run_trim(name)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.startswith("trim rejected: ")
    assert re.search(message, run.stderr)


def test_command_rejects_missing_neighbour():
    run = run_trim("first.csv", "neighbours_missing.csv")
    assert run.returncode == 1
    assert "missing records: no readings for codes (8, 24)" in run.stderr


# Code steps at the chosen codes

@pytest.mark.parametrize("code_p, code_n", [(NOMINAL_CODE, NOMINAL_CODE), (5.2, 26.8), (26.8, 5.2)])
def test_code_steps_known_answer(code_p, code_n):
    part = Part(code_p, code_n, coupling=0.0)
    result = trim(part.measure)
    source, sink = code_steps(result)
    print(f"codes {result.code_p} {result.code_n}: steps {source:.4f}% and {sink:.4f}%")
    # Either neighbour adds or takes one unit of the chosen pair's units.
    assert source == pytest.approx(100.0 / units(result.code_p), rel=1e-6)
    assert sink == pytest.approx(100.0 / units(result.code_n), rel=1e-6)


def test_code_steps_from_the_lower_neighbour():
    part = Part(30.9, NOMINAL_CODE, coupling=0.0)
    result = trim(part.measure)
    assert result.code_p == 31
    assert code_steps(result)[0] == pytest.approx(100.0 / units(31), rel=1e-6)


def test_code_steps_refuse_a_missing_neighbour():
    part = Part()
    result = trim(part.measure)
    kept = tuple(reading for reading in result.readings if reading.code_n == result.code_n)
    with pytest.raises(TrimError, match="no two pairs one TRIM_N code apart"):
        code_steps(result.__class__(**{**result.__dict__, "readings": kept}))
