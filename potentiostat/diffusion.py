"""Drawn source and drain diffusion of each extracted net"""

import re
from collections import defaultdict

import klayout.db as db

from potentiostat.layout_file import read_cell
from potentiostat.wells import ACTIV, CONT, NWELL, PSD, connect_metals

GATPOLY, NSD, RES, POLYRES, THICK_OXIDE = (5, 0), (7, 0), (24, 0), (128, 0), (44, 0)

# Magic's short type names, by the drawn layer that a node's position lies on
DIFFUSION_TYPE = re.compile(r"^(hv)?[np](dif|dc|sd|sc|tap|tapc)$")
METAL_TYPE = re.compile(r"^r?m([1-9])$")
POLY_TYPES = ("p", "pc")
WELL_TYPES = ("nw",)


class DiffusionError(ValueError):
    """A layout whose diffusion cannot be matched to the extracted nets"""


def polarity(model):
    """The implant ('p' or 'n') and gate oxide ('hv' or 'lv') of a MOS model."""
    match = re.match(r"^sg13_(hv|lv)_(p|n)mos$", model)
    if not match:
        raise DiffusionError(f"no drawn diffusion for the model {model}")
    return match.group(2), match.group(1)


class Drawn:
    """Nets of the flattened cell, each with its source and drain diffusion of every model."""

    def __init__(self, gds, cell, models):
        layout, top = read_cell(gds, cell, DiffusionError)
        layout.flatten(top.cell_index(), -1, True)
        self.scale = layout.dbu

        # Check the layers that the cell's models need
        kinds = {polarity(model) for model in models}
        needed = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT}
        if any(implant == "p" for implant, _ in kinds):
            needed.update({"pSD": PSD, "NWell": NWELL})
        if any(oxide == "hv" for _, oxide in kinds):
            needed["ThickGateOx"] = THICK_OXIDE
        missing = [f"{name} ({layer[0]}/{layer[1]})" for name, layer in needed.items()
                   if layout.find_layer(*layer) is None or top.shapes(layout.find_layer(*layer)).is_empty()]
        if missing:
            raise DiffusionError(f"{cell} has no {', '.join(missing)}, which its devices need")

        # Derive gates, source and drain, and ties as the kit's LVS deck does
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layer = {name: extractor.make_layer(layout.layer(*number), name) for name, number in
                 (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("psd", PSD), ("nsd", NSD),
                  ("nwell", NWELL), ("res", RES), ("polyres", POLYRES), ("thick", THICK_OXIDE))}
        resistor = layer["res"] + layer["polyres"]
        poly = layer["poly"] - resistor
        gate = layer["activ"] & poly
        p_active = layer["activ"] & layer["psd"]
        n_active = layer["activ"] - (layer["psd"] + layer["nsd"])
        gates = {"p": p_active & gate, "n": n_active & gate}
        device_diffusion = {"p": (p_active & layer["nwell"]) - poly, "n": (n_active - layer["nwell"]) - poly}
        ties = {"p": (p_active - layer["nwell"]) - poly, "n": (n_active & layer["nwell"]) - poly}
        self.source_drain = {}
        for implant in ("p", "n"):
            thick_gates = gates[implant] & layer["thick"]
            touching = device_diffusion[implant].interacting(gates[implant])
            self.source_drain[(implant, "hv")] = touching.interacting(thick_gates)
            self.source_drain[(implant, "lv")] = touching.not_interacting(thick_gates)

        # Connect diffusion, poly and wells through the contacts and metals
        conductors = list(self.source_drain.values()) + list(ties.values())
        for index, region in enumerate(conductors):
            extractor.register(region, f"diffusion{index}")
        extractor.register(poly, "gatpoly")
        for region in conductors + [poly, layer["nwell"], layer["cont"]]:
            extractor.connect(region)
        for region in conductors + [poly]:
            extractor.connect(region, layer["cont"])
        extractor.connect(layer["nwell"], ties["n"])
        self.metals = connect_metals(extractor, layout, layer["cont"])
        extractor.extract_netlist()
        self.extractor = extractor
        self.diffusion = conductors
        self.poly = poly
        self.well = layer["nwell"]
        self.circuit = extractor.netlist().circuit_by_name(cell)

    def layer_of(self, kind):
        """The drawn layers on which a node of Magic's type kind lies."""
        metal = METAL_TYPE.match(kind)
        if DIFFUSION_TYPE.match(kind):
            return self.diffusion
        if kind in POLY_TYPES:
            return [self.poly]
        if kind in WELL_TYPES:
            return [self.well]
        if metal and int(metal.group(1)) <= len(self.metals):
            return [self.metals[int(metal.group(1)) - 1]]
        raise DiffusionError(f"no drawn layer for Magic's type {kind}")

    def probe(self, kind, x, y):
        """The net at (x, y) um on the layer of Magic's type kind, or None.

        Magic names a node by the lower left corner of one of its tiles, which
        lies on the tile's edge, so the probe steps one database unit inside.
        """
        point = db.DPoint(x + self.scale, y + self.scale)
        for region in self.layer_of(kind):
            net = self.extractor.probe_net(region, point)
            if net is not None:
                return net
        return None

    def totals(self, net):
        """Source and drain (area um², edge um) of each (implant, oxide) on a net."""
        found = {}
        for key, region in self.source_drain.items():
            shapes = self.extractor.shapes_of_net(net, region, True).merged()
            if not shapes.is_empty():
                found[key] = (shapes.area() * self.scale ** 2, shapes.perimeter() * self.scale)
        return found


def measure(gds, cell, terminals, nodes):
    """Drawn source and drain (area um², edge um) of each (net, model) of Magic's terminals.

    terminals holds the (net, model) pairs of the flat netlist's source and
    drain terminals, and nodes maps each of Magic's nets to its position in um
    and Magic's type there. Edges are whole perimeters, gate side included, as
    Magic and the kit's own defaults take them.
    """
    drawn = Drawn(gds, cell, {model for _, model in terminals})
    models = defaultdict(set)
    for net, model in terminals:
        models[net].add(model)

    # Find each extracted net in the drawing
    found, claimed = {}, {}
    for net in sorted(models):
        if net not in nodes:
            raise DiffusionError(f"net {net} has no position in Magic's .ext file")
        x, y, kind = nodes[net]
        match = drawn.probe(kind, x, y)
        if match is None:
            raise DiffusionError(f"net {net}: nothing drawn on {kind} at x={x:.3f} um, y={y:.3f} um")
        generated = net.endswith("#")
        if generated and match.name:
            raise DiffusionError(f"net {net} is unlabelled in Magic's netlist but labelled {match.name} in the GDS")
        if not generated and match.name != net:
            raise DiffusionError(f"net {net} is {match.name or 'a net with no name'} in the GDS")
        if match.cluster_id in claimed:
            raise DiffusionError(f"nets {claimed[match.cluster_id]} and {net} are one net in the GDS")
        claimed[match.cluster_id] = net
        found[net] = match

    # Refuse drawn source and drain that no extracted net reaches
    for net in drawn.circuit.each_net():
        if net.cluster_id in claimed:
            continue
        for (implant, oxide), (area, _) in drawn.totals(net).items():
            box = drawn.extractor.shapes_of_net(net, drawn.source_drain[(implant, oxide)], True).bbox()
            raise DiffusionError(f"{area:.2f} um² of {oxide} {implant}+ source and drain near "
                                 f"x={box.center().x * drawn.scale:.2f} um, y={box.center().y * drawn.scale:.2f} um "
                                 f"is on no net of Magic's netlist")

    # Match each net's diffusion to its models
    result = {}
    for net, match in found.items():
        totals = drawn.totals(match)
        wanted = {polarity(model): model for model in models[net]}
        for key, (area, _) in totals.items():
            if key not in wanted:
                raise DiffusionError(f"net {net} has {area:.2f} um² of {key[1]} {key[0]}+ source and drain "
                                     f"but no such terminal in Magic's netlist")
        for key, model in wanted.items():
            if key not in totals:
                raise DiffusionError(f"net {net} has {model} terminals but no drawn source and drain of them")
            result[(net, model)] = totals[key]
    return result
