"""Fits of the model's parameters to block simulations."""

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    pass


# rms misfit of current/v, as a share of Gm
TRANSFER_RESIDUAL = 2e-3

# points this close to zero, as a share of the span, carry no weight
NEAR_ZERO = 0.02

# rms misfit in log of the noise density
NOISE_RESIDUAL = 0.05

# rms misfit of C(v)/C(0): the input capacitance, and the transcapacitance,
# whose rise towards the ends of the sweep a quartic follows less closely
CAPACITANCE_RESIDUAL = 2e-3
TRANSCAPACITANCE_RESIDUAL = 0.05

# the least number of offsets for a capacitance
CAPACITANCE_POINTS = 7

TRANSFER_POINTS = 21
NOISE_POINTS = 10


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0:
            raise FitError(f"{name}: no points")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: NaN or infinite values")


def odd_transfer(voltage, current, span):
    """(Gm, a3, a5, a7) of current = Gm*(v - a3*v^3 - a5*v^5 - a7*v^7) over
    |v| <= span.

    The misfit is weighted by 1/|v|, so that the fit follows the large-signal
    transconductance current/v, which sets the distortion of a tone, at small
    amplitudes as well as near the span. Even terms are fitted beside the odd
    ones so that an offset or a square term does not leak into them. The sweep
    must reach span on both sides.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("transfer", voltage, current)
    if voltage.shape != current.shape:
        raise FitError("transfer: voltage and current differ in length")
    if voltage.min() > -span * 0.999 or voltage.max() < span * 0.999:
        raise FitError(f"transfer: the sweep covers {voltage.min():.3g} to "
                       f"{voltage.max():.3g} V, not +-{span:g} V")
    inside = (np.abs(voltage) <= span * 1.001) & (np.abs(voltage) >= span * NEAR_ZERO)
    if np.count_nonzero(inside) < TRANSFER_POINTS:
        raise FitError(f"transfer: {np.count_nonzero(inside)} points inside "
                       f"+-{span:g} V, at least {TRANSFER_POINTS} needed")
    v = voltage[inside] / span
    i = current[inside]
    weight = 1 / np.abs(v)

    basis = np.column_stack([v ** power for power in range(8)])
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], i * weight, rcond=None)
    gm = coefficients[1] / span
    if gm <= 0:
        raise FitError(f"transfer: Gm came out as {gm:.3g} S")

    # misfit of current/v, as a share of Gm
    residual = np.sqrt(np.mean(((basis @ coefficients - i) * weight / span / gm) ** 2))
    if residual > TRANSFER_RESIDUAL:
        raise FitError(f"transfer: a seventh-order polynomial misses current/v "
                       f"by {residual:.2%} of Gm rms")

    a3, a5, a7 = (-coefficients[power] / span ** power / gm for power in (3, 5, 7))
    return float(gm), float(a3), float(a5), float(a7)


def admittance(frequency, current, voltage, at):
    """(G, C) of the admittance current/voltage at the point nearest at Hz."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    voltage = np.asarray(voltage, dtype=complex)
    _finite("admittance", frequency, current, voltage)
    if len(frequency) != len(current) or len(frequency) != len(voltage):
        raise FitError("admittance: vectors differ in length")
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(np.log(frequency[index] / at)) > 0.1:
        raise FitError(f"admittance: no point near {at:g} Hz")
    if voltage[index] == 0:
        raise FitError(f"admittance: no drive at {frequency[index]:g} Hz")
    value = current[index] / voltage[index]
    return float(value.real), float(value.imag / (2 * np.pi * frequency[index]))


def even_capacitance(voltage, capacitance, span, tolerance=CAPACITANCE_RESIDUAL):
    """(C(0), b2, b4) of C(v) = C(0)*(1 + b2*v^2 + b4*v^4) over |v| <= span.

    The capacitance is a differential-mode one of a symmetric cell, so it is
    even in v. It may be negative (a transcapacitance that delays the output),
    but must keep one sign. The misfit is taken relative to C(v), and the
    offsets must reach span on both sides.
    """
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    _finite("capacitance", voltage, capacitance)
    if voltage.shape != capacitance.shape:
        raise FitError("capacitance: offsets and capacitances differ in length")
    if voltage.min() > -span * 0.999 or voltage.max() < span * 0.999:
        raise FitError(f"capacitance: the offsets cover {voltage.min():.3g} to "
                       f"{voltage.max():.3g} V, not +-{span:g} V")
    inside = np.abs(voltage) <= span * 1.001
    if np.count_nonzero(inside) < CAPACITANCE_POINTS:
        raise FitError(f"capacitance: {np.count_nonzero(inside)} offsets inside "
                       f"+-{span:g} V, at least {CAPACITANCE_POINTS} needed")
    v = voltage[inside] / span
    c = capacitance[inside]
    if not (np.all(c > 0) or np.all(c < 0)):
        raise FitError("capacitance: reaches zero or changes sign")

    basis = np.column_stack([v ** power for power in (0, 2, 4)])
    coefficients, *_ = np.linalg.lstsq(basis / c[:, None], np.ones_like(c), rcond=None)
    residual = np.sqrt(np.mean((basis @ coefficients / c - 1) ** 2))
    if residual > tolerance:
        raise FitError(f"capacitance: an even quartic misses C(v) by "
                       f"{residual:.2%} rms")
    return (float(coefficients[0]), float(coefficients[1] / coefficients[0] / span ** 2),
            float(coefficients[2] / coefficients[0] / span ** 4))


def white_and_flicker(frequency, density):
    """(white, flicker, exponent) of a current density white + flicker/f^exponent, in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite("noise", frequency, density)
    if len(frequency) != len(density):
        raise FitError("noise: vectors differ in length")
    if len(frequency) < NOISE_POINTS:
        raise FitError(f"noise: {len(frequency)} points, at least "
                       f"{NOISE_POINTS} needed")
    if np.any(density <= 0):
        raise FitError("noise: the density is not positive everywhere")

    # in log, so the white floor counts as much as the 1/f slope
    def error(x):
        white, flicker, exponent = np.exp(x[0]), np.exp(x[1]), x[2]
        return np.log((white + flicker / frequency ** exponent) / density)

    start = [np.log(density.min()), np.log(density[0] * frequency[0]), 1.0]
    result = least_squares(error, start, bounds=([-np.inf, -np.inf, 0.5],
                                                 [np.inf, np.inf, 1.5]))
    residual = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or residual > NOISE_RESIDUAL:
        raise FitError(f"noise: white plus 1/f^n misses the density by "
                       f"{residual:.3g} rms in log")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def rms(values):
    values = np.asarray(values, dtype=float)
    _finite("samples", values)
    return float(np.sqrt(np.mean(values ** 2)))
