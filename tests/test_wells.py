"""Well measurement tests"""

import klayout.db as db
import pytest

from potentiostat.wells import WellError, measure


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


@pytest.fixture
def wells_gds(tmp_path):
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

    path = tmp_path / "wells.gds"
    layout.write(str(path))
    return path


def test_known_areas_and_edges(wells_gds):
    wells, unlabelled = measure(wells_gds, "wells")
    assert wells == {"SUM": pytest.approx((200.0, 60.0)), "FB": pytest.approx((300.0, 100.0)),
                     "VDD": pytest.approx((32.0, 24.0))}
    assert unlabelled == pytest.approx(30.0)


def test_missing_cell_refused(wells_gds):
    with pytest.raises(WellError, match="no cell other"):
        measure(wells_gds, "other")


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\x00\x01")
    with pytest.raises(WellError, match="cannot read"):
        measure(path, "wells")
