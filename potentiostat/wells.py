"""N-well area and edge of each labelled net in a drawn cell"""

import klayout.db as db

from potentiostat.layout_file import read_cell

# Layers of the kit's GDS
NWELL, ACTIV, PSD, CONT = (31, 0), (1, 0), (14, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT = 25


class WellError(ValueError):
    """A layout whose wells cannot be measured"""


def connect_metals(extractor, layout, contact):
    """Connect the contacts through the metal stack and its labels; return the metal layers."""
    metals = []
    below = contact
    for level, (metal, via) in enumerate(zip(METALS, VIAS + [None]), 1):
        conductor = extractor.make_layer(layout.layer(*metal), f"metal{level}")
        label = extractor.make_text_layer(layout.layer(metal[0], TEXT), f"label{level}")
        extractor.connect(conductor)
        extractor.connect(below, conductor)
        extractor.connect(conductor, label)
        metals.append(conductor)
        if via is not None:
            below = extractor.make_layer(layout.layer(*via), f"via{level}")
            extractor.connect(below)
            extractor.connect(conductor, below)
    return metals


def measure(gds, cell):
    """Map each labelled net that owns n-well to its (area um², edge um).

    A well on a net without a label would lose its junction in the merged
    netlist, so any such well fails the measure.
    """
    layout, top = read_cell(gds, cell, WellError)
    if layout.find_layer(*NWELL) is None:
        raise WellError(f"no n-well in {cell}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Connect a well through its taps, contacts and the metal stack
    well = extractor.make_layer(layout.layer(*NWELL), "nwell")
    active = extractor.make_layer(layout.layer(*ACTIV), "activ")
    implant = extractor.make_layer(layout.layer(*PSD), "psd")
    tap = (active & well) - implant
    extractor.register(tap, "ntap")
    contact = extractor.make_layer(layout.layer(*CONT), "cont")
    for layer in (well, tap, contact):
        extractor.connect(layer)
    extractor.connect(well, tap)
    extractor.connect(tap, contact)
    connect_metals(extractor, layout, contact)
    extractor.extract_netlist()

    # Sum each of the top cell's nets over its subcells
    wells, unlabelled = {}, []
    scale = layout.dbu
    circuit = extractor.netlist().circuit_by_name(cell)
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, well, True).merged()
        if region.is_empty():
            continue
        if not net.name:
            unlabelled += list(region.each())
            continue
        if net.name in wells:
            raise WellError(f"two nets named {net.name} own wells in {cell}")
        wells[net.name] = (region.area() * scale * scale, region.perimeter() * scale)

    # Refuse wells that no label names
    if unlabelled:
        unlabelled.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        found = [f"{polygon.area() * scale * scale:.0f} um² centred at x={polygon.bbox().center().x * scale:.1f} um, "
                 f"y={polygon.bbox().center().y * scale:.1f} um" for polygon in unlabelled]
        raise WellError(f"wells of {cell} on nets without a label: {'; '.join(found)}")
    return wells
