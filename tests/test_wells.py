"""Well measurement tests"""

import klayout.db as db
import pytest

from potentiostat.wells import WellError, measure


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_wells(path, unlabelled):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells")

    # A 10 um by 20 um well tapped on metal1 and labelled SUM
    box(layout, top, (31, 0), 0, 0, 10, 20)
    box(layout, top, (1, 0), 1, 1, 3, 3)
    box(layout, top, (6, 0), 1.5, 1.5, 1.66, 1.66)
    box(layout, top, (8, 0), 1, 1, 5, 3)
    label(layout, top, 8, "SUM", 4, 2)

    # An L-shaped well reached through via1 and labelled FB on metal2
    box(layout, top, (31, 0), 20, 0, 40, 10)
    box(layout, top, (31, 0), 20, 10, 25, 30)
    box(layout, top, (1, 0), 21, 1, 23, 3)
    box(layout, top, (6, 0), 21.5, 1.5, 21.66, 1.66)
    box(layout, top, (8, 0), 21, 1, 25, 3)
    box(layout, top, (19, 0), 24, 2, 24.2, 2.2)
    box(layout, top, (10, 0), 24, 2, 30, 3)
    label(layout, top, 10, "FB", 29, 2.5)

    # A p+ contact in a third well joins no net to it
    if unlabelled:
        box(layout, top, (31, 0), 50, 0, 55, 6)
        box(layout, top, (1, 0), 51, 1, 53, 3)
        box(layout, top, (14, 0), 50.5, 0.5, 53.5, 3.5)
        box(layout, top, (6, 0), 51.5, 1.5, 51.66, 1.66)
        box(layout, top, (8, 0), 51, 1, 53, 3)
        label(layout, top, 8, "VSS", 52, 2)

    # The same well drawn in a subcell, placed once and tapped in the top cell
    unit = layout.create_cell("unit")
    box(layout, unit, (31, 0), 0, 0, 8, 4)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(60, 0))))
    box(layout, top, (1, 0), 61, 1, 63, 3)
    box(layout, top, (6, 0), 61.5, 1.5, 61.66, 1.66)
    box(layout, top, (8, 0), 61, 1, 63, 3)
    label(layout, top, 8, "VDD", 62, 2)

    layout.write(str(path))
    return path


@pytest.fixture
def wells_gds(tmp_path):
    return draw_wells(tmp_path / "wells.gds", unlabelled=False)


def test_known_areas_and_edges(wells_gds):
    wells = measure(wells_gds, "wells")
    print(wells)
    assert wells == {"SUM": pytest.approx((200.0, 60.0)), "FB": pytest.approx((300.0, 100.0)),
                     "VDD": pytest.approx((32.0, 24.0))}


def test_unlabelled_well_refused(tmp_path):
    path = draw_wells(tmp_path / "unlabelled.gds", unlabelled=True)
    with pytest.raises(WellError, match=r"wells of wells on nets without a label: "
                                        r"30 um² centred at x=52\.5 um, y=3\.0 um"):
        measure(path, "wells")


def test_missing_cell_refused(wells_gds):
    with pytest.raises(WellError, match="no cell other"):
        measure(wells_gds, "other")


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\x00\x01")
    with pytest.raises(WellError, match="cannot read"):
        measure(path, "wells")
