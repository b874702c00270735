"""Supply-to-readout record tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from plot_supply_rails import band_table, main, rail_curve  # noqa: E402

from potentiostat.simulate import SimulationError  # noqa: E402


def write_record(runs, corner, rail, frequency, transfer):
    folder = Path(runs, "spec", "psr", f"{corner}_vcell_0.0_sample_1")
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" frequency transfer cell"] + [f" {f:.10e} {t:.10e} 0.0" for f, t in zip(frequency, transfer)]
    folder.joinpath(f"psr_{rail}.txt").write_text("\n".join(rows) + "\n")


FREQUENCY = np.logspace(3, 6, 61)


# known answers

def test_rising_transfer_read_at_each_decade(tmp_path):
    # 10 uA/V at 1 kHz, rising tenfold a decade
    write_record(tmp_path, "tt", "vss", FREQUENCY, 1e-5 * FREQUENCY / 1e3)
    frequency, transfer = rail_curve(tmp_path, "tt", "vss")
    values, largest = band_table(frequency, transfer)
    assert values == pytest.approx([10.0, 100.0, 1000.0, 10000.0], rel=1e-6)
    assert largest == pytest.approx(10000.0, rel=1e-6)


def test_largest_found_at_either_end(tmp_path):
    falling = 20e-6 * 1e3 / FREQUENCY
    values, largest = band_table(FREQUENCY, falling * 1e6)
    assert values[0] == pytest.approx(20.0) and values[-1] == pytest.approx(0.02)
    assert largest == pytest.approx(20.0)
    peaked = 1e6 * 30e-6 / (1 + np.log10(FREQUENCY / 3e4) ** 2)
    assert band_table(FREQUENCY, peaked)[1] == pytest.approx(30.0, rel=1e-3)


def test_plot_prints_each_rail(tmp_path, capsys):
    for rail, scale in (("vdd", 1e-6), ("vss", 3e-5)):
        write_record(tmp_path, "tt", rail, FREQUENCY, np.full_like(FREQUENCY, scale))
    assert main([str(tmp_path), str(tmp_path / "rails.png"), "tt"]) == 0
    printed = capsys.readouterr().out
    assert "tt         VDD:    1.00" in printed and "largest 30.00 uA/V" in printed
    assert (tmp_path / "rails.png").exists()


# refusals

def test_missing_record_fails(tmp_path):
    write_record(tmp_path, "tt", "vdd", FREQUENCY, np.full_like(FREQUENCY, 1e-6))
    with pytest.raises(SimulationError):
        rail_curve(tmp_path, "tt", "vss")
    assert main([str(tmp_path), str(tmp_path / "rails.png"), "tt"]) == 1


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "spec/psr/tt_vcell_0.0_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("psr_vdd.txt").write_text(" frequency transfer cell\n 1e3 2e-6\n 2e3 nan x\n")
    with pytest.raises((SimulationError, ValueError)):
        rail_curve(tmp_path, "tt", "vdd")


def test_record_short_of_the_band_fails(tmp_path):
    write_record(tmp_path, "tt", "vdd", np.logspace(3, 5, 41), np.full(41, 1e-6))
    with pytest.raises(SimulationError, match="spans"):
        rail_curve(tmp_path, "tt", "vdd")
