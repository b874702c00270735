"""Tester records for the trim tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_trim import Part  # noqa: E402
from potentiostat.trim import START, candidates  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "code_p,code_n,current_ua,out_v,vref_v,vdd_v"


def rows(readings):
    return [
        [str(reading.code_p), str(reading.code_n), f"{reading.current_ua:.1f}", f"{reading.out_v:.6f}",
         f"{reading.vref_v:.3f}", f"{reading.vdd_v:.2f}"]
        for reading in readings
    ]


def write(name, table):
    lines = [f"# written by tests/write_cases.py", HEADER] + [",".join(row) for row in table]
    Path(CASES, name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(table)} readings")


def main():
    # Part needing codes 7.2 and 24.4, from the start codes
    part = Part(7.2, 24.4)
    first = rows(part.measure([START]))
    write("first.csv", first)

    # Its candidates, and the same with one left out
    later = rows(part.measure(candidates(7, 24)))
    write("neighbours.csv", later)
    write("neighbours_missing.csv", [row for row in later if row[:2] != ["8", "24"]])

    # Broken records of the same part
    write("garbled_text.csv", [row if number != 2 else row[:3] + [row[3][:4] + "x"] + row[4:]
                               for number, row in enumerate(first)])
    write("garbled_fields.csv", [row if number != 1 else row[:5] for number, row in enumerate(first)])
    write("garbled_nan.csv", [row if number != 3 else row[:2] + ["nan"] + row[3:] for number, row in enumerate(first)])
    write("missing_point.csv", [row for number, row in enumerate(first) if number != 1])
    write("duplicated.csv", first + [first[3][:3] + [f"{float(first[3][3]) + 0.002:.6f}"] + first[3][4:]])
    write("swapped.csv", [row[:2] + [f"{-float(row[2]):.1f}"] + row[3:] for row in first])
    write("other_start.csv", rows(part.measure([(16, 16)])))

    # Part needing sinking code 0.3, which clips at -500 uA from the start codes
    write("clipped.csv", rows(Part(code_n=0.3).measure([START])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
