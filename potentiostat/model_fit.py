"""Model parameters from block runs"""

import numpy as np

from potentiostat.model import FULL_SCALE_UA, CopyRatio, ModelError, readout, reading

ORDERS = np.arange(0.5, 12.0001, 0.01)
NOISE_BAND_HZ = (1.0, 1000.0)
SUPPLY_BAND_HZ = (1e3, 1e6)


def checked(name, values, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{name}: {array.size} points, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: a point is not finite")
    return array


def paired(names, first, second, least):
    one = checked(names[0], first, least)
    two = checked(names[1], second, least)
    if one.shape != two.shape:
        raise ModelError(f"{names[0]} holds {one.size} points against {two.size} of {names[1]}")
    return one, two


def fit_copy_ratio(current_ua, ratio):
    """Copy ratio against mirror current, fitted as k0 * (1 + change * (I / 500 uA)^order).

    For each order on a grid, k0 and k0 * change follow by linear least squares;
    the order with the smallest residual is kept.
    """
    current, ratio = paired(("current_ua", "ratio"), current_ua, ratio, 4)
    if np.any(current <= 0.0):
        raise ModelError("current_ua: mirror currents must be positive")
    if np.any(ratio <= 0.0):
        raise ModelError("ratio: copy ratios must be positive")
    share = current / FULL_SCALE_UA

    best = None
    for order in ORDERS:
        basis = np.column_stack([np.ones_like(share), share**order])
        coefficients, *_ = np.linalg.lstsq(basis, ratio, rcond=None)
        residual = float(np.sum((basis @ coefficients - ratio) ** 2))
        if best is None or residual < best[0]:
            best = (residual, order, coefficients)
    _, order, (at_zero, slope) = best
    return CopyRatio(float(at_zero), float(slope / at_zero), float(order))


def fit_readout(copy_ua, out_minus_vref_v):
    """Feedback resistance and offset from OUT - VREF = offset - Rf * I_copy.

    Returns Rf in ohm, the offset in V and the largest residual in V.
    """
    copy, output = paired(("copy_ua", "out_minus_vref_v"), copy_ua, out_minus_vref_v, 3)
    if np.ptp(copy) == 0.0:
        raise ModelError("copy_ua: every point is at one current")
    basis = np.column_stack([np.ones_like(copy), -copy * 1e-6])
    (offset, feedback), *_ = np.linalg.lstsq(basis, output, rcond=None)
    if feedback <= 0.0:
        raise ModelError(f"readout slope has the wrong sign: OUT rises with the copy current ({-feedback:.1f} ohm)")
    residual = float(np.max(np.abs(basis @ np.array([offset, feedback]) - output)))
    return float(feedback), float(offset), residual


def input_referred_supply(frequency_hz, real_v_per_v, imag_v_per_v, transimpedance_ohm):
    """H(f) in uA/V: the reading's error per volt on VDD, from OUT - VREF per volt."""
    frequency, real = paired(("frequency_hz", "real_v_per_v"), frequency_hz, real_v_per_v, 2)
    _, imag = paired(("frequency_hz", "imag_v_per_v"), frequency_hz, imag_v_per_v, 2)
    if not transimpedance_ohm > 0.0:
        raise ModelError(f"transimpedance of {transimpedance_ohm} ohm is not positive")
    if np.any(np.diff(frequency) <= 0.0) or frequency[0] <= 0.0:
        raise ModelError("frequency_hz: frequencies must be positive and ascending")
    scale = -1e6 / transimpedance_ohm
    return frequency, real * scale, imag * scale


def fit_noise(frequency_hz, output_density, transimpedance_ohm, band_hz=NOISE_BAND_HZ):
    """White floor in pA/rtHz and flicker corner in Hz of the input-referred density.

    S(f)^2 = floor^2 * (1 + fc / f) is linear in floor^2 and floor^2 * fc, and is
    fitted in the band with each point weighted by its own size.
    """
    frequency, density = paired(("frequency_hz", "output_density"), frequency_hz, output_density, 3)
    if not transimpedance_ohm > 0.0:
        raise ModelError(f"transimpedance of {transimpedance_ohm} ohm is not positive")
    if np.any(density <= 0.0):
        raise ModelError("output_density: a density is not positive")
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than 3 noise points from {band_hz[0]:g} Hz to {band_hz[1]:g} Hz")
    power = (density[inside] / transimpedance_ohm) ** 2
    basis = np.column_stack([np.ones(power.size), 1.0 / frequency[inside]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    if white <= 0.0:
        raise ModelError("noise fit gives no white floor")
    return float(np.sqrt(white) * 1e12), float(max(flicker, 0.0) / white)


def band_rms_na(parameters, band_hz=NOISE_BAND_HZ):
    """Input-referred rms over the band from the density, in nA."""
    low, high = band_hz
    power = (parameters.noise_floor_pa * 1e-12) ** 2 * ((high - low) + parameters.flicker_corner_hz * np.log(high / low))
    return float(np.sqrt(power) * 1e9)


def integrated_na(frequency_hz, density, band_hz=NOISE_BAND_HZ):
    """Rms in nA over the band of a density in A/rtHz, by the trapezoid rule on its points."""
    frequency, density = paired(("frequency_hz", "density"), frequency_hz, density, 2)
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than 2 noise points from {band_hz[0]:g} Hz to {band_hz[1]:g} Hz")
    order = np.argsort(frequency[inside])
    power = np.trapezoid(density[inside][order] ** 2, frequency[inside][order])
    return float(np.sqrt(power) * 1e9)


def largest_in_band(frequency_hz, magnitude, band_hz=SUPPLY_BAND_HZ):
    """Largest magnitude at the points inside the band."""
    frequency, magnitude = paired(("frequency_hz", "magnitude"), frequency_hz, magnitude, 1)
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if not np.any(inside):
        raise ModelError(f"no point from {band_hz[0]:g} Hz to {band_hz[1]:g} Hz")
    return float(np.max(magnitude[inside]))


def agreement(parameters, current_ua, out_minus_vref_v):
    """Largest difference between model and transistor readings in uA, and the current where it lies."""
    current, output = paired(("current_ua", "out_minus_vref_v"), current_ua, out_minus_vref_v, 2)
    difference = np.abs(reading(readout(parameters, current)) - reading(output))
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(current[worst])
