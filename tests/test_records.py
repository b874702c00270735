"""Tests of the model records"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from records import CORNERS, replay_table, triangle_against_model  # noqa: E402

from potentiostat import model  # noqa: E402
from potentiostat.model import Cell, ModelError  # noqa: E402


def write_triangle(folder, parameters, slip_v=0.0):
    """A 250 mV/s triangle on the ideal loop, with OUT moved by slip_v at one point."""
    folder.mkdir(parents=True)
    time = np.linspace(0.0, 12.8, 2001)
    cell_v = np.interp(time, [0.0, 3.2, 9.6, 12.8], [0.0, 0.8, -0.8, 0.0])
    true_ua = Cell(cdl_f=1e-6).current(time, cell_v)
    out = 1.65 + model.readout(parameters, true_ua)
    out[700] += slip_v
    rows = np.column_stack([time, out, np.full(time.size, 1.65), true_ua * 1e-6])
    text = "time v(out) v(vref) vtrue#branch\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows)
    (folder / "triangle.txt").write_text(text + "\n")


@pytest.mark.parametrize("slipped", ["tt", "fast_hot"])
def test_triangle_against_model_known_answer(tmp_path, slipped, parameters):
    parameters = {corner: parameters(corner=corner) for corner in CORNERS}
    for corner in CORNERS:
        write_triangle(tmp_path / "spec/cv" / corner, parameters[corner], 3e-4 if corner == slipped else 0.0)
    rows = {corner: (readout, cell) for corner, readout, cell in triangle_against_model(tmp_path, parameters)}
    for corner in CORNERS:
        assert rows[corner][0] == pytest.approx(0.15 if corner == slipped else 0.0, abs=1e-6)
        assert rows[corner][1] == pytest.approx(0.0, abs=1e-6)


def test_triangle_against_model_needs_every_corner(tmp_path, parameters):
    parameters = {corner: parameters(corner=corner) for corner in CORNERS}
    write_triangle(tmp_path / "spec/cv/tt", parameters["tt"])
    with pytest.raises(ModelError, match="no cv run at slow_cold"):
        triangle_against_model(tmp_path, parameters)


def test_replay_table_reads_a_gain_error(parameters):
    gained = parameters(feedback_ohm=40400.0)
    rows = replay_table({corner: gained for corner in CORNERS}, rates_mv_s=(100, 250))
    assert len(rows) == 3 * 2 * 2
    for corner, cdl, rate, high, low, error, noise in rows:
        assert high == pytest.approx(-low, rel=0.01)
        assert error == pytest.approx(0.01 * high, rel=0.01)
        assert noise == pytest.approx(1.01 * 1e-12 * 1000.0**0.5 * 1e6, rel=0.05)
