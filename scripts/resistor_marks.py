"""Add the resistor marks that Magic leaves out of its GDS

Magic writes the kit's rppd and rhigh without EXTBlock (111/0), and rhigh
without nSD (7/0), so the kit's DRC and LVS decks read neither as a resistor.
Each cell that holds resistor poly (PolyRes, 128/0) gets EXTBlock over its pSD
(14/0); a cell whose name says rhigh also gets nSD there. The layout scripts
draw each resistor in a cell of its own, named for its model.

usage: resistor_marks.py LAYOUT.gds
"""

import sys

import klayout.db as db

POLYRES, PSD, NSD, EXTBLOCK = (128, 0), (14, 0), (7, 0), (111, 0)


def mark(layout):
    """Add the marks in place; return the (cell, model) pairs that got them."""
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    marked = []
    for cell in layout.each_cell():
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"{cell.name}: resistor poly without pSD")
        model = "rhigh" if "rhigh" in cell.name else "rppd" if "rppd" in cell.name else None
        if model is None:
            raise ValueError(f"{cell.name}: resistor poly in a cell named for neither rppd nor rhigh")
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region)
        if model == "rhigh":
            cell.shapes(nsd).insert(region)
        marked.append((cell.name, model))
    return marked


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[0])
        marked = mark(layout)
    except (RuntimeError, ValueError) as error:
        print(f"resistor_marks: {error}", file=sys.stderr)
        return 1
    layout.write(arguments[0])
    print(f"{arguments[0]}: marks added in {len(marked)} resistor cells "
          f"({sum(model == 'rhigh' for _, model in marked)} rhigh)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
