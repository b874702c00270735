"""Tests of the command benches' ngspice runner"""

import numpy as np
import pytest

from potentiostat.measure import Reading
from potentiostat.simulate import (
    SimulationError, code_lines, figures, parse_readings, read_triangle, readings_deck, run,
)


# trim pin settings

def test_code_lines_set_each_bit():
    lines = code_lines(5, 18)
    assert lines[:5] == [
        "alter vtrim_p0 dc = $level", "alter vtrim_p1 dc = 0", "alter vtrim_p2 dc = $level",
        "alter vtrim_p3 dc = 0", "alter vtrim_p4 dc = 0",
    ]
    assert lines[5:] == [
        "alter vtrim_n0 dc = 0", "alter vtrim_n1 dc = $level", "alter vtrim_n2 dc = 0",
        "alter vtrim_n3 dc = 0", "alter vtrim_n4 dc = $level",
    ]


@pytest.mark.parametrize("codes", [(32, 16), (16, -1)])
def test_code_lines_reject_codes_out_of_range(codes):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        code_lines(*codes)


def test_readings_deck_sets_each_point_once():
    lines = readings_deck("header.spice", "cells.spice", [(12, 12), (3, 30)], 3.3, vdd=3.3, temp=27)
    settings = [line for line in lines if line.startswith("alter vset")]
    assert settings == [
        "alter vset dc = 1.666100", "alter vset dc = 2.455000", "alter vset dc = 1.633900", "alter vset dc = 0.845000",
    ] * 2
    assert ".temp 27" in lines and ".param vdd=3.3" in lines
    assert sum(line.startswith('echo "reading') for line in lines) == 8


# printed records

def test_parse_readings_known_answer():
    log = "noise\nreading 12 13 1.0E-05 1.62 1.65 3.3 1.6501\nreading 12 13 -0.0005 2.65 1.65 3.3 1.6499\n"
    readings, sums = parse_readings(log)
    assert readings == [
        Reading(12, 13, pytest.approx(10.0), 1.62, 1.65, 3.3),
        Reading(12, 13, pytest.approx(-500.0), 2.65, 1.65, 3.3),
    ]
    assert sums == [1.6501, 1.6499]


def test_parse_readings_rejects_a_short_line():
    with pytest.raises(SimulationError, match="garbled reading line"):
        parse_readings("reading 12 13 1.0E-05 1.62 1.65 3.3\n")


def test_parse_readings_rejects_a_log_without_readings():
    with pytest.raises(SimulationError, match="no readings"):
        parse_readings("Error: no such vector\n")


def test_figures_take_numbers_only():
    assert figures("error_ua = 2.5\nname = text\n  offset_mv = -0.25  \n") == {"error_ua": 2.5, "offset_mv": -0.25}


# triangle records

def test_read_triangle_scales_the_current(tmp_path):
    path = tmp_path / "triangle.txt"
    rows = ["time v(out) v(vref) vtrue#branch"]
    rows += [f"{index * 1e-3} {1.65 - index * 1e-3} 1.65 {index * 5e-7}" for index in range(200)]
    path.write_text("\n".join(rows) + "\n")
    time, out, vref, true_ua = read_triangle(path)
    assert time[10] == pytest.approx(0.01)
    assert out[10] == pytest.approx(1.64)
    assert np.all(vref == 1.65)
    assert true_ua[10] == pytest.approx(5.0)


def test_read_triangle_rejects_other_records(tmp_path):
    path = tmp_path / "triangle.txt"
    path.write_text("v(out) time\n1 2\n")
    with pytest.raises(SimulationError, match="no triangle record"):
        read_triangle(path)
    path.write_text("time v(out) v(vref) vtrue#branch\n0 1.65 1.65 0\n")
    with pytest.raises(SimulationError, match="rows"):
        read_triangle(path)


# ngspice runs

def test_run_returns_the_figures(tmp_path):
    lines = ["v1 a 0 2", "r1 a b 1k", "r2 b 0 3k", ".control", "op", 'echo "middle = $&v(b)"', ".endc"]
    assert figures(run(tmp_path, "divider", lines))["middle"] == pytest.approx(1.5)


def test_run_fails_on_an_ngspice_error(tmp_path):
    lines = ["v1 a 0 2", "r1 a 0 1k", ".control", "op", "let x = v(missing)", ".endc"]
    with pytest.raises(SimulationError, match="broken"):
        run(tmp_path, "broken", lines)
