"""N-well area and edge of each labelled net in a drawn cell"""

import klayout.db as db

# Layers of the kit's GDS
NWELL, ACTIV, PSD, CONT = (31, 0), (1, 0), (14, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT = 25


class WellError(ValueError):
    """A layout whose wells cannot be measured"""


def measure(gds, cell):
    """Map each labelled net that owns n-well to its (area um², edge um), and the unlabelled wells' total area."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"cannot read {gds}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise WellError(f"no cell {cell} in {gds}")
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
    below = contact
    for level, (metal, via) in enumerate(zip(METALS, VIAS + [None]), 1):
        conductor = extractor.make_layer(layout.layer(*metal), f"metal{level}")
        label = extractor.make_text_layer(layout.layer(metal[0], TEXT), f"label{level}")
        extractor.connect(conductor)
        extractor.connect(below, conductor)
        extractor.connect(conductor, label)
        if via is not None:
            below = extractor.make_layer(layout.layer(*via), f"via{level}")
            extractor.connect(below)
            extractor.connect(conductor, below)
    extractor.extract_netlist()

    # Sum each of the top cell's nets over its subcells
    wells, unlabelled = {}, 0.0
    scale = layout.dbu
    circuit = extractor.netlist().circuit_by_name(cell)
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, well, True).merged()
        if region.is_empty():
            continue
        area = region.area() * scale * scale
        if not net.name:
            unlabelled += area
            continue
        if net.name in wells:
            raise WellError(f"two nets named {net.name} own wells in {cell}")
        wells[net.name] = (area, region.perimeter() * scale)
    return wells, unlabelled
