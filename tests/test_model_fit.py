"""Known answers of the model's fits"""

import math

import numpy as np
import pytest

from potentiostat import model
from potentiostat.model import ModelError
from potentiostat.model_fit import (agreement, band_rms_na, fit_copy_ratio, fit_noise, fit_readout,
                                    input_referred_supply, integrated_na, largest_in_band)

CURRENTS = np.array([10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 400.0, 500.0])


@pytest.mark.parametrize("order", [1, -1])
def test_copy_ratio_fit_known_answer(order):
    ratio = 0.0498 * (1.0 + 0.0009 * (CURRENTS / 500.0) ** 3.5)
    fitted = fit_copy_ratio(CURRENTS[::order], ratio[::order])
    print(f"fitted {fitted}")
    assert fitted.at_zero == pytest.approx(0.0498, rel=1e-6)
    assert fitted.change == pytest.approx(0.0009, rel=1e-3)
    assert fitted.order == pytest.approx(3.5, abs=0.02)


def test_copy_ratio_fit_of_a_flat_mirror():
    fitted = fit_copy_ratio(CURRENTS, np.full(CURRENTS.size, 0.05))
    assert fitted.at_zero == pytest.approx(0.05)
    assert fitted.change == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("current, ratio, message", [
    (CURRENTS[:3], np.full(3, 0.05), "at least 4"),
    (CURRENTS, np.full(7, 0.05), "against"),
    (CURRENTS, np.r_[np.full(7, 0.05), np.nan], "not finite"),
    (-CURRENTS, np.full(8, 0.05), "positive"),
    (CURRENTS, np.full(8, -0.05), "positive"),
])
def test_copy_ratio_fit_refuses_garbled_runs(current, ratio, message):
    with pytest.raises(ModelError, match=message):
        fit_copy_ratio(current, ratio)


COPIES = np.array([-25.0, -12.5, 0.0, 12.5, 25.0])


@pytest.mark.parametrize("order", [1, -1])
def test_readout_fit_known_answer(order):
    output = 1e-4 - 40000.0 * COPIES * 1e-6
    feedback, offset, residual = fit_readout(COPIES[::order], output[::order])
    print(f"Rf {feedback:.3f} ohm, offset {offset * 1e6:.3f} uV")
    assert feedback == pytest.approx(40000.0, rel=1e-9)
    assert offset == pytest.approx(1e-4, abs=1e-12)
    assert residual < 1e-12


def test_readout_fit_refuses_a_swapped_sign():
    with pytest.raises(ModelError, match="wrong sign"):
        fit_readout(COPIES, 40000.0 * COPIES * 1e-6)


def test_readout_fit_refuses_one_current():
    with pytest.raises(ModelError, match="one current"):
        fit_readout(np.zeros(4), np.zeros(4))


def test_supply_is_referred_through_the_transimpedance():
    frequency, real, imag = input_referred_supply([1e3, 1e4], [0.02, 0.0], [0.0, -0.04], 2000.0)
    print(f"referred: {real} {imag}")
    assert real == pytest.approx([-10.0, 0.0])
    assert imag == pytest.approx([0.0, 20.0])


def test_supply_refuses_unordered_frequencies():
    with pytest.raises(ModelError, match="ascending"):
        input_referred_supply([1e4, 1e3], [0.0, 0.0], [0.0, 0.0], 2000.0)


def test_noise_fit_known_answer():
    frequency = np.logspace(-1, 5, 61)
    density = 2000.0 * 80e-12 * np.sqrt(1.0 + 120.0 / frequency)
    floor, corner = fit_noise(frequency[::-1], density[::-1], 2000.0)
    print(f"floor {floor:.3f} pA/rtHz, corner {corner:.2f} Hz")
    assert floor == pytest.approx(80.0, rel=1e-6)
    assert corner == pytest.approx(120.0, rel=1e-6)


def test_noise_fit_refuses_a_missing_band():
    with pytest.raises(ModelError, match="fewer than 3"):
        fit_noise([1e4, 2e4, 5e4], [1e-7, 1e-7, 1e-7], 2000.0)


def test_band_rms_known_answer(parameters):
    white = parameters(noise_floor_pa=100.0, flicker_corner_hz=0.0)
    assert band_rms_na(white) == pytest.approx(100e-12 * math.sqrt(999.0) * 1e9)
    flicker = parameters(noise_floor_pa=100.0, flicker_corner_hz=50.0)
    assert band_rms_na(flicker) == pytest.approx(100e-3 * math.sqrt(999.0 + 50.0 * math.log(1000.0)))


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_finds_the_largest_difference(order, parameters):
    ideal = parameters()
    current = np.array([-500.0, -10.0, 0.0, 10.0, 500.0])
    output = model.readout(ideal, current)
    output[1] -= 2e-3
    output[4] += 4e-4
    error, at = agreement(ideal, current[::order], output[::order])
    print(f"largest difference {error:.3f} uA at {at:+.0f} uA")
    assert error == pytest.approx(1.0)
    assert at == -10.0


@pytest.mark.parametrize("order", [1, -1])
def test_integrated_noise_known_answer(order):
    frequency = np.logspace(-1, 5, 61)
    density = np.where(frequency < 10.0, 300e-12, 100e-12)
    result = integrated_na(frequency[::order], density[::order])
    expected = math.sqrt((300e-12) ** 2 * 9.0 + (100e-12) ** 2 * 990.0) * 1e9
    print(f"integrated {result:.4f} nA against {expected:.4f} nA")
    assert result == pytest.approx(expected, rel=0.05)
    assert integrated_na(frequency, np.full(61, 100e-12)) == pytest.approx(100e-3 * math.sqrt(999.0))


def test_integrated_noise_refuses_a_missing_band():
    with pytest.raises(ModelError, match="fewer than 2"):
        integrated_na([1e4, 2e4], [1e-10, 1e-10])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_band_ignores_points_outside(order):
    frequency = np.array([100.0, 1e3, 1e5, 1e6, 3e6])
    magnitude = np.array([50.0, 3.0, 12.0, 7.0, 90.0])
    assert largest_in_band(frequency[::order], magnitude[::order]) == 12.0


def test_largest_in_band_refuses_an_empty_band():
    with pytest.raises(ModelError, match="no point"):
        largest_in_band([10.0, 100.0], [1.0, 2.0])
