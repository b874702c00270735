"""Merged extraction tests"""

from pathlib import Path

import pytest

from potentiostat.extraction import (Device, ExtractionError, node_positions, parse, schematic_ports,
                                     share_junctions, terminals, well_junction, write)

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["VDD", "VSS", "GP", "VCASP", "OUT", "SUM"]
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"

# Drawn source and drain (um², um) of the flat array's nets
DRAWN = {("OUT", PMOS): (1.2, 8.0), ("VDD", PMOS): (3.6, 27.0), ("a_10_20#", PMOS): (0.6, 4.0),
         ("SUM", PMOS): (0.45, 3.3)}


def merged_case():
    name, devices, passives, capacitors = parse((CASES / "flat_array.spice").read_text())
    text, merged, farads = write("array", PORTS, devices, capacitors, DRAWN, substrate="VSS", passives=passives)
    print(text)
    return name, devices, text, merged, farads


# merging

def test_parallel_units_merge_in_either_orientation():
    name, devices, text, merged, farads = merged_case()
    assert name == "flat_array"
    assert len(devices) == 8
    counts = sorted(count for _, count in merged)
    assert counts == [1, 1, 1, 3]
    # OUT's drawn 1.2 um² over four terminals, VDD's 3.6 um² over nine
    assert "xm1 OUT GP VDD VDD sg13_hv_pmos w=1.5e-06 l=1e-05 ad=3e-13 pd=2e-06 as=4e-13 ps=3e-06" in text
    assert text.count(" m=3\n") == 1


# junctions

def cf_devices():
    """Two Cf groups of unequal width on VSS, Magic's metal1 area on the first, and an NMOS beside them."""
    first = Device("VSS", "FB", "VSS", "SUM", PMOS, 10e-6, 10e-6, (2e-12, 10e-6, 30e-12, 60e-6))
    second = Device("VSS", "SUM", "VSS", "FB", PMOS, 30e-6, 10e-6, (0.0, 0.0, 0.0, 0.0))
    other = Device("VSS", "A", "X", "VSS", NMOS, 5e-6, 1e-6, (1e-12, 4e-6, 1e-12, 4e-6))
    return [first, second, other]


CF_DRAWN = {("VSS", PMOS): (8.0, 20.0), ("VSS", NMOS): (2.0, 6.0), ("X", NMOS): (0.5, 3.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_junctions_shared_by_width_from_the_drawing(order):
    devices = cf_devices()[::order]
    shared = {device.gate: device.areas for device in share_junctions(devices, CF_DRAWN)}
    print(shared)

    # VSS's 8 um² of PMOS over 80 um of terminals, Magic's figures dropped
    assert shared["FB"] == pytest.approx((1e-12, 2.5e-6, 1e-12, 2.5e-6))
    assert shared["SUM"] == pytest.approx((3e-12, 7.5e-6, 3e-12, 7.5e-6))
    assert shared["A"] == pytest.approx((2e-12, 6e-6, 0.5e-12, 3e-6))
    assert sum(areas[0] + areas[2] for gate, areas in shared.items() if gate != "A") == pytest.approx(8e-12)


def test_junctions_of_each_model_kept_apart():
    pmos = Device("OUT", "G", "VDD", "VDD", PMOS, 4e-6, 1e-6, (0.0,) * 4)
    nmos = Device("OUT", "G", "VSS", "VSS", NMOS, 2e-6, 1e-6, (0.0,) * 4)
    drawn = {("OUT", PMOS): (1.6, 8.8), ("OUT", NMOS): (0.5, 5.0), ("VDD", PMOS): (1.0, 6.0), ("VSS", NMOS): (0.7, 4.0)}
    for devices in ([pmos, nmos], [nmos, pmos]):
        shared = {device.model: device.areas for device in share_junctions(devices, drawn)}
        assert shared[PMOS] == pytest.approx((1.6e-12, 8.8e-6, 1e-12, 6e-6))
        assert shared[NMOS] == pytest.approx((0.5e-12, 5e-6, 0.7e-12, 4e-6))


def test_junctions_without_drawn_figures_refused():
    drawn = {key: value for key, value in CF_DRAWN.items() if key != ("X", NMOS)}
    with pytest.raises(ExtractionError, match="no drawn source and drain for sg13_hv_nmos on X"):
        share_junctions(cf_devices(), drawn)


def test_magic_terminal_totals():
    totals = terminals(cf_devices())
    assert totals[("VSS", PMOS)] == pytest.approx([32.0, 70.0, 80.0])
    assert totals[("X", NMOS)] == pytest.approx([1.0, 4.0, 5.0])


# Magic's node positions

EXT = """tech ihp-sg13g2
scale 1000 1 0.5
node "a_58122_64782#" 204 54614.6 58122 64782 hvpdif 0 0 0 0 701872 25232
node "VDD" 924 10552 800 84552 m4 0 0 0 0 18995840 624472
substrate "VSS" 0 0 -800 42439 m3 0 0 0 0 202878624 1828872
"""


def test_node_positions_known_answer():
    nodes = node_positions(EXT)
    assert nodes == {"a_58122_64782#": (pytest.approx(290.61), pytest.approx(323.91), "hvpdif"),
                     "VDD": (pytest.approx(4.0), pytest.approx(422.76), "m4"),
                     "VSS": (pytest.approx(-4.0), pytest.approx(212.195), "m3")}


@pytest.mark.parametrize("text, message", [
    (EXT.replace("scale 1000 1 0.5\n", ""), "no scale line"),
    (EXT.replace("scale 1000 1 0.5", "scale 1000 1"), "no scale line"),
    (EXT.replace(" 800 84552 m4 0 0 0 0 18995840 624472", " 800"), "a short node line"),
    (EXT + 'node "VDD" 1 1 0 0 m1\n', "a second node VDD"),
    (EXT.replace("58122 64782", "58122 6x"), "line 3: .* has no position"),
    (EXT.replace("scale 1000 1 0.5", "scale 1000 1 x"), "line 2: .* is no scale line"),
])
def test_garbled_node_positions_refused(text, message):
    with pytest.raises(ExtractionError, match=message):
        node_positions(text)


def test_shorted_dummies_left_out():
    _, _, text, merged, _ = merged_case()
    assert "VDD VDD VDD VDD" not in text
    assert sum(count for _, count in merged) == 6


def test_other_length_and_other_drain_stay_apart():
    _, _, text, merged, _ = merged_case()
    lengths = sorted(round(device.length * 1e6) for device, _ in merged)
    assert lengths == [1, 5, 10, 10]
    assert "net1 GP VDD VDD sg13_hv_pmos" in text and "SUM VCASP net1 VDD" in text


def test_capacitors_summed_in_both_orders():
    _, _, text, _, farads = merged_case()
    assert "cw1 GP VDD 4e-15" in text
    assert farads == pytest.approx(2.5e-15 + 1.5e-15 + 0.2e-15 + 0.03e-12, rel=1e-12)
    assert "a_10_20#" not in text and "net1 net1" not in text


def test_substrate_joins_its_port():
    _, _, text, _, _ = merged_case()
    assert "OUT VSS 2e-16" in text
    assert " sub " not in text


def test_inner_names_made_plain():
    _, _, text, _, _ = merged_case()
    assert "u1.S" not in text
    assert "SUM net2 3e-14" in text


# drawn passives

def test_resistors_and_mim_units_kept_as_drawn():
    _, _, text, _, _ = merged_case()
    assert "xrppd1 SUM net3 VSS rppd w=2e-06 l=7.14e-05" in text
    assert "xrhigh2 net3 OUT VSS rhigh w=1.3e-05 l=2.8e-05" in text
    assert "xcap_cmim3 SUM OUT cap_cmim w=7e-05 l=7e-05" in text


def test_shorted_passives_left_out():
    _, _, text, _, _ = merged_case()
    assert text.count(" rppd ") == 1 and text.count(" cap_cmim ") == 1


# well junctions

def test_well_junction_known_answer():
    # 0.0701 fF/um2 and 0.471 fF/um at 0 V; 1.99x and 1.44x less at 1.65 V
    assert well_junction(90000, 3000, 0.0) == pytest.approx(90000 * 70.13e-18 + 3000 * 471.3e-18, rel=1e-9)
    assert well_junction(90000, 3000, 1.65) == pytest.approx(4.15e-12, rel=0.01)
    assert well_junction(90000, 3000, 3.0) < well_junction(90000, 3000, 1.0)


@pytest.mark.parametrize("area, edge, volts", [(0, 100, 1.0), (100, 0, 1.0), (100, 40, -0.5)])
def test_well_junction_refuses_bad_input(area, edge, volts):
    with pytest.raises(ExtractionError, match="no well junction"):
        well_junction(area, edge, volts)


def test_well_junctions_written_to_the_substrate():
    _, devices, passives, capacitors = parse((CASES / "flat_array.spice").read_text())
    text, _, _ = write("array", PORTS, devices, capacitors, DRAWN, substrate="VSS", passives=passives,
                       wells=[("SUM", 4.1e-12), ("GP", 2e-14)])
    assert "cwell1 SUM VSS 4.1e-12" in text and "cwell2 GP VSS 2e-14" in text
    with pytest.raises(ExtractionError, match="need the substrate"):
        write("array", PORTS, devices, capacitors, DRAWN, passives=passives, wells=[("SUM", 4.1e-12)])


# refused inputs

@pytest.mark.parametrize("line, message", [
    ("X9 A B C D sg13_hv_pmos w=1.5u", "without w or l"),
    ("X9 A B C D sg13_hv_pmos w=1.5u l=1u m=2", "with m=2"),
    ("X9 A B C D nfet w=1u l=1u", "no device of the kit"),
    ("X9 A B rppd w=1u l=10u", "no device of the kit"),
    ("X9 A B C cap_cmim w=10u l=10u", "no device of the kit"),
    ("X9 A B C rhigh w=1u", "a rhigh without w or l"),
    ("X9 A B cap_cmim w=10u l=10u m=2", "a cap_cmim with m=2"),
    ("R1 A B 100", "neither a device nor a capacitor"),
    ("C9 A B", "no two-terminal capacitor"),
    ("C9 A B 2x", "'2x' is not a value"),
])
def test_garbled_lines_refused(line, message):
    text = (CASES / "flat_array.spice").read_text().replace(".ends", f"{line}\n.ends")
    with pytest.raises(ExtractionError, match=message):
        parse(text)


def test_continuation_lines_joined():
    text = (CASES / "flat_array.spice").read_text()
    text = text.replace(".subckt flat_array", ".subckt flat_array OUT\n+ GP VDD")
    text = text.replace("X5 OUT GP VDD VDD sg13_hv_pmos", "X5 OUT GP\n+ VDD VDD sg13_hv_pmos")
    name, devices, _, _ = parse(text)
    assert name == "flat_array" and len(devices) == 8
    assert devices[5].source == "VDD" and devices[5].length == pytest.approx(5e-6)
    with pytest.raises(ExtractionError, match="line 1: a continuation with nothing to continue"):
        parse("+ A B\n" + text)


def test_empty_netlist_refused():
    with pytest.raises(ExtractionError, match="no .subckt"):
        parse("* nothing\n")
    with pytest.raises(ExtractionError, match="no transistors"):
        parse(".subckt empty\n.ends\n")


def test_missing_port_refused():
    _, devices, _, capacitors = parse((CASES / "flat_array.spice").read_text())
    with pytest.raises(ExtractionError, match="ports TRIM_P0 are on no extracted net"):
        write("array", PORTS + ["TRIM_P0"], devices, capacitors, DRAWN, substrate="VSS")


def test_floating_substrate_refused():
    _, devices, _, capacitors = parse((CASES / "flat_array.spice").read_text())
    with pytest.raises(ExtractionError, match="substrate is not tied"):
        write("array", PORTS, devices, capacitors, DRAWN)


# schematic ports

def test_ports_read_across_continuation_lines():
    text = ".subckt other A B\n.ends\n.subckt mirror VDD VSS\n+ GP CE\n+ SUM\nx1 a b c\n.ends\n"
    assert schematic_ports(text, "mirror") == ["VDD", "VSS", "GP", "CE", "SUM"]
    with pytest.raises(ExtractionError, match="no .subckt missing"):
        schematic_ports(text, "missing")
