"""Noise densities of the blocks, referred to the input: white part and flicker coefficient."""
import math

import numpy as np
from scipy.optimize import least_squares, nnls

from .amplifier import ModelError

BAND = (0.1, 10e3)


def density(frequency, white, flicker, exponent=1.0):
    """en(f) = sqrt(white^2 + K / f^exponent)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(white ** 2 + flicker / frequency ** exponent)


def corner_frequency(white, flicker, exponent=1.0):
    """Frequency at which the flicker part equals the white part."""
    if white <= 0:
        raise ModelError("white density must be positive")
    return (flicker / white ** 2) ** (1.0 / exponent)


def fit_white_flicker(frequency, values):
    """White density, flicker coefficient K and exponent of a sampled density.

    The fit minimises the error of log(en^2), so the flat part and the flicker
    part count alike at every frequency. The kit's PMOS flicker noise falls
    faster than 1/f, so the exponent is fitted too (0.5 to 2). A block whose
    flicker part stays under a thousandth of its white power even at the
    lowest frequency is taken as white (K = 0, exponent 1). Returns (white, K,
    exponent, worst relative error of the fitted density in %).
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 4:
        raise ModelError("a fit needs matching frequency and density vectors of 4 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError("density or frequency is not finite")
    if np.any(frequency <= 0) or np.any(values <= 0):
        raise ModelError("frequency and density must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency is not increasing")

    # 1/f start, then the exponent let free
    power = values ** 2
    matrix = np.column_stack((np.ones_like(frequency), 1.0 / frequency)) / power[:, None]
    (white_power, flicker), _ = nnls(matrix, np.ones_like(frequency))
    if white_power <= 0:
        raise ModelError("the fit found no white part")
    exponent = 1.0
    if flicker > 0:
        def error(x):
            return np.log(np.exp(x[0]) + np.exp(x[1]) * frequency ** -x[2]) - np.log(power)
        fit = least_squares(error, [math.log(white_power), math.log(flicker), 1.0],
                            bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]))
        if not fit.success:
            raise ModelError(f"the flicker fit did not converge ({fit.message})")
        white_power, flicker, exponent = math.exp(fit.x[0]), math.exp(fit.x[1]), fit.x[2]
    if flicker * frequency[0] ** -exponent < 1e-3 * white_power:
        white_power, flicker, exponent = float(np.exp(np.mean(np.log(power)))), 0.0, 1.0

    white = math.sqrt(white_power)
    worst = 100.0 * float(np.max(np.abs(density(frequency, white, flicker, exponent) / values - 1.0)))
    return white, flicker, exponent, worst


def integrated(white, flicker, exponent=1.0, low=BAND[0], high=BAND[1]):
    """RMS of sqrt(white^2 + K / f^exponent) from low to high."""
    if not 0 < low < high:
        raise ModelError(f"band {low} to {high} Hz is not ordered")
    if abs(exponent - 1.0) < 1e-9:
        flicker_power = flicker * math.log(high / low)
    else:
        flicker_power = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(white ** 2 * (high - low) + flicker_power)


def integrated_table(frequency, values, low=BAND[0], high=BAND[1]):
    """RMS of a sampled density from low to high, a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(values, dtype=float) ** 2
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency is not increasing")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"band {low} to {high} Hz lies outside the table")
    if np.any(power <= 0):
        raise ModelError("density must be positive")

    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        scale = p1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(b / a)
        else:
            total += scale * (b ** (exponent + 1) - a ** (exponent + 1)) / (exponent + 1)
    return math.sqrt(total)


def combined(parts):
    """Root sum of squares of the parts' densities at each frequency."""
    return np.sqrt(sum(np.asarray(values, dtype=float) ** 2 for values in parts))


def shares_pct(parts):
    """Each part's share of the total power, in %."""
    powers = {name: float(value) ** 2 for name, value in parts.items()}
    total = sum(powers.values())
    if total <= 0:
        raise ModelError("total noise power is zero")
    return {name: 100.0 * power / total for name, power in powers.items()}
