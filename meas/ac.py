"""Cutoff and Q of the differential response."""

import re
import sys

import numpy as np
from scipy.optimize import least_squares

from meas import common
from meas.common import MeasError

HALF_POWER = 1 / np.sqrt(2)

# The first two points must lie on the flat pass band, below 4 dB/decade.
START_SLOPE = 0.2

# Q is fitted from a decade below the cutoff to twice above it, where the
# biquad dominates. A delay term in the model takes up the phase of poles and
# zeros far above the band, which would otherwise read as extra damping.
FIT_BELOW = 10.0
FIT_ABOVE = 2.0
FIT_POINTS = 10

# rms of the complex log error over the band: 1 % in gain or 0.6 degrees
FIT_RESIDUAL = 0.01


def cutoff_hz(frequency, response, path="response"):
    """Half-power frequency of |response| relative to its lowest-frequency value."""
    magnitude = np.abs(response)
    if len(magnitude) < 3 or magnitude[0] == 0:
        raise MeasError(f"{path}: no response at the lowest frequency")
    normal = magnitude / magnitude[0]

    slope = np.log(normal[1]) / np.log(frequency[1] / frequency[0])
    if abs(slope) > START_SLOPE:
        raise MeasError(f"{path}: the response is not flat at the start "
                        f"({20 * slope:.1f} dB/decade), so not a low-pass "
                        "pass band")

    below = np.nonzero(normal < HALF_POWER)[0]
    if below.size == 0:
        raise MeasError(f"{path}: the response never falls 3 dB below its "
                        f"start up to {frequency[-1]:g} Hz")
    high = below[0]
    low = high - 1
    fraction = (np.log(HALF_POWER / normal[low])
                / np.log(normal[high] / normal[low]))
    return float(np.exp(np.log(frequency[low])
                        + fraction * np.log(frequency[high] / frequency[low])))


def lowpass(omega, gain, omega0, q, delay):
    return (gain * omega0 ** 2 * np.exp(-1j * omega * delay)
            / (omega0 ** 2 - omega ** 2 + 1j * omega * omega0 / q))


def fit_lowpass(frequency, response, fc, path="response"):
    """(f0 in Hz, Q) of gain*w0^2/(s^2 + s*w0/Q + w0^2)*exp(-s*delay) fitted near fc."""
    if frequency[0] > fc / FIT_BELOW or frequency[-1] < fc * FIT_ABOVE:
        raise MeasError(f"{path}: the sweep does not span {fc / FIT_BELOW:g} "
                        f"to {fc * FIT_ABOVE:g} Hz, the band of the Q fit")
    band = (frequency >= fc / FIT_BELOW) & (frequency <= fc * FIT_ABOVE)
    if np.count_nonzero(band) < FIT_POINTS:
        raise MeasError(f"{path}: only {np.count_nonzero(band)} points in the "
                        f"band of the Q fit, at least {FIT_POINTS} needed")
    omega = 2 * np.pi * frequency[band]
    measured = response[band]
    if np.any(measured == 0):
        raise MeasError(f"{path}: the response is zero inside the fit band")
    if abs(np.angle(measured[0])) > np.pi / 4:
        raise MeasError(f"{path}: phase {np.degrees(np.angle(measured[0])):.0f} "
                        f"deg at {omega[0] / (2 * np.pi):g} Hz, so the output "
                        "is inverted or not a low-pass of the input")

    # Start from the linear fit of 1/H = a + j*u*b - u^2*c with u = w/wc,
    # which needs no delay and no first guess.
    scale = 2 * np.pi * fc
    u = omega / scale
    zero = np.zeros_like(u)
    system = np.concatenate([np.column_stack([np.ones_like(u), zero, -u ** 2]),
                             np.column_stack([zero, u, zero])])
    target = 1 / measured
    a, b, c = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]),
                              rcond=None)[0]
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasError(f"{path}: the response near {fc:g} Hz is not a "
                        "damped second-order low-pass")
    start = [np.log(1 / a), np.log(scale * np.sqrt(a / c)),
             np.log(np.sqrt(a * c) / b), 0.0]

    def error(x):
        model = lowpass(omega, np.exp(x[0]), np.exp(x[1]), np.exp(x[2]),
                        x[3] / np.exp(x[1]))
        difference = np.log(model / measured)
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(error, start, x_scale=[1.0, 1.0, 1.0, 0.1])
    residual = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasError(f"{path}: the Q fit did not converge ({result.message})")
    if residual > FIT_RESIDUAL:
        raise MeasError(f"{path}: a second-order low-pass misses the response "
                        f"by {residual:.3g} rms in log over the fit band "
                        f"(at most {FIT_RESIDUAL})")
    return float(np.exp(result.x[1]) / (2 * np.pi)), float(np.exp(result.x[2]))


def _difference(data, plus, minus, path):
    return (common.vector(data, f"v({plus})", path)
            - common.vector(data, f"v({minus})", path))


def differential_response(path):
    """Frequency, v(outp) - v(outn) and v(srcp) - v(srcn) of an ac raw file."""
    data = common.load(path)
    return (common.frequency(data, path), _difference(data, "outp", "outn", path),
            _difference(data, "srcp", "srcn", path))


def measure(path):
    """Cutoff in Hz and Q of (v(outp) - v(outn)) / (v(srcp) - v(srcn))."""
    data = common.load(path)
    frequency = common.frequency(data, path)
    output = _difference(data, "outp", "outn", path)
    fc = cutoff_hz(frequency, output, path)

    source = _difference(data, "srcp", "srcn", path)
    if np.any(source == 0):
        raise MeasError(f"{path}: v(srcp) - v(srcn) is zero at some frequency")
    _, q = fit_lowpass(frequency, output / source, fc, path)
    return fc, q


def compute(argv):
    if not argv:
        raise MeasError("usage: python3 -m meas.ac FILE:RANGE [FILE:RANGE ...]")
    figures = []
    for argument in argv:
        path, name = common.split_pair(argument, "FILE:RANGE")
        if not re.fullmatch(r"\w+", name):
            raise MeasError(f"'{name}' is not a range name")
        fc, q = measure(path)
        figures += [(f"fc_{name}_khz", fc / 1e3), (f"q_{name}", q)]
    return figures


def main(argv=None):
    return common.run("ac", compute, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
