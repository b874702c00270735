"""Tie distance of a drawn block"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from potentiostat.layout_file import read_cell  # noqa: E402

# Layers of the kit's GDS
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)

# Latch-up rules LU.a and LU.b
LIMIT_UM = 20.0

# Distances are found to within the kit's 5 nm grid
TOLERANCE_UM = 0.005

CIRCLE_POINTS = 256

CHUNK = 20000

TIE_NAMES = {"NMOS": "a p+ substrate tie", "PMOS": "an n+ tie in its well"}


class TieError(ValueError):
    """A layout whose ties cannot be measured"""


@dataclass
class Offence:
    kind: str
    box: tuple
    area: float
    distance: float

    def __str__(self):
        x0, y0, x1, y1 = self.box
        if math.isfinite(self.distance):
            reach = f"up to {self.distance:.2f} um from {TIE_NAMES[self.kind]}"
        else:
            reach = "with no tie of its own kind"
        return (f"{self.kind} active at x {x0:.2f} to {x1:.2f} um, y {y0:.2f} to {y1:.2f} um: "
                f"{self.area:.1f} um2 more than {LIMIT_UM:.0f} um from a tie, {reach}")


@dataclass
class Result:
    outline: tuple
    pieces: dict = field(default_factory=dict)
    largest: dict = field(default_factory=dict)
    offences: list = field(default_factory=list)


def boxes(region, what, dbu):
    """The region as boxes in um, one row (x0, y0, x1, y1) each."""
    rows = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise TieError(f"{what} at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um "
                           f"is not Manhattan")
        rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(rows, dtype=float).reshape(-1, 4)


def corner_distances(cells, ties):
    """Distance from each cell corner to each tie box, shaped (cells, ties, 4)."""
    xs = np.stack([cells[:, 0], cells[:, 2], cells[:, 0], cells[:, 2]], axis=1)[:, None, :]
    ys = np.stack([cells[:, 1], cells[:, 1], cells[:, 3], cells[:, 3]], axis=1)[:, None, :]
    x0, y0, x1, y1 = (ties[None, :, k, None] for k in range(4))
    dx = np.maximum(np.maximum(x0 - xs, xs - x1), 0.0)
    dy = np.maximum(np.maximum(y0 - ys, ys - y1), 0.0)
    return np.hypot(dx, dy)


def bounds(cells, ties):
    """Lower and upper bound of the largest distance from the ties over each cell.

    The distance from one box is convex, so over a cell it is largest at a
    corner. The least of those corner maxima over the ties bounds the cell
    from above, and the largest distance at a corner bounds it from below.
    """
    lower = np.empty(len(cells))
    upper = np.empty(len(cells))
    for start in range(0, len(cells), CHUNK):
        part = corner_distances(cells[start:start + CHUNK], ties)
        lower[start:start + CHUNK] = part.min(axis=1).max(axis=1)
        upper[start:start + CHUNK] = part.max(axis=2).min(axis=1)
    return lower, upper


def quarter(cells):
    x0, y0, x1, y1 = cells.T
    xm = (x0 + x1) / 2.0
    ym = (y0 + y1) / 2.0
    return np.concatenate([
        np.stack([x0, y0, xm, ym], axis=1), np.stack([xm, y0, x1, ym], axis=1),
        np.stack([x0, ym, xm, y1], axis=1), np.stack([xm, ym, x1, y1], axis=1)])


def largest_distances(pieces, ties):
    """Largest distance in um from any point of each piece to its nearest tie.

    pieces is a list of box arrays, one a piece of active. Each figure is met
    at a point of its piece. Where it is the group's largest or lies beyond
    the limit it is short of the true one by at most the tolerance; elsewhere
    the true one is only known to lie below both. Without a tie every figure
    is infinite.
    """
    if not pieces:
        return np.zeros(0)
    if len(ties) == 0:
        return np.full(len(pieces), math.inf)
    cells = np.concatenate(pieces)
    owner = np.concatenate([np.full(len(piece), k) for k, piece in enumerate(pieces)])
    found = np.zeros(len(pieces))

    # Quarter every cell that may still raise its piece past the limit or the group's largest
    while len(cells):
        lower, upper = bounds(cells, ties)
        np.maximum.at(found, owner, lower)
        open_piece = upper > found[owner] + TOLERANCE_UM
        open_group = (upper > LIMIT_UM) | (upper > found.max() + TOLERANCE_UM)
        keep = open_piece & open_group
        cells = quarter(cells[keep])
        owner = np.tile(owner[keep], 4)
    return found


def circle(radius_um, dbu):
    """A polygon round a circle, its edges touching it."""
    outer = radius_um / math.cos(math.pi / CIRCLE_POINTS) / dbu
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def beyond(piece, ties, dbu):
    """The part of a piece that lies more than the limit from every tie."""
    radius = round(LIMIT_UM / dbu)
    near = ties.interacting(db.Region(piece.bbox().enlarged(radius + 1)))
    disk = circle(LIMIT_UM, dbu)

    # Round each tie box by the limit: two stretched boxes and a circle on every corner
    reach = db.Region()
    for polygon in near.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        reach.insert(box.enlarged(radius, 0))
        reach.insert(box.enlarged(0, radius))
        for corner in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)):
            reach.insert(disk.moved(corner.x, corner.y))
    return db.Region(piece) - reach


def layer(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def groups(layout, top):
    """Actives and their ties: NMOS against every substrate tie, PMOS against the n+ ties of its own well."""
    activ = layer(layout, top, ACTIV)
    psd = layer(layout, top, PSD)
    nwell = layer(layout, top, NWELL)
    cont = layer(layout, top, CONT)
    if activ.is_empty():
        raise TieError(f"no active in {top.name}")

    # Split active by implant and well, ties by their contacts
    n_plus = activ - psd
    p_plus = activ & psd
    nmos = (n_plus - nwell).merged()
    pmos = (p_plus & nwell).merged()
    substrate_ties = (p_plus - nwell).merged().interacting(cont)
    well_ties = (n_plus & nwell).merged().interacting(cont)

    found = {"NMOS": [(nmos, substrate_ties)], "PMOS": []}
    for well in nwell.each():
        region = db.Region(well)
        active = pmos.interacting(region)
        if not active.is_empty():
            found["PMOS"].append((active, well_ties.interacting(region)))
    return found


def measure(gds, cell):
    """Outline, active pieces, largest tie distance of each kind and the pieces beyond the limit."""
    gds = Path(gds)
    if not gds.exists():
        raise TieError(f"no layout at {gds}")
    layout, top = read_cell(gds, cell, TieError)
    dbu = layout.dbu
    outline = top.dbbox()
    result = Result((outline.width(), outline.height()))

    for kind, found in groups(layout, top).items():
        result.pieces[kind] = 0
        result.largest[kind] = 0.0
        for active, ties in found:
            polygons = list(active.each())
            result.pieces[kind] += len(polygons)
            distances = largest_distances([boxes(db.Region(p), f"{kind} active", dbu) for p in polygons],
                                          boxes(ties, TIE_NAMES[kind], dbu))
            if len(distances):
                result.largest[kind] = max(result.largest[kind], float(distances.max()))

            # Keep every piece beyond the limit with the part that lies there
            for polygon, distance in zip(polygons, distances):
                if distance > LIMIT_UM:
                    far = beyond(polygon, ties, dbu)
                    box = far.bbox()
                    result.offences.append(Offence(
                        kind, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                        far.area() * dbu * dbu, float(distance)))
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: tie_check.py LAYOUT.gds CELL", file=sys.stderr)
        return 2
    gds, cell = arguments
    print(f"{cell}: tie distances in {gds}", flush=True)
    try:
        result = measure(gds, cell)
    except TieError as error:
        print(f"{cell}: tie check failed: {error}", file=sys.stderr)
        return 1

    # Figures of the block, then each offence
    print(f"{cell}: outline {result.outline[0]:.2f} x {result.outline[1]:.2f} um")
    for kind, count in result.pieces.items():
        largest = result.largest[kind]
        shown = f"{largest:.2f} um" if math.isfinite(largest) else "infinite, no tie of their own kind"
        print(f"{cell}: {count} {kind} active pieces, largest distance from {TIE_NAMES[kind]} {shown}")
    for offence in result.offences:
        print(f"{cell}: {offence}")
    sys.stdout.flush()
    if result.offences:
        print(f"{cell}: tie check failed, {len(result.offences)} pieces of active lie more than "
              f"{LIMIT_UM:.0f} um from a tie of their own kind (LU.a, LU.b)", file=sys.stderr)
        return 1
    print(f"{cell}: tie check passed, all active within {LIMIT_UM:.0f} um of a tie of its own kind")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
