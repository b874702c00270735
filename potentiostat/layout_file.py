"""GDS cells read for measurement"""

import klayout.db as db


def read_cell(gds, cell, error):
    """The layout of a GDS file and its cell, or the error class raised with the reason."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as reason:
        raise error(f"cannot read {gds}: {reason}") from reason
    top = layout.cell(cell)
    if top is None:
        raise error(f"no cell {cell} in {gds}")
    return layout, top
