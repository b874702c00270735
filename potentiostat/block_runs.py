"""ngspice runs behind the behavioural model"""

from pathlib import Path

import numpy as np

from potentiostat import simulate
from potentiostat.simulate import DUMMY_OHM, SimulationError

# Mirror currents of the copy-ratio runs, uA
MIRROR_POINTS_UA = (10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 400.0, 500.0)

# Copy currents into SUM for the readout run, uA (the copies of 0 to +-500 uA)
READOUT_POINTS_UA = (-25.0, -12.5, -2.5, -0.5, 0.0, 0.5, 2.5, 12.5, 25.0)

# Cell currents of the transfer curve, uA
TRANSFER_POINTS_UA = (
    -500.0, -400.0, -300.0, -200.0, -100.0, -50.0, -20.0, -10.0, -5.0, 0.0,
    5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 400.0, 500.0,
)

# Cell currents of the supply-transfer runs, uA
SUPPLY_POINTS_UA = (-500.0, -250.0, 0.0, 250.0, 500.0)

# CE stands 200 ohm above RE, which the dummy holds 1610 ohm above WE at DC.
CE_OHM = DUMMY_OHM + 200.0

# Gate range of either half, from its own rail, V
GATE_SPAN = (0.2, 2.0)


def block_lines(header, netlist, supply):
    """Includes, the supply, and the bias generator and readout amplifier around a block under test."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".option {simulate.OPTIONS}",
        f".param vdd={supply}",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "vreference reference 0 {vdd/2}",
        "rreference reference vref 100",
        "xbias vdd 0 ib_control ib_readout vcasp vcasn bias_generator",
        # The control amplifier's bias diode drops about 1 V at its 5 uA.
        "rcontrol vdd ib_control 200k",
        "xreadout vdd 0 vref summing out out ib_readout readout_amp",
        "cout out 0 10p",
    ]


def trim_pins(code, supply):
    """Static trim pins through 1 kohm."""
    if code not in range(32):
        raise ValueError(f"code {code} lies outside 0 to 31")
    lines = []
    for bit in range(5):
        level = supply if code >> bit & 1 else 0.0
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    return lines


def copy_ratio_deck(header, netlist, half, code, supply):
    """Deck lines that print the copy ratio of one mirror at each point of MIRROR_POINTS_UA.

    The gate is driven through 1 kohm and CE is held where the cell dummy puts it
    at that current, so the output cascode sees the voltage it has in the macro.
    """
    if half not in ("p", "n"):
        raise ValueError(f"half {half!r} is neither p nor n")
    near, far = GATE_SPAN
    if half == "p":
        gate, cascode, cell, sign = "gp", "vcasp", "pmos_mirror", 1
        low, high = supply - far, supply - near
    else:
        gate, cascode, cell, sign = "gn", "vcasn", "nmos_mirror", -1
        low, high = near, far

    lines = block_lines(header, netlist, supply)
    lines += [
        "vcopy sum summing 0",
        f"vgate gate_source 0 {(low + high) / 2}",
        f"rgate gate_source {gate} 1k",
        "vce ce 0 {vdd/2}",
    ]
    lines += trim_pins(code, supply)
    lines += [f"xdut vdd 0 {gate} {cascode} ce sum trim0 trim1 trim2 trim3 trim4 {cell}"]

    # Gate search and operating point at each current
    lines += [".control", "save vce#branch vcopy#branch gate_source"]
    for current in MIRROR_POINTS_UA:
        ce_v = supply / 2 + sign * current * 1e-6 * CE_OHM
        lines += [
            f"alter vce dc = {ce_v:.6f}",
            f"dc vgate {low:.4f} {high:.4f} 2m",
            f"let output = {sign} * vce#branch",
            f"meas dc gate_point find v(gate_source) when output={current}u",
            'set gate_point = "$&gate_point"',
            "alter vgate dc = $gate_point",
            "op",
            f'echo "copy {half} {code} $&vce#branch $&vcopy#branch"',
        ]
    lines += [".endc"]
    return lines


def parse_copy_ratio(log, half, code):
    """Mirror currents in uA and copy ratios printed by a copy-ratio deck."""
    currents, ratios = [], []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["copy"]:
            continue
        if len(fields) != 5 or fields[1:3] != [half, str(code)]:
            raise SimulationError(f"garbled copy line: {line.strip()}")
        output, copy = float(fields[3]), float(fields[4])
        if output == 0.0:
            raise SimulationError(f"no mirror current in: {line.strip()}")
        currents.append(abs(output) * 1e6)
        ratios.append(copy / output)
    if len(currents) != len(MIRROR_POINTS_UA):
        raise SimulationError(f"{len(currents)} copy lines for {len(MIRROR_POINTS_UA)} currents")
    for current, target in zip(currents, MIRROR_POINTS_UA):
        if abs(current / target - 1.0) > 0.05:
            raise SimulationError(f"mirror current {current:.2f} uA missed its point of {target:.0f} uA")
    return np.array(currents), np.array(ratios)


def readout_deck(header, netlist, supply):
    """Deck lines that print OUT - VREF and VREF at each copy current of READOUT_POINTS_UA."""
    lines = block_lines(header, netlist, supply)

    # Copy current into SUM; summing ties to SUM through vcopy.
    lines += ["vcopy sum summing 0", "isum 0 sum dc 0"]
    lines += [".control", "save out vref vcopy#branch"]
    for current in READOUT_POINTS_UA:
        lines += [
            f"alter isum dc = {current}u",
            "op",
            "let readout = v(out) - v(vref)",
            'echo "readout $&vcopy#branch $&readout $&v(vref)"',
        ]
    lines += [".endc"]
    return lines


def parse_rows(log, key, expected):
    """Rows of three numbers printed after key, exactly expected of them."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [key]:
            continue
        if len(fields) != 4:
            raise SimulationError(f"garbled {key} line: {line.strip()}")
        rows.append([float(field) for field in fields[1:]])
    if len(rows) != expected:
        raise SimulationError(f"{len(rows)} {key} lines for {expected} currents")
    return np.array(rows)


def parse_readout(log):
    """Copy currents in uA, OUT - VREF and VREF printed by a readout deck."""
    data = parse_rows(log, "readout", len(READOUT_POINTS_UA))
    return data[:, 0] * 1e6, data[:, 1], data[:, 2]


def macro_lines(header, netlist, code_p, code_n):
    """The macro at the given codes on the cell dummy with Cdl 1 uF, its set source at mid-supply."""
    lines = simulate.preamble(header, netlist)
    lines += ["vset set_source 0 {vdd/2}", simulate.DUT, ".control", "op", "let level = v(supply)", 'set level = "$&level"']
    lines += simulate.code_lines(code_p, code_n)
    return lines


def transfer_deck(header, netlist, code_p, code_n, supply):
    """Deck lines that print the true cell current, OUT - VREF and VREF at each point of TRANSFER_POINTS_UA."""
    lines = macro_lines(header, netlist, code_p, code_n)
    for current in TRANSFER_POINTS_UA:
        setting = supply / 2 + current * 1e-6 * DUMMY_OHM
        lines += [
            f"alter vset dc = {setting:.6f}",
            "op",
            "let readout = v(out) - v(vref)",
            'echo "transfer $&vtrue#branch $&readout $&v(vref)"',
        ]
    lines += [".endc"]
    return lines


def parse_transfer(log):
    """True cell currents in uA, OUT - VREF and VREF printed by a transfer deck."""
    data = parse_rows(log, "transfer", len(TRANSFER_POINTS_UA))
    return data[:, 0] * 1e6, data[:, 1], data[:, 2]


def supply_record(current_ua):
    """Name of the wrdata file of the supply-transfer run at a cell current."""
    if current_ua == 0.0:
        return "supply_zero.txt"
    direction = "source" if current_ua > 0.0 else "sink"
    return f"supply_{direction}{abs(current_ua):.0f}.txt"


def supply_deck(header, netlist, code_p, code_n, supply, current_ua=0.0):
    """Deck lines for the supply transfer from 10 Hz to 10 MHz at a cell current.

    OUT - VREF and the true cell current per volt of VDD are written to the file
    that supply_record names, and the transimpedance from 20 mV either side of
    the working point is printed.
    """
    lines = macro_lines(header, netlist, code_p, code_n)
    lines += transimpedance_lines(supply, current_ua)
    lines += [
        "alter vsupply ac = 1",
        "ac dec 10 10 10meg",
        "let transfer = v(out) - v(vref)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {supply_record(current_ua)} real(transfer) imag(transfer) real(vtrue#branch) imag(vtrue#branch)",
        ".endc",
    ]
    return lines


def noise_deck(header, netlist, code_p, code_n, supply):
    """Deck lines for the output noise density from 0.1 Hz to 100 kHz at zero cell current, written to noise.txt."""
    lines = macro_lines(header, netlist, code_p, code_n)
    lines += transimpedance_lines(supply)
    lines += [
        "alter vset ac = 1",
        "noise v(out) vset dec 10 0.1 100k",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
    ]
    return lines


def transimpedance_lines(supply, current_ua=0.0):
    """Control lines that print the transimpedance from 20 mV either side of the working point.

    The working point is the set voltage that draws current_ua from the dummy at DC.
    """
    working = supply / 2 + current_ua * 1e-6 * DUMMY_OHM
    lines = []
    for name, setting in (("up", working + 0.02), ("down", working - 0.02)):
        lines += [f"alter vset dc = {setting:.6f}", "op", f'echo "slope {name} $&vtrue#branch $&v(out)"']
    lines += [f"alter vset dc = {working:.6f}", "op"]
    return lines


def parse_transimpedance(log):
    """Transimpedance in ohm from the two slope lines of a deck."""
    points = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["slope"]:
            continue
        if len(fields) != 4 or fields[1] not in ("up", "down"):
            raise SimulationError(f"garbled slope line: {line.strip()}")
        points[fields[1]] = (float(fields[2]), float(fields[3]))
    if set(points) != {"up", "down"}:
        raise SimulationError("slope lines missing")
    (true_up, out_up), (true_down, out_down) = points["up"], points["down"]
    if true_up == true_down:
        raise SimulationError("no current change between the slope points")
    return (out_down - out_up) / (true_up - true_down)


def read_columns(path, columns):
    """Rows of a wrdata file with the expected number of columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = path.read_text().split("\n")
    if len(rows) < 3 or rows[0].split()[:1] not in (["frequency"], ["time"]):
        raise SimulationError(f"{path}: no record")
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data
