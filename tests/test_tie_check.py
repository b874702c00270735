"""Tie distance tests"""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from tie_check import TieError, main, measure  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


class Block:
    """A small layout of bare actives and ties, written as one cell."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("block")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def nmos(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def pmos(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    def substrate_tie(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.contacts(x0, y0, x1, y1)

    def well_tie(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.contacts(x0, y0, x1, y1)

    def contacts(self, x0, y0, x1, y1):
        xc, yc = (x0 + x1) / 2.0, (y0 + y1) / 2.0
        self.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def well(self, x0, y0, x1, y1):
        self.box(NWELL, x0, y0, x1, y1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(path, capsys, cell="block"):
    code = main([str(path), cell])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out + output.err


# known answers

def test_nmos_25um_from_its_tie_fails_with_that_distance(tmp_path, capsys):
    block = Block()
    block.substrate_tie(-10.0, 0.0, 30.0, 0.5)
    block.nmos(0.0, 10.5, 10.0, 25.5)
    path = block.write(tmp_path / "far.gds")
    result = measure(path, "block")
    assert result.pieces == {"NMOS": 1, "PMOS": 0}
    assert result.largest["NMOS"] == pytest.approx(25.0, abs=0.006)
    assert len(result.offences) == 1
    assert result.offences[0].area == pytest.approx(50.0, rel=1e-3)
    assert result.offences[0].box == pytest.approx((0.0, 20.5, 10.0, 25.5), abs=0.002)
    code, text = run(path, capsys)
    assert code == 1
    assert "x 0.00 to 10.00 um, y 20.50 to 25.50 um: 50.0 um2" in text
    assert "up to 25.00 um from a p+ substrate tie" in text


def test_nmos_15um_from_its_tie_passes(tmp_path, capsys):
    block = Block()
    block.substrate_tie(-10.0, 0.0, 30.0, 0.5)
    block.nmos(0.0, 5.5, 10.0, 15.5)
    path = block.write(tmp_path / "near.gds")
    assert measure(path, "block").largest["NMOS"] == pytest.approx(15.0, abs=0.006)
    code, text = run(path, capsys)
    assert code == 0
    assert "1 NMOS active pieces, largest distance from a p+ substrate tie 15.00 um" in text


def test_distance_to_a_corner_is_euclidean(tmp_path):
    # The far corner is 15 um across and 20 um up from the tie's corner
    block = Block()
    block.substrate_tie(0.0, 0.0, 1.0, 1.0)
    block.nmos(1.5, 1.5, 16.0, 21.0)
    result = measure(block.write(tmp_path / "corner.gds"), "block")
    assert result.largest["NMOS"] == pytest.approx(25.0, abs=0.006)
    assert len(result.offences) == 1


def test_middle_of_an_active_between_two_ties(tmp_path):
    # Both ends lie near a tie, the middle 22 um from either
    block = Block()
    block.substrate_tie(-5.0, -0.5, 10.0, 0.0)
    block.substrate_tie(-5.0, 44.0, 10.0, 44.5)
    block.nmos(0.0, 0.5, 5.0, 43.5)
    result = measure(block.write(tmp_path / "middle.gds"), "block")
    assert result.largest["NMOS"] == pytest.approx(22.0, abs=0.006)
    assert result.offences[0].box == pytest.approx((0.0, 20.0, 5.0, 24.0), abs=0.002)
    assert result.offences[0].area == pytest.approx(20.0, rel=1e-3)


# tie kinds

def test_n_plus_tie_does_not_serve_an_nmos(tmp_path, capsys):
    block = Block()
    block.well(-3.0, -3.0, 13.0, 3.0)
    block.well_tie(-1.0, 0.0, 11.0, 0.5)
    block.nmos(0.0, 5.0, 10.0, 8.0)
    path = block.write(tmp_path / "nmos_kind.gds")
    result = measure(path, "block")
    assert result.largest["NMOS"] == math.inf
    code, text = run(path, capsys)
    assert code == 1
    assert "with no tie of its own kind" in text


def test_substrate_tie_does_not_serve_a_pmos(tmp_path):
    # A p+ tie 1 um past the well's edge, the well's own tie 25 um away
    block = Block()
    block.well(-2.0, -2.0, 12.0, 25.8)
    block.well_tie(0.0, 0.0, 10.0, 0.5)
    block.pmos(0.0, 2.5, 10.0, 25.5)
    block.substrate_tie(-5.0, 26.5, 15.0, 27.5)
    result = measure(block.write(tmp_path / "pmos_kind.gds"), "block")
    assert result.largest["PMOS"] == pytest.approx(25.0, abs=0.006)
    assert len(result.offences) == 1


def test_pmos_whose_only_tie_sits_in_another_well_fails(tmp_path, capsys):
    block = Block()
    block.well(0.0, 0.0, 12.0, 12.0)
    block.pmos(2.0, 2.0, 10.0, 10.0)
    block.well(14.0, 0.0, 26.0, 12.0)
    block.well_tie(15.0, 2.0, 16.0, 10.0)
    path = block.write(tmp_path / "other_well.gds")
    result = measure(path, "block")
    assert result.pieces["PMOS"] == 1
    assert result.largest["PMOS"] == math.inf
    code, text = run(path, capsys)
    assert code == 1
    assert "PMOS active at x 2.00 to 10.00 um, y 2.00 to 10.00 um: 64.0 um2" in text


@pytest.mark.parametrize("tie_x, distance", [(25.0, 23.0), (17.0, 15.0)])
def test_pmos_against_the_tie_in_its_own_well(tmp_path, tie_x, distance):
    block = Block()
    block.well(0.0, 0.0, 30.0, 12.0)
    block.pmos(2.0, 2.0, 10.0, 10.0)
    block.well_tie(tie_x, 2.0, tie_x + 1.0, 10.0)
    result = measure(block.write(tmp_path / "own_well.gds"), "block")
    assert result.largest["PMOS"] == pytest.approx(distance, abs=0.006)
    assert len(result.offences) == (distance > 20.0)


# worst of several

NMOS_CASES = [(12.0, 0.0), (18.0, 30.0)]
FAILING_CASES = [(22.0, 0.0), (27.0, 30.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_passing_pieces(tmp_path, order):
    block = Block()
    block.substrate_tie(-5.0, 0.0, 45.0, 0.5)
    for distance, x in NMOS_CASES[::order]:
        block.nmos(x, 0.5 + distance - 4.0, x + 10.0, 0.5 + distance)
    result = measure(block.write(tmp_path / "two.gds"), "block")
    assert result.pieces["NMOS"] == 2
    assert result.largest["NMOS"] == pytest.approx(18.0, abs=0.006)
    assert result.offences == []


@pytest.mark.parametrize("order", [1, -1])
def test_both_failing_pieces_named_with_their_distances(tmp_path, capsys, order):
    block = Block()
    block.substrate_tie(-5.0, 0.0, 45.0, 0.5)
    for distance, x in FAILING_CASES[::order]:
        block.nmos(x, 0.5 + distance - 4.0, x + 10.0, 0.5 + distance)
    path = block.write(tmp_path / "two_failing.gds")
    result = measure(path, "block")
    assert result.largest["NMOS"] == pytest.approx(27.0, abs=0.006)
    found = sorted((offence.box[0], offence.distance, offence.area) for offence in result.offences)
    assert found == [pytest.approx((0.0, 22.0, 20.0), abs=0.01), pytest.approx((30.0, 27.0, 40.0), abs=0.01)]
    code, text = run(path, capsys)
    assert code == 1
    assert "up to 22.00 um" in text and "up to 27.00 um" in text
    assert "2 pieces of active lie more than 20 um" in text


# files that cannot be checked

def test_missing_file_fails(tmp_path, capsys):
    code, text = run(tmp_path / "absent.gds", capsys)
    assert code == 1
    assert "no layout at" in text
    with pytest.raises(TieError, match="no layout"):
        measure(tmp_path / "absent.gds", "block")


def test_missing_cell_fails(tmp_path, capsys):
    block = Block()
    block.substrate_tie(0.0, 0.0, 1.0, 1.0)
    block.nmos(2.0, 0.0, 4.0, 1.0)
    path = block.write(tmp_path / "block.gds")
    code, text = run(path, capsys, cell="other")
    assert code == 1
    assert "no cell other" in text


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\x00\x01\x02")
    code, text = run(path, capsys)
    assert code == 1
    assert "cannot read" in text


def test_cell_without_active_fails(tmp_path, capsys):
    block = Block()
    block.well(0.0, 0.0, 5.0, 5.0)
    code, text = run(block.write(tmp_path / "empty.gds"), capsys)
    assert code == 1
    assert "no active in block" in text
