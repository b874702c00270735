"""Production trim of the readout gain

Tester records are CSV files with one reading a line:

    code_p, code_n, current_ua, out_v, vref_v, vdd_v
    16, 16, 10.03, 1.62994, 1.65000, 3.3000

    Field       Unit  Content
    code_p            TRIM_P code applied, 0 to 31
    code_n            TRIM_N code applied, 0 to 31
    current_ua  uA    true cell current, positive when CE sources
    out_v       V     OUT
    vref_v      V     VREF
    vdd_v       V     VDD

Blank lines, lines starting with # and a header line of the field names are skipped.
Each code pair needs one reading near each of +10, +500, -10 and -500 uA, within
half of that value either way.

Run it as

    python3 -m potentiostat.trim FIRST.csv [NEIGHBOURS.csv]

FIRST.csv holds the four readings at the start codes (12, 12), and the proposed codes
are printed from it alone. The start is below the middle of the range because at codes
(16, 16) a part whose rppd is 10% high reads within the clip band at 500 uA. NEIGHBOURS.csv then holds four readings for every candidate:
the proposed pair and each pair one code away in either half, within 0 to 31. Both files
give the chosen codes and slopes. Any rejection exits with status 1 and its reason.
"""

import csv
import math
import sys
from dataclasses import dataclass

from potentiostat.measure import CODES, FIELDS, TrimError, as_reading, slopes

TARGET_KOHM = 1.998
TOLERANCE_PCT = 0.65
COUPLING = 0.027
FIXED_UNITS = 86
START = (12, 12)
SUPPLY_V = 3.3
SUPPLY_TOLERANCE = 0.02


@dataclass(frozen=True)
class Proposal:
    code_p: int
    code_n: int
    exact_p: float
    exact_n: float
    source_kohm: float
    sink_kohm: float
    readings: tuple


@dataclass(frozen=True)
class TrimResult:
    code_p: int
    code_n: int
    source_kohm: float
    sink_kohm: float
    source_error_pct: float
    sink_error_pct: float
    proposal: Proposal
    readings: tuple


def check_start(readings):
    pairs = sorted({as_reading(item).codes for item in readings})
    if pairs != [START]:
        raise TrimError(f"first records must be taken at the start codes {START}, not at {', '.join(map(str, pairs))}")


def read_records(path):
    readings = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle), 1):
            fields = [field.strip() for field in row]
            if not any(fields) or fields[0].startswith("#") or fields == list(FIELDS):
                continue
            try:
                readings.append(as_reading(fields))
            except TrimError as error:
                raise TrimError(f"{path} line {number}: {error}") from None
    if not readings:
        raise TrimError(f"missing records: {path} holds no readings")
    return readings


def check_supply(reading):
    if abs(reading.vdd_v / SUPPLY_V - 1.0) > SUPPLY_TOLERANCE:
        raise TrimError(
            f"supply of {reading.vdd_v:.3f} V at codes {reading.codes}, {reading.current_ua:+.1f} uA "
            f"lies outside {SUPPLY_V} V +-{100 * SUPPLY_TOLERANCE:.0f}%"
        )


def group(readings, pairs):
    groups = {}
    for item in readings:
        reading = as_reading(item)
        groups.setdefault(reading.codes, []).append(reading)
    for pair in pairs:
        if pair not in groups:
            raise TrimError(f"missing records: no readings for codes {pair}")
        for reading in groups[pair]:
            check_supply(reading)
    return {pair: groups[pair] for pair in pairs}


def error_pct(slope):
    return 100.0 * (slope / TARGET_KOHM - 1.0)


def round_code(exact, half):
    if not CODES[0] - 0.5 <= exact <= CODES[-1] + 0.5:
        raise TrimError(
            f"code out of range: the {half} half needs code {exact:.2f}, beyond 0 to 31 "
            f"by more than half a step, so the part cannot be trimmed"
        )
    return min(max(math.floor(exact + 0.5), CODES[0]), CODES[-1])


def propose(readings, coupling=COUPLING):
    if not 0.0 <= coupling < 0.25:
        raise ValueError(f"coupling {coupling} lies outside 0 to 0.25")
    readings = [as_reading(item) for item in readings]
    pairs = sorted({reading.codes for reading in readings})
    if len(pairs) > 1:
        raise TrimError(f"first records must hold one code pair, not {pairs}")
    groups = group(readings, pairs)
    source, sink = slopes(readings)
    code_p, code_n = pairs[0]

    # separate the halves
    # Each slope carries a share c of the other half. Invert the 2x2 model before
    # scaling, to avoid carrying one half's error into the other half's code.
    source_half = ((1.0 - coupling) * source - coupling * sink) / (1.0 - 2.0 * coupling)
    sink_half = ((1.0 - coupling) * sink - coupling * source) / (1.0 - 2.0 * coupling)

    # scale each half by its copy units
    exact_p = TARGET_KOHM * (FIXED_UNITS + code_p) / source_half - FIXED_UNITS
    exact_n = TARGET_KOHM * (FIXED_UNITS + code_n) / sink_half - FIXED_UNITS
    return Proposal(
        round_code(exact_p, "sourcing"), round_code(exact_n, "sinking"),
        exact_p, exact_n, source, sink, tuple(groups[pairs[0]]),
    )


def candidates(code_p, code_n):
    pairs = [
        (code_p, code_n),
        (code_p - 1, code_n), (code_p + 1, code_n),
        (code_p, code_n - 1), (code_p, code_n + 1),
    ]
    return [(p, n) for p, n in pairs if p in CODES and n in CODES]


def choose(readings, pairs, proposal=None):
    groups = group(readings, pairs)

    # keep the pair whose larger slope error is least
    best = None
    for pair in pairs:
        source, sink = slopes(groups[pair])
        errors = (error_pct(source), error_pct(sink))
        if best is None or max(map(abs, errors)) < max(map(abs, best[2])):
            best = (pair, (source, sink), errors)
    (code_p, code_n), (source, sink), (source_error, sink_error) = best

    # accept within the tolerance only
    for half, slope, error in (("sourced", source, source_error), ("sunk", sink, sink_error)):
        if abs(error) > TOLERANCE_PCT:
            raise TrimError(
                f"trim failed: at the nearest codes ({code_p}, {code_n}) the {half} slope of "
                f"{slope:.4f} kohm is {error:+.2f}% from {TARGET_KOHM} kohm, outside +-{TOLERANCE_PCT}%"
            )

    used = tuple(reading for pair in pairs for reading in groups[pair])
    if proposal is not None:
        used = proposal.readings + used
    return TrimResult(code_p, code_n, source, sink, source_error, sink_error, proposal, used)


def trim(measure, coupling=COUPLING, start=START):
    """Trim one part through measure, which takes a list of (P, N) pairs and returns their readings."""
    first = list(measure([start]))
    group(first, [start])
    proposal = propose(first, coupling)
    pairs = candidates(proposal.code_p, proposal.code_n)
    return choose(measure(pairs), pairs, proposal)


def code_steps(result):
    """Gain change of one code in each half near the chosen codes, in % of the trimmed slope.

    It comes from the nearest two measured pairs one code apart in that half, which
    are the chosen pair and a neighbour whenever the proposal was kept.
    """
    groups = {}
    for reading in result.readings:
        groups.setdefault(reading.codes, []).append(reading)
    chosen_pair = (result.code_p, result.code_n)
    chosen = slopes(groups[chosen_pair])
    steps = []
    for index, half in ((0, "TRIM_P"), (1, "TRIM_N")):
        steps_found = []
        for low in groups:
            high = list(low)
            high[index] += 1
            high = tuple(high)
            if high in groups:
                distance = sum(abs(a - b) for pair in (low, high) for a, b in zip(pair, chosen_pair))
                steps_found.append((distance, low, high))
        if not steps_found:
            raise TrimError(f"missing records: no two pairs one {half} code apart")
        _, low, high = min(steps_found)
        rise = slopes(groups[high])[index] - slopes(groups[low])[index]
        steps.append(100.0 * rise / chosen[index])
    return tuple(steps)


def describe(proposal):
    return (
        f"codes ({proposal.readings[0].code_p}, {proposal.readings[0].code_n}): "
        f"sourced {proposal.source_kohm:.4f} kohm, sunk {proposal.sink_kohm:.4f} kohm\n"
        f"proposed codes: TRIM_P = {proposal.code_p} ({proposal.exact_p:.2f}), "
        f"TRIM_N = {proposal.code_n} ({proposal.exact_n:.2f})"
    )


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2):
        print("usage: python3 -m potentiostat.trim FIRST.csv [NEIGHBOURS.csv]", file=sys.stderr)
        return 2

    try:
        first = read_records(arguments[0])
        check_start(first)
        if len(arguments) == 1:
            print(describe(propose(first)))
            return 0

        # replay both files as the two measurement batches
        later = read_records(arguments[1])
        batches = iter((first, later))
        result = trim(lambda pairs: next(batches))
    except (TrimError, OSError) as error:
        print(f"trim rejected: {error}", file=sys.stderr)
        return 1

    print(describe(result.proposal))
    print(f"chosen codes: TRIM_P = {result.code_p}, TRIM_N = {result.code_n}")
    print(f"sourced slope = {result.source_kohm:.4f} kohm ({result.source_error_pct:+.2f}% from {TARGET_KOHM} kohm)")
    print(f"sunk slope = {result.sink_kohm:.4f} kohm ({result.sink_error_pct:+.2f}% from {TARGET_KOHM} kohm)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
