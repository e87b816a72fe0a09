"""Wake-up time after PD falls: in-band tone and common mode of both integrator nodes."""

import argparse
import sys

import numpy as np

from meas import common, settle
from meas.common import MeasError

# 0.1 dB of the final amplitude
GAIN_TOLERANCE = 10 ** (0.1 / 20) - 1
COMMON_MODE_TOLERANCE = 10e-3
# the final tone is fitted over this many periods at the end of the record
FIT_PERIODS = 4


def falling_edge(time, control):
    """Time at which `control` last falls through the middle of its swing."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low <= 0:
        raise MeasError("PD never moves")
    middle = (low + high) / 2
    above = control > middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasError("PD never falls")
    index = falls[-1]
    if np.any(~above[:index + 1]):
        raise MeasError("PD is not high from the start of the record")
    if np.any(above[index + 1:]):
        raise MeasError("PD rises again after it falls")
    fraction = (middle - control[index]) / (control[index + 1] - control[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def final_tone(time, signal, f0):
    """Offset, sine and cosine of f0 fitted over the last FIT_PERIODS periods."""
    start = time[-1] - FIT_PERIODS / f0
    if start < time[0]:
        raise MeasError(f"the record is shorter than {FIT_PERIODS} periods of {f0:g} Hz")
    keep = time >= start - 1e-9 / f0
    phase = 2 * np.pi * f0 * time[keep]
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return coefficients


def wake_time(time, control, difference, modes, f0, vcm):
    """Seconds from the PD edge until the tone sits within 0.1 dB of its
    final amplitude at every sample and every common mode within 10 mV of VCM.

    The tone counts as settled when the output differs from the final fitted
    sinusoid by no more than 0.1 dB of its amplitude, so a gain, a phase or an
    offset that is still moving all count.
    """
    edge = falling_edge(time, control)
    offset, sine, cosine = final_tone(time, difference, f0)
    amplitude = float(np.hypot(sine, cosine))
    if amplitude == 0:
        raise MeasError(f"no {f0:g} Hz tone at the output")
    phase = 2 * np.pi * f0 * time
    final = offset + sine * np.sin(phase) + cosine * np.cos(phase)
    settled = np.abs(difference - final) <= GAIN_TOLERANCE * amplitude
    for mode in modes:
        settled &= np.abs(mode - vcm) <= COMMON_MODE_TOLERANCE
    return settle.settled_from(time, settled, edge, "off their final state"), edge


def held_state(time, pairs, edge, vcm):
    """Largest move of any node, and largest distance of any node from VCM,
    before the PD edge, in V."""
    before = time < edge
    if np.count_nonzero(before) < 2:
        raise MeasError("no samples before the PD edge")
    nodes = [node[before] for pair in pairs for node in pair]
    drift = max(float(np.ptp(node)) for node in nodes)
    offset = max(float(np.max(np.abs(node - vcm))) for node in nodes)
    return drift, offset


def measure(path, f0, vcm):
    data = common.load(path)
    time = common.vector(data, "time", path)
    control = common.node_voltage(data, "pd", path)
    pairs = [(common.node_voltage(data, node + "p", path),
              common.node_voltage(data, node + "n", path))
             for node in ("n1", "out")]
    difference = pairs[1][0] - pairs[1][1]
    modes = [(plus + minus) / 2 for plus, minus in pairs]
    try:
        seconds, edge = wake_time(time, control, difference, modes, f0, vcm)
        drift, offset = held_state(time, pairs, edge, vcm)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    return seconds, drift, offset


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.wakeup")
    parser.add_argument("files", nargs="+", metavar="FILE:F0")
    parser.add_argument("--vcm", type=float, required=True)
    options = parser.parse_args(argv)

    figures = []
    for argument in options.files:
        path, text = common.split_pair(argument, "FILE:F0")
        f0 = common.positive_float(text, "F0")
        seconds, drift, offset = measure(path, f0, options.vcm)
        figures.append(("wake_us", seconds * 1e6))
        figures.append(("held_drift_mv", drift * 1e3))
        figures.append(("held_offset_mv", offset * 1e3))
    return figures


def main(argv=None):
    return common.run("wakeup", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
