"""Known answers of the deck benches' arithmetic"""

import math
import subprocess
from pathlib import Path

import pytest

from potentiostat.simulate import figures

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/linear_potentiostat.spice"
BOLTZMANN = 1.380649e-23


def run_deck(tmp_path, bench, parameters=""):
    """Run a bench deck on the linear stand-in at 3.3 V and 27 C, and return its figures."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include spice/potentiostat.spice", f".include {STAND_IN}")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    text = text.replace("\n.end\n", f"\n.param vdd=3.3 {parameters}\n.temp 27\n.end\n")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(f"{bench}: ngspice exited with {result.returncode}")
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_offset_divides_by_the_measured_transimpedance(tmp_path):
    values = run_deck(tmp_path, "offset")
    assert values["transimpedance_kohm"] == pytest.approx(1.83, rel=1e-3)
    assert values["offset_ua"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("vcell", ["-0.8", "0.0", "0.8"])
def test_supply_transfer_known_answer(tmp_path, vcell):
    values = run_deck(tmp_path, "psr", f"vcell={vcell}")
    assert values["transimpedance_kohm"] == pytest.approx(1.83, rel=1e-3)
    assert values["vdd_ua_per_v"] == pytest.approx(0.02 / 1830 * 1e6, rel=1e-2)
    assert values["vss_ua_per_v"] == pytest.approx(0.05 / 1830 * 1e6, rel=1e-2)
    assert values["transfer_ua_per_v"] == pytest.approx(0.05 / 1830 * 1e6, rel=1e-2)


# The row takes the worse rail, whichever it is
@pytest.mark.parametrize("vdd_coupling, vss_coupling, worse", [
    ("0.05", "0.02", 0.05), ("0.02", "0.05", 0.05), ("0.03", "-0.01", 0.03), ("0.0", "0.0", 0.0)])
def test_supply_transfer_takes_the_worse_rail(tmp_path, vdd_coupling, vss_coupling, worse):
    values = run_deck(tmp_path, "psr", f"vcell=0.0 vdd_coupling={vdd_coupling} vss_coupling={vss_coupling}")
    assert values["vdd_ua_per_v"] == pytest.approx(abs(float(vdd_coupling)) / 1830 * 1e6, rel=1e-2, abs=1e-3)
    assert values["vss_ua_per_v"] == pytest.approx(abs(float(vss_coupling)) / 1830 * 1e6, rel=1e-2, abs=1e-3)
    assert values["transfer_ua_per_v"] == pytest.approx(worse / 1830 * 1e6, rel=1e-2, abs=1e-3)


# With RE moved by 0.161 V/V of ripple on one rail, the cell current follows
# through the 300 ohm and the 10 ohm return once Cdl shorts Rct, up to 1 MHz.
@pytest.mark.parametrize("parameters, vdd_cell, vss_cell", [
    ("cell_coupling=0", 0.0, 0.0),
    ("cell_coupling=0.161", 0.161 / 310 * 1e6, 0.0),
    ("cell_vss_coupling=0.161", 0.0, 0.161 / 310 * 1e6)])
def test_cell_ripple_known_answer(tmp_path, parameters, vdd_cell, vss_cell):
    values = run_deck(tmp_path, "psr", f"vcell=0.0 {parameters}")
    assert values["cell_vdd_ua_per_v"] == pytest.approx(vdd_cell, rel=1e-2, abs=1e-3)
    assert values["cell_vss_ua_per_v"] == pytest.approx(vss_cell, rel=1e-2, abs=1e-3)


def test_supply_transfer_fails_without_the_macro_ground(tmp_path):
    text = (ROOT / "benches/psr.sp").read_text().replace("vground vss 0 dc 0\n", "")
    text = text.replace(".include spice/potentiostat.spice", f".include {STAND_IN}")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    text = text.replace("\n.end\n", "\n.param vdd=3.3\n.temp 27\n.end\n")
    (tmp_path / "psr.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "psr.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(f"psr without vground: ngspice exited with {result.returncode}")
    assert "transfer_ua_per_v" not in figures(result.stdout)


def test_noise_divides_by_the_measured_transimpedance(tmp_path):
    values = run_deck(tmp_path, "noise", "vcell=0.0")
    output = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * 999)
    assert values["output_uv_rms"] == pytest.approx(output * 1e6, rel=0.03)
    assert values["input_na_rms"] == pytest.approx(output / 1830 * 1e9, rel=0.03)
