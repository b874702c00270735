"""Merged extraction tests"""

from pathlib import Path

import pytest

from potentiostat.extraction import (Device, ExtractionError, parse, schematic_ports, share_junctions,
                                     well_junction, write)

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["VDD", "VSS", "GP", "VCASP", "OUT", "SUM"]


def merged_case():
    name, devices, passives, capacitors = parse((CASES / "flat_array.spice").read_text())
    text, merged, farads = write("array", PORTS, devices, capacitors, substrate="VSS", passives=passives)
    print(text)
    return name, devices, text, merged, farads


# merging

def test_parallel_units_merge_in_either_orientation():
    name, devices, text, merged, farads = merged_case()
    assert name == "flat_array"
    assert len(devices) == 8
    counts = sorted(count for _, count in merged)
    assert counts == [1, 1, 1, 3]
    # OUT's 1.74 pF of diffusion over four terminals, VDD's 4.39 over nine
    assert "xm1 OUT GP VDD VDD sg13_hv_pmos w=1.5e-06 l=1e-05 ad=4.35e-13 pd=3.18e-06 as=4.87778e-13 ps=3.56889e-06" in text
    assert text.count(" m=3\n") == 1


def test_junctions_shared_by_width_across_wells():
    # Magic puts the whole VSS diffusion of both wells on one device
    first = Device("VSS", "FB", "VSS", "SUM", "sg13_hv_pmos", 10e-6, 10e-6, (2e-12, 10e-6, 30e-12, 60e-6))
    second = Device("VSS", "SUM", "VSS", "FB", "sg13_hv_pmos", 30e-6, 10e-6, (0.0, 0.0, 0.0, 0.0))
    other = Device("VSS", "A", "X", "VSS", "sg13_hv_nmos", 5e-6, 1e-6, (1e-12, 4e-6, 1e-12, 4e-6))
    shared = share_junctions([first, second, other])
    assert shared[0].areas == pytest.approx((4e-12, 8.75e-6, 4e-12, 8.75e-6))
    assert shared[1].areas == pytest.approx((12e-12, 26.25e-6, 12e-12, 26.25e-6))
    assert shared[2].areas == other.areas
    assert sum(d.areas[0] + d.areas[2] for d in shared[:2]) == pytest.approx(32e-12)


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
    text, _, _ = write("array", PORTS, devices, capacitors, substrate="VSS", passives=passives,
                       wells=[("SUM", 4.1e-12), ("GP", 2e-14)])
    assert "cwell1 SUM VSS 4.1e-12" in text and "cwell2 GP VSS 2e-14" in text
    with pytest.raises(ExtractionError, match="need the substrate"):
        write("array", PORTS, devices, capacitors, passives=passives, wells=[("SUM", 4.1e-12)])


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
        write("array", PORTS + ["TRIM_P0"], devices, capacitors, substrate="VSS")


def test_floating_substrate_refused():
    _, devices, _, capacitors = parse((CASES / "flat_array.spice").read_text())
    with pytest.raises(ExtractionError, match="substrate is not tied"):
        write("array", PORTS, devices, capacitors)


# schematic ports

def test_ports_read_across_continuation_lines():
    text = ".subckt other A B\n.ends\n.subckt mirror VDD VSS\n+ GP CE\n+ SUM\nx1 a b c\n.ends\n"
    assert schematic_ports(text, "mirror") == ["VDD", "VSS", "GP", "CE", "SUM"]
    with pytest.raises(ExtractionError, match="no .subckt missing"):
        schematic_ports(text, "missing")
