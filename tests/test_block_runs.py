"""Tests of the model bench's block runs"""

import numpy as np
import pytest

from potentiostat import block_runs
from potentiostat.block_runs import (MIRROR_POINTS_UA, READOUT_POINTS_UA, TRANSFER_POINTS_UA, copy_ratio_deck,
                                     parse_copy_ratio, parse_readout, parse_transfer, parse_transimpedance,
                                     read_columns, transfer_deck)
from potentiostat.simulate import SimulationError


# decks

@pytest.mark.parametrize("half, sign", [("p", 1), ("n", -1)])
def test_copy_ratio_deck_holds_ce_on_the_dummy_line(half, sign):
    lines = copy_ratio_deck("header.spice", "cells.spice", half, 5, 3.3)
    settings = [float(line.split("=")[1]) for line in lines if line.startswith("alter vce")]
    expected = [1.65 + sign * current * 1e-6 * 1810.0 for current in MIRROR_POINTS_UA]
    print(f"{half}: CE at {settings}")
    assert settings == pytest.approx(expected, abs=1e-6)
    assert sum(line.startswith('echo "copy') for line in lines) == len(MIRROR_POINTS_UA)
    assert [line for line in lines if line.startswith("vtrim")] == [
        "vtrim0 trim0_source 0 3.3", "vtrim1 trim1_source 0 0.0", "vtrim2 trim2_source 0 3.3",
        "vtrim3 trim3_source 0 0.0", "vtrim4 trim4_source 0 0.0",
    ]


def test_copy_ratio_deck_refuses_a_wrong_half_and_code():
    with pytest.raises(ValueError, match="neither p nor n"):
        copy_ratio_deck("header.spice", "cells.spice", "x", 5, 3.3)
    with pytest.raises(ValueError, match="outside 0 to 31"):
        copy_ratio_deck("header.spice", "cells.spice", "p", 32, 3.3)


def test_transfer_deck_sets_each_current_once():
    lines = transfer_deck("header.spice", "cells.spice", 15, 14, 3.3)
    settings = [float(line.split("=")[1]) for line in lines if line.startswith("alter vset")]
    assert settings == pytest.approx([1.65 + current * 1e-6 * 1610.0 for current in TRANSFER_POINTS_UA], abs=1e-6)
    assert "alter vtrim_n1 dc = $level" in lines and "alter vtrim_n0 dc = 0" in lines


# printed records

def copy_log(half, code, ratio, sign):
    return "".join(f"copy {half} {code} {sign * current * 1e-6:.6e} {sign * ratio * current * 1e-6:.6e}\n"
                   for current in MIRROR_POINTS_UA)


@pytest.mark.parametrize("half, sign", [("p", 1), ("n", -1)])
def test_parse_copy_ratio_known_answer(half, sign):
    current, ratio = parse_copy_ratio(copy_log(half, 9, 0.0498, sign), half, 9)
    assert current == pytest.approx(MIRROR_POINTS_UA)
    assert ratio == pytest.approx(np.full(len(MIRROR_POINTS_UA), 0.0498))


@pytest.mark.parametrize("log, message", [
    (copy_log("p", 9, 0.05, 1).replace(" 5.000000e-07", "", 1), "garbled"),
    (copy_log("p", 8, 0.05, 1), "garbled"),
    ("".join(copy_log("p", 9, 0.05, 1).splitlines(True)[1:]), "7 copy lines"),
    (copy_log("p", 9, 0.05, 1).replace("1.000000e-05", "2.000000e-05", 1), "missed its point"),
])
def test_parse_copy_ratio_refuses_garbled_logs(log, message):
    with pytest.raises(SimulationError, match=message):
        parse_copy_ratio(log, "p", 9)


def test_parse_readout_known_answer():
    log = "".join(f"readout {current * 1e-6} {-40000 * current * 1e-6} 1.65\n" for current in READOUT_POINTS_UA)
    copy, output, vref = parse_readout(log)
    assert copy == pytest.approx(READOUT_POINTS_UA)
    assert output == pytest.approx([-0.04 * current for current in READOUT_POINTS_UA])


def test_parse_transfer_refuses_a_short_log():
    log = "".join(f"transfer {current * 1e-6} 0.1 1.65\n" for current in TRANSFER_POINTS_UA[:-1])
    with pytest.raises(SimulationError, match="18 transfer lines"):
        parse_transfer(log)


def test_parse_transimpedance_known_answer():
    log = "slope up 1.24e-05 1.625\nslope down -1.24e-05 1.675\n"
    assert parse_transimpedance(log) == pytest.approx(0.05 / 2.48e-5)
    with pytest.raises(SimulationError, match="missing"):
        parse_transimpedance("slope up 1.24e-05 1.625\n")


def test_read_columns_refuses_other_records(tmp_path):
    path = tmp_path / "supply.txt"
    with pytest.raises(SimulationError, match="not written"):
        read_columns(path, 5)
    path.write_text("frequency a b\n" + "".join(f"{10 ** (k / 10)} 1 2\n" for k in range(20)))
    assert read_columns(path, 3).shape == (20, 3)
    with pytest.raises(SimulationError, match="20 rows of 3 columns"):
        read_columns(path, 5)
    assert block_runs.CE_OHM == 1810.0


def test_parse_readout_refuses_a_garbled_line():
    log = "".join(f"readout {current * 1e-6} 0.1 1.65\n" for current in READOUT_POINTS_UA)
    with pytest.raises(SimulationError, match="garbled readout line"):
        parse_readout(log.replace(" 0.1 1.65\n", " 0.1\n", 1))


def test_supply_runs_are_named_by_direction():
    names = [block_runs.supply_record(current) for current in block_runs.SUPPLY_POINTS_UA]
    print(f"supply records: {names}")
    assert names == ["supply_sink500.txt", "supply_sink250.txt", "supply_zero.txt", "supply_source250.txt",
                     "supply_source500.txt"]


@pytest.mark.parametrize("current", [-500.0, 500.0])
def test_supply_run_works_at_its_cell_current(current):
    lines = block_runs.supply_deck("header.lib", "netlist.spice", 12, 12, 3.3, current)
    settings = [float(line.split("=")[1]) for line in lines if line.startswith("alter vset dc")]
    working = 1.65 + current * 1e-6 * block_runs.DUMMY_OHM
    print(f"set voltages at {current} uA: {settings}")
    assert working == pytest.approx(1.65 + 0.805 * current / 500.0)
    assert settings[-3:] == pytest.approx([working + 0.02, working - 0.02, working])
