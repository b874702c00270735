"""Merged extraction of a drawn array"""

import re
from collections import Counter, defaultdict
from dataclasses import dataclass, replace

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
PASSIVE_TERMINALS = {"rppd": 3, "rhigh": 3, "cap_cmim": 2}
AREA_KEYS = ("ad", "pd", "as", "ps")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class ExtractionError(ValueError):
    """A flat netlist that cannot be merged"""


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    areas: tuple


@dataclass(frozen=True)
class Passive:
    model: str
    terminals: tuple
    width: float
    length: float


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise ExtractionError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_passive(fields, where):
    """A drawn resistor or MIM unit, terminals first, then model, w and l."""
    model = next((field for field in fields[1:] if field in PASSIVE_TERMINALS), None)
    if model is None or fields.index(model) != 1 + PASSIVE_TERMINALS[model]:
        raise ExtractionError(f"{where}: '{' '.join(fields)}' is no device of the kit")
    at = fields.index(model)
    values = {}
    for field in fields[at + 1:]:
        key, _, value = field.partition("=")
        values[key.lower()] = number(value, where)
    if "w" not in values or "l" not in values:
        raise ExtractionError(f"{where}: a {model} without w or l")
    if values.get("m", 1) != 1:
        raise ExtractionError(f"{where}: a {model} with m={values['m']}, which Magic does not write")
    return Passive(model, tuple(fields[1:at]), values["w"], values["l"])


def parse(text):
    """Transistors, drawn passives, capacitors and the subcircuit name of Magic's flat netlist."""
    devices, passives, capacitors, name = [], [], [], None

    # Join continuation lines to the line they continue
    joined = []
    for number_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise ExtractionError(f"line {number_line}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_line, line))

    for number_line, line in joined:
        where = f"line {number_line}"
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0][0].upper()

        # Subcircuit frame
        if fields[0].lower() == ".subckt":
            if name is not None or len(fields) < 2:
                raise ExtractionError(f"{where}: a second or empty .subckt")
            name = fields[1]
        elif fields[0].lower() in (".ends", ".end"):
            continue

        # Resistors and MIM units
        elif head == "X" and (len(fields) < 6 or fields[5] not in MOS_MODELS):
            passives.append(parse_passive(fields, where))

        # Transistors
        elif head == "X":
            values = {}
            for field in fields[6:]:
                key, _, value = field.partition("=")
                values[key.lower()] = number(value, where)
            if "w" not in values or "l" not in values:
                raise ExtractionError(f"{where}: a transistor without w or l")
            if "m" in values and values["m"] != 1:
                raise ExtractionError(f"{where}: a transistor with m={values['m']}, which Magic does not write")
            areas = tuple(values.get(key, 0.0) for key in AREA_KEYS)
            devices.append(Device(*fields[1:6], values["w"], values["l"], areas))

        # Wiring capacitance
        elif head == "C":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: '{line.strip()}' is no two-terminal capacitor")
            capacitors.append((fields[1], fields[2], number(fields[3], where)))
        else:
            raise ExtractionError(f"{where}: '{line.strip()}' is neither a device nor a capacitor")
    if name is None:
        raise ExtractionError("no .subckt in the flat netlist")
    if not devices:
        raise ExtractionError("no transistors in the flat netlist")
    return name, devices, passives, capacitors


def node_positions(text):
    """Position in um and Magic's layer type of each node of Magic's .ext file, by name."""
    scale, nodes = None, {}
    for number_line, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:1] == ["scale"]:
            if len(fields) != 4 or not re.fullmatch(r"[0-9]*\.?[0-9]+", fields[3]):
                raise ExtractionError(f".ext line {number_line}: '{line.strip()}' is no scale line")
            scale = float(fields[3]) / 100
        elif fields[:1] in (["node"], ["substrate"]):
            if len(fields) < 7:
                raise ExtractionError(f".ext line {number_line}: '{line.strip()}' is a short node line")
            name = fields[1].strip('"')
            if name in nodes:
                raise ExtractionError(f".ext line {number_line}: a second node {name}")
            try:
                nodes[name] = (int(fields[4]), int(fields[5]), fields[6])
            except ValueError:
                raise ExtractionError(f".ext line {number_line}: '{line.strip()}' has no position") from None

    # Scale to um, the scale line ending with Magic's unit in centimicrons
    if scale is None:
        raise ExtractionError("no scale line in Magic's .ext file")
    return {name: (x * scale, y * scale, kind) for name, (x, y, kind) in nodes.items()}


def terminals(devices):
    """Magic's source and drain (area um², edge um, width um) of each (net, model)."""
    totals = defaultdict(lambda: [0.0, 0.0, 0.0])
    for device in devices:
        for net, area, edge in ((device.drain, *device.areas[:2]), (device.source, *device.areas[2:])):
            total = totals[(net, device.model)]
            total[0] += area * 1e12
            total[1] += edge * 1e6
            total[2] += device.width * 1e6
    return dict(totals)


def share_junctions(devices, diffusion):
    """Spread each net's drawn diffusion over the terminals of one model on it, by width.

    diffusion maps (net, model) to the drawn source and drain (area um², edge
    um), ties left out. Magic's own figures cannot serve: a terminal without
    diffusion of its own, as on a PMOS with source and drain on one net, gets
    the whole net's metal1 area and edge.
    """
    widths = {key: total[2] for key, total in terminals(devices).items()}
    missing = sorted(key for key in widths if key not in diffusion)
    if missing:
        raise ExtractionError("no drawn source and drain for " + ", ".join(f"{model} on {net}" for net, model in missing))
    shared = []
    for device in devices:
        drain = diffusion[(device.drain, device.model)]
        source = diffusion[(device.source, device.model)]
        drain_share = device.width * 1e6 / widths[(device.drain, device.model)]
        source_share = device.width * 1e6 / widths[(device.source, device.model)]
        areas = (drain[0] * 1e-12 * drain_share, drain[1] * 1e-6 * drain_share,
                 source[0] * 1e-12 * source_share, source[1] * 1e-6 * source_share)
        shared.append(replace(device, areas=areas))
    return shared


def merge(devices, diffusion):
    """Parallel devices (same gate, bulk, drain and source pair, model, w and l) as (device, count)."""
    groups = defaultdict(list)
    for device in share_junctions(devices, diffusion):
        ends = tuple(sorted((device.drain, device.source)))
        key = (device.model, device.gate, device.bulk, ends, round(device.width * 1e9), round(device.length * 1e9))
        groups[key].append(device)
    merged = []
    for members in groups.values():
        first = members[0]

        # Average the junctions with every member turned the first one's way
        turned = [member.areas if member.drain == first.drain else member.areas[2:] + member.areas[:2]
                  for member in members]
        areas = tuple(sum(each[index] for each in turned) / len(members) for index in range(len(AREA_KEYS)))
        merged.append((Device(first.drain, first.gate, first.source, first.bulk, first.model,
                              first.width, first.length, areas), len(members)))
    return merged


def sum_capacitors(capacitors):
    """Capacitance between each pair of distinct nets, in farads."""
    totals = Counter()
    for one, other, farads in capacitors:
        if one != other:
            totals[tuple(sorted((one, other)))] += farads
    return totals


def rename(nets, ports, substrate):
    """Port names kept, the substrate joined to its port, other nets given plain names."""
    names, count = {}, 0
    for net in sorted(nets):
        if net in ports:
            names[net] = net
        elif net == "sub":
            if substrate is None:
                raise ExtractionError("the substrate is not tied to a port")
            names[net] = substrate
        elif NAME.match(net) and net.lower() not in {port.lower() for port in ports}:
            names[net] = net
        else:
            count += 1
            names[net] = f"net{count}"
    return names


def well_junction(area_um2, perimeter_um, reverse_v):
    """Capacitance in farads of an n-well's junction to the substrate at a reverse bias.

    Magic extracts no well junction. The figures are the kit's deep n-well
    junction to the substrate (its ddnwpsub diode, area and edge parts at zero
    depth offset), the nearest that the kit models for a well over the substrate.
    """
    if area_um2 <= 0 or perimeter_um <= 0 or reverse_v < 0:
        raise ExtractionError(f"no well junction for {area_um2} um2, {perimeter_um} um at {reverse_v} V")
    area = 70.13e-18 / (1 + reverse_v / 0.3357) ** 0.3874
    edge = 471.3e-18 / (1 + reverse_v / 0.6372) ** 0.2843
    return area_um2 * area + perimeter_um * edge


def write(cell, ports, devices, capacitors, diffusion, substrate=None, generator="scripts/extract_merged.py",
          passives=(), wells=()):
    """Netlist of the cell with merged devices, drawn passives, summed capacitors and well junctions.

    Transistor dummies with every terminal on one net, and resistors or MIM
    units whose two ends share a net, are left out. diffusion is as for
    share_junctions, and wells holds (net, farads).
    """
    merged = [(device, count) for device, count in merge(devices, diffusion)
              if len({device.drain, device.gate, device.source, device.bulk}) > 1]
    drawn = [passive for passive in passives if passive.terminals[0] != passive.terminals[1]]
    totals = sum_capacitors(capacitors)
    nets = {net for device, _ in merged for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= {net for passive in drawn for net in passive.terminals}
    nets |= {net for net, _ in wells}
    nets |= {net for pair in totals for net in pair}
    if wells and substrate is None:
        raise ExtractionError("well junctions need the substrate's port")
    names = rename(nets, ports, substrate)
    missing = [port for port in ports if port not in names.values()]
    if missing:
        raise ExtractionError(f"ports {', '.join(missing)} are on no extracted net")

    lines = [f"* {cell}, Magic's flat extraction with parallel units merged, written by {generator}",
             f".subckt {cell} {' '.join(ports)}"]

    # Merged devices
    for index, (device, count) in enumerate(sorted(merged, key=lambda item: -item[1]), 1):
        areas = " ".join(f"{key}={value:.6g}" for key, value in zip(AREA_KEYS, device.areas))
        terminals = " ".join(names[net] for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"xm{index} {terminals} {device.model} w={device.width:.6g} l={device.length:.6g} {areas} m={count}")

    # Drawn resistors and MIM units
    for index, passive in enumerate(drawn, 1):
        terminals = " ".join(names[net] for net in passive.terminals)
        lines.append(f"x{passive.model}{index} {terminals} {passive.model} w={passive.width:.6g} l={passive.length:.6g}")

    # Well junctions to the substrate
    for index, (net, farads) in enumerate(wells, 1):
        lines.append(f"cwell{index} {names[net]} {substrate} {farads:.6g}")

    # Wiring capacitance
    index = 0
    for (one, other), farads in sorted(totals.items()):
        if names[one] == names[other]:
            continue
        index += 1
        lines.append(f"cw{index} {names[one]} {names[other]} {farads:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", merged, sum(totals.values())


def schematic_ports(text, cell):
    """Port names of the cell's .subckt line, with its continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise ExtractionError(f"no .subckt {cell} in the schematic")
