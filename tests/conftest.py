"""Shared test parameters"""

import pytest

from potentiostat import model


def ideal_table(**changes):
    """Parameters of an ideal 2 kohm readout with a flat 1 pA/rtHz floor, changed as given."""
    data = {
        "corner": "tt",
        "feedback_ohm": 40000.0,
        "offset_v": 0.0,
        "source": {"at_zero": 0.05, "change": 0.0, "order": 2.0},
        "sink": {"at_zero": 0.05, "change": 0.0, "order": 2.0},
        "supply_current_ua": [0.0],
        "supply_hz": [1e3, 1e6],
        "supply_real_ua_per_v": [[0.0, 0.0]],
        "supply_imag_ua_per_v": [[0.0, 0.0]],
        "noise_floor_pa": 1.0,
        "flicker_corner_hz": 0.0,
    }
    data.update(changes)
    return data


@pytest.fixture
def table():
    return ideal_table


@pytest.fixture
def parameters():
    return lambda **changes: model.Parameters.from_dict(ideal_table(**changes))
