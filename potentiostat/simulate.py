"""ngspice runs for the command benches"""

import glob
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from potentiostat import trim
from potentiostat.measure import Reading

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = "method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12"
DUT = (
    "xdut vdd 0 vset vref re ce out trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 "
    "trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 potentiostat"
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
READING = re.compile(r"^reading\s+(.*)$")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "transient op")

# Production trim conditions
TRIM_VDD = 3.3
TRIM_TEMP = 27

# Cell currents of a tester record, and the set voltage that gives each
# through the 1610 ohm of the cell dummy at DC.
POINTS_UA = (10.0, 500.0, -10.0, -500.0)
DUMMY_OHM = 1610.0


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed nothing usable"""


def environment():
    """Header, netlist, folder and corner of a command bench, from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled device models."""
    models = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise SimulationError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def preamble(header, netlist, vdd=None, temp=None, cdl="1u"):
    """Includes, corner overrides and the bench fixture, ending with the macro."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/potentiostat.spice'}",
        f".include {ROOT / 'benches/cell_dummy.spice'}",
        f".include {ROOT / 'benches/fixture.spice'}",
        f".option {OPTIONS}",
        f".param cdl={cdl} code_p=16 code_n=16",
    ]

    # Trim runs hold 3.3 V and 27 C at the corner's process; later cards win.
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def code_lines(code_p, code_n):
    """alter lines that set both trim codes from the supply level in $level."""
    lines = []
    for half, code in (("p", code_p), ("n", code_n)):
        if code not in range(32):
            raise ValueError(f"code {code} lies outside 0 to 31")
        for bit in range(5):
            level = "$level" if code >> bit & 1 else "0"
            lines.append(f"alter vtrim_{half}{bit} dc = {level}")
    return lines


def run(folder, name, lines):
    """Run one deck in folder and return its log; raise on any failure."""
    deck = Path(folder, f"{name}.sp")
    deck.write_text("\n".join([f"* {name}"] + lines + [".end"]) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800,
    )
    log = result.stdout + result.stderr
    Path(folder, f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    for line in log.splitlines():
        text = line.lower()
        if text.startswith("osdi("):
            continue
        if any(word in text for word in FAILURES):
            raise SimulationError(f"{name}: {line.strip()}, see {deck.with_suffix('.log')}")
    return log


def figures(log):
    """name = value lines of a log, as floats."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def readings_deck(header, netlist, pairs, supply, vdd=None, temp=None):
    """Deck lines that print a tester record at each code pair and cell current."""
    lines = preamble(header, netlist, vdd, temp)
    lines += ["vset set_source 0 {vdd/2}", DUT, ".control", "save out vref vtrue#branch supply mid xdut.xcore.sum"]

    # Operating point at zero current
    lines += ["op", "let level = v(supply)", 'set level = "$&level"']

    # Records at each code pair
    for code_p, code_n in pairs:
        lines += code_lines(code_p, code_n)
        for current in POINTS_UA:
            setting = supply / 2 + current * 1e-6 * DUMMY_OHM
            lines += [
                f"alter vset dc = {setting:.6f}",
                "op",
                f'echo "reading {code_p} {code_n} $&vtrue#branch $&v(out) $&v(vref) $&v(supply) $&v(xdut.xcore.sum)"',
            ]
    lines += [".endc"]
    return lines


def parse_readings(log):
    """Tester records and summing-node voltages printed by a readings deck."""
    readings, sums = [], []
    for line in log.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 7:
            raise SimulationError(f"garbled reading line: {line.strip()}")
        code_p, code_n = int(fields[0]), int(fields[1])
        true_a, out_v, vref_v, vdd_v, sum_v = (float(field) for field in fields[2:])
        readings.append(Reading(code_p, code_n, true_a * 1e6, out_v, vref_v, vdd_v))
        sums.append(sum_v)
    if not readings:
        raise SimulationError("no readings printed")
    return readings, sums


def measure(folder, header, netlist, pairs, name, supply, vdd=None, temp=None):
    """Tester records at each code pair, from one ngspice run at the given supply."""
    log = run(folder, name, readings_deck(header, netlist, pairs, supply, vdd, temp))
    readings, sums = parse_readings(log)
    if len(readings) != len(POINTS_UA) * len(pairs):
        raise SimulationError(f"{name}: {len(readings)} readings for {len(pairs)} code pairs")
    return readings, sums


def triangle_deck(header, netlist, code_p, code_n, supply, rate=0.25, cdl="1u"):
    """Deck lines for a triangle from VREF to +0.8 V, -0.8 V and back, written to triangle.txt."""
    quarter = 0.8 / rate
    centre = supply / 2
    lines = preamble(header, netlist, cdl=cdl)
    lines += [
        f"vset set_source 0 pwl(0 {centre} {quarter} {centre + 0.8} {3 * quarter} {centre - 0.8} {4 * quarter} {centre})",
        DUT,
        ".control",
        "save out vref vtrue#branch supply",
        "op",
        "let level = v(supply)",
        'set level = "$&level"',
    ]
    lines += code_lines(code_p, code_n)
    lines += [
        f"tran {quarter / 1600:.6g} {4 * quarter:.6g} 0 {quarter / 640:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata triangle.txt v(out) v(vref) vtrue#branch",
        ".endc",
    ]
    return lines


def read_triangle(path):
    """Time, OUT, VREF and true current in uA from a wrdata file."""
    rows = Path(path).read_text().split("\n")
    if len(rows) < 3 or rows[0].split()[:1] != ["time"]:
        raise SimulationError(f"{path}: no triangle record")
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3] * 1e6


def trim_sample(bench):
    """Run the production trim at 3.3 V and 27 C on this corner's process and sample."""
    folder, header, netlist = bench["SIGNOFF_DIR"], bench["SIGNOFF_HEADER"], bench["SIGNOFF_NETLIST"]
    batches = []

    def tester(pairs):
        name = f"trim_{len(batches) + 1}"
        readings, _ = measure(folder, header, netlist, pairs, name, TRIM_VDD, vdd=TRIM_VDD, temp=TRIM_TEMP)
        batches.append(readings)
        print(f"{name}: {len(readings)} readings at codes {pairs}", flush=True)
        return readings

    result = trim.trim(tester)

    # Check that the sample kept its mismatch: a start reading taken again in a
    # later run must agree exactly.
    again, _ = measure(folder, header, netlist, [trim.START], "trim_repeat", TRIM_VDD, vdd=TRIM_VDD, temp=TRIM_TEMP)
    repeat_uv = max(abs(first.out_v - second.out_v) for first, second in zip(batches[0], again)) * 1e6
    if repeat_uv > 1.0:
        raise SimulationError(f"a repeated start reading moved by {repeat_uv:.2f} uV, so the sample changed")
    return result, repeat_uv
