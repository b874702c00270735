"""MIM area count of the schematics"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from mim_area import BUDGET_UM2, DEVICE_UM2, AreaError, main, schematic_areas  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def test_known_areas(tmp_path):
    path = write(tmp_path, "* Block\n"
                           "xc1 a b cap_cmim w=70u l=50u\n"
                           "* xc2 a b cap_cmim w=70u l=70u\n"
                           "xc3 a b cap_cmim l=20u w=10u\n"
                           "xm1 a b c d sg13_hv_pmos w=100u l=10u\n")
    areas = schematic_areas(path)
    print(f"areas: {areas}")
    assert areas == [(2, 3500.0), (4, 200.0)]


def test_the_macro_keeps_within_half_of_the_chip_figure(capsys):
    assert main([]) == 0
    printed = capsys.readouterr().out
    total = float(printed.split("mim_area_um2 = ")[1].split()[0])
    assert 0.0 < total <= BUDGET_UM2


def test_an_oversized_device_fails(tmp_path):
    path = write(tmp_path, "xc1 a b cap_cmim w=76u l=76u\n")
    assert schematic_areas(path)[0][1] > DEVICE_UM2
    assert main([path]) == 1


@pytest.mark.parametrize("line, message", [
    ("xc1 a b cap_cmim w=70u\n", "without both w and l"),
    ("xc1 a b cap_cmim w=70u l=70u m=2\n", "m=2"),
    ("xc1 a b cap_cmim w=7x0u l=70u\n", "w=7x0u"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    with pytest.raises(AreaError, match=message):
        schematic_areas(write(tmp_path, line))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(AreaError, match="no such schematic"):
        schematic_areas(tmp_path / "absent.spice")
