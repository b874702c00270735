"""Drawn diffusion tests"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from extract_merged import extract  # noqa: E402

from potentiostat.diffusion import DiffusionError, measure  # noqa: E402
from potentiostat.extraction import node_positions, parse, share_junctions, terminals  # noqa: E402

ACTIV, GATPOLY, CONT, PSD, NWELL, THICK, METAL1 = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (8, 0)
HV_PMOS, HV_NMOS, LV_NMOS = "sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos"

# Drawn source and drain (area um², edge um) of the test cell
VSS_PMOS = (35.0, 48.0)
MIDDLE_PMOS = (12.0, 14.0)
VSS_HV_NMOS, OUT_HV_NMOS = (16.0, 16.0), (20.0, 18.0)
VSS_LV_NMOS, OUT_LV_NMOS = (9.0, 12.0), (6.0, 10.0)

# Magic's nets of the test cell, each at a point of its own drawing
NODES = {"VSS": (30.0, 25.0, "m1"), "a_1000_400#": (5.0, 2.0, "hvpdif"), "OUT": (37.2, 31.3, "m1")}
TERMINALS = {("VSS", HV_PMOS), ("a_1000_400#", HV_PMOS), ("VSS", HV_NMOS), ("OUT", HV_NMOS),
             ("VSS", LV_NMOS), ("OUT", LV_NMOS)}


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def contact(cell, layout, x, y):
    box(cell, layout, CONT, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw(path, skip=()):
    """A cell of hv PMOS, hv and lv NMOS, a well tie and a large substrate tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("junctions")

    def shape(layer, *corners):
        if layer not in skip:
            box(cell, layout, layer, *corners)

    # Two-finger hv PMOS, outer strips on VSS and the middle one unlabelled
    shape(NWELL, 0, 0, 20, 18)
    shape(ACTIV, 2, 2, 12, 6)
    shape(PSD, 1.5, 1.5, 12.5, 6.5)
    shape(THICK, 1, 0.5, 13, 7.5)
    shape(GATPOLY, 4, 1, 5, 7)
    shape(GATPOLY, 8, 1, 9, 7)
    for x in (2.9, 6.5, 10.5):
        contact(cell, layout, x, 3.9)
    shape(METAL1, 2.6, 3.6, 3.2, 25)
    shape(METAL1, 6.2, 3.6, 6.8, 5.0)
    shape(METAL1, 10.2, 3.6, 10.8, 25)

    # hv PMOS with source and drain on VSS, as a Cf unit
    shape(ACTIV, 2, 12, 8, 15)
    shape(PSD, 1.5, 11.5, 8.5, 15.5)
    shape(THICK, 1, 10.5, 9, 16.5)
    shape(GATPOLY, 4, 11, 5, 16)
    contact(cell, layout, 2.9, 13.5)
    contact(cell, layout, 6.5, 13.5)
    shape(METAL1, 6.2, 13.2, 6.8, 25)

    # Well tie labelled WELL
    shape(ACTIV, 14, 2, 18, 8)
    contact(cell, layout, 16, 5)
    shape(METAL1, 15.5, 4.5, 16.5, 5.5)
    cell.shapes(layout.layer(8, 25)).insert(db.DText("WELL", db.DTrans(db.DVector(16, 5))))

    # Substrate tie on VSS
    shape(ACTIV, 22, 0, 60, 20)
    shape(PSD, 21.5, -0.5, 60.5, 20.5)
    shape(THICK, 21, -1, 61, 21)
    contact(cell, layout, 40.1, 10.1)
    shape(METAL1, 39.8, 9.8, 40.4, 25)

    # hv NMOS from VSS to OUT
    shape(ACTIV, 30, 30, 40, 34)
    shape(GATPOLY, 34, 29, 35, 35)
    shape(THICK, 29, 28, 41, 36)
    contact(cell, layout, 32, 32)
    shape(METAL1, 31.7, 25.5, 32.3, 32.3)
    contact(cell, layout, 37.5, 32)

    # lv NMOS from OUT to VSS
    shape(ACTIV, 44, 30, 50, 33)
    shape(GATPOLY, 46, 29, 47, 34)
    contact(cell, layout, 45, 31.5)
    contact(cell, layout, 48.5, 31.5)
    shape(METAL1, 48.2, 25.5, 48.8, 31.8)

    # VSS bar and OUT strap
    shape(METAL1, 0, 24, 60, 26)
    shape(METAL1, 37.2, 31.3, 45.3, 32.3)
    cell.shapes(layout.layer(8, 25)).insert(db.DText("VSS", db.DTrans(db.DVector(30, 25))))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("OUT", db.DTrans(db.DVector(40, 31.8))))
    layout.write(str(path))
    return path


@pytest.fixture
def junctions_gds(tmp_path):
    return draw(tmp_path / "junctions.gds")


# known answers

def test_drawn_source_and_drain_known_answer(junctions_gds):
    # The substrate tie on VSS is 760 um² and the well tie 24 um²
    drawn = measure(junctions_gds, "junctions", TERMINALS, NODES)
    print(drawn)
    assert drawn == {
        ("VSS", HV_PMOS): pytest.approx(VSS_PMOS, rel=0.01),
        ("a_1000_400#", HV_PMOS): pytest.approx(MIDDLE_PMOS, rel=0.01),
        ("VSS", HV_NMOS): pytest.approx(VSS_HV_NMOS, rel=0.01),
        ("OUT", HV_NMOS): pytest.approx(OUT_HV_NMOS, rel=0.01),
        ("VSS", LV_NMOS): pytest.approx(VSS_LV_NMOS, rel=0.01),
        ("OUT", LV_NMOS): pytest.approx(OUT_LV_NMOS, rel=0.01),
    }


def test_magic_extraction_corrected_to_the_drawing(junctions_gds, tmp_path):
    # Magic writes VSS's metal1 area on the PMOS whose source and drain are both on VSS
    print("extracting the test cell with Magic", flush=True)
    text, ext = extract("junctions", junctions_gds, tmp_path / "magic")
    _, devices, _, _ = parse(text)
    magic = terminals(devices)
    print(magic)
    assert magic[("VSS", HV_PMOS)][0] > 2 * VSS_PMOS[0]

    # Shared out, the drawn figures add up on every net
    drawn = measure(junctions_gds, "junctions", set(magic), node_positions(ext))
    shared = share_junctions(devices, drawn)
    for (net, model), (area, edge) in drawn.items():
        total_area = sum(device.areas[0] for device in shared if device.model == model and device.drain == net)
        total_area += sum(device.areas[2] for device in shared if device.model == model and device.source == net)
        assert total_area * 1e12 == pytest.approx(area, rel=1e-9)
    assert drawn[("VSS", HV_PMOS)] == pytest.approx(VSS_PMOS, rel=0.02)
    assert drawn[("VSS", HV_NMOS)] == pytest.approx(VSS_HV_NMOS, rel=0.02)


# refused inputs

def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\x00\x01")
    with pytest.raises(DiffusionError, match="cannot read"):
        measure(path, "junctions", TERMINALS, NODES)


def test_missing_cell_refused(junctions_gds):
    with pytest.raises(DiffusionError, match="no cell other"):
        measure(junctions_gds, "other", TERMINALS, NODES)


@pytest.mark.parametrize("layer, name", [(THICK, "ThickGateOx"), (PSD, "pSD"), (GATPOLY, "GatPoly")])
def test_missing_layer_refused(tmp_path, layer, name):
    path = draw(tmp_path / "missing.gds", skip=(layer,))
    with pytest.raises(DiffusionError, match=f"junctions has no {name} "):
        measure(path, "junctions", TERMINALS, NODES)


def test_label_missing_from_the_drawing_refused(junctions_gds):
    nodes = dict(NODES, MID=NODES["a_1000_400#"])
    terminals_named = {(net.replace("a_1000_400#", "MID"), model) for net, model in TERMINALS}
    with pytest.raises(DiffusionError, match="net MID is a net with no name in the GDS"):
        measure(junctions_gds, "junctions", terminals_named, nodes)


def test_label_missing_from_magic_refused(junctions_gds):
    nodes = dict(NODES, **{"a_6000_5000#": NODES["VSS"]})
    with pytest.raises(DiffusionError, match="a_6000_5000# is unlabelled in Magic's netlist but labelled VSS"):
        measure(junctions_gds, "junctions", TERMINALS | {("a_6000_5000#", HV_PMOS)}, nodes)


def test_two_nets_on_one_drawn_net_refused(junctions_gds):
    nodes = dict(NODES, **{"a_1240_720#": (6.2, 3.6, "m1")})
    with pytest.raises(DiffusionError, match="nets a_1000_400# and a_1240_720# are one net in the GDS"):
        measure(junctions_gds, "junctions", TERMINALS | {("a_1240_720#", HV_PMOS)}, nodes)


def test_drawn_diffusion_on_no_extracted_net_refused(junctions_gds):
    partial = {key for key in TERMINALS if key[0] != "OUT"}
    with pytest.raises(DiffusionError, match=r"um² of (hv|lv) n\+ source and drain near .* is on no net"):
        measure(junctions_gds, "junctions", partial, NODES)


def test_terminal_without_drawn_diffusion_refused(junctions_gds):
    with pytest.raises(DiffusionError, match="net OUT has sg13_hv_pmos terminals but no drawn source and drain"):
        measure(junctions_gds, "junctions", TERMINALS | {("OUT", HV_PMOS)}, NODES)


def test_diffusion_without_terminal_refused(junctions_gds):
    with pytest.raises(DiffusionError, match=r"net VSS has 9.00 um² of lv n\+ source and drain but no such terminal"):
        measure(junctions_gds, "junctions", TERMINALS - {("VSS", LV_NMOS)}, NODES)


@pytest.mark.parametrize("nodes, message", [
    ({key: value for key, value in NODES.items() if key != "OUT"}, "net OUT has no position"),
    (dict(NODES, OUT=(100.0, 100.0, "m1")), "net OUT: nothing drawn on m1 at x=100.000 um"),
    (dict(NODES, OUT=(37.2, 31.3, "glass")), "no drawn layer for Magic's type glass"),
])
def test_unplaced_net_refused(junctions_gds, nodes, message):
    with pytest.raises(DiffusionError, match=message):
        measure(junctions_gds, "junctions", TERMINALS, nodes)


def test_unknown_model_refused(junctions_gds):
    with pytest.raises(DiffusionError, match="no drawn diffusion for the model nfet"):
        measure(junctions_gds, "junctions", TERMINALS | {("OUT", "nfet")}, NODES)
