"""Pieces shared by the measurement command lines."""

import math
import os
import re
import sys

import numpy as np

from meas import raw


class MeasError(Exception):
    pass


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def load(path):
    return raw.read(resolve(path))


def split_pair(text, what):
    head, colon, tail = text.rpartition(":")
    if not colon or not head or not tail:
        raise MeasError(f"'{text}' is not of the form {what}")
    return head, tail


def positive_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasError(f"{what} must be positive, got {text}")
    return value


def vector(data, name, path):
    if name not in data:
        raise MeasError(f"{path}: no vector {name} (the file holds "
                        f"{', '.join(data)})")
    values = data[name]
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path}: {name} holds NaN or infinite values")
    return values


def node_voltage(data, node, path):
    """v(node), or the one hierarchical v(x...node) when the top name is absent."""
    if f"v({node})" in data:
        return vector(data, f"v({node})", path)
    pattern = re.compile(rf"v\((?:.+\.)?{re.escape(node)}\)")
    matches = [name for name in data if pattern.fullmatch(name)]
    if len(matches) > 1:
        raise MeasError(f"{path}: {node} is ambiguous ({', '.join(matches)})")
    if not matches:
        raise MeasError(f"{path}: no vector v({node}) (the file holds "
                        f"{', '.join(data)})")
    return vector(data, matches[0], path)


def frequency(data, path):
    values = np.real(vector(data, "frequency", path))
    if len(values) < 2 or values[0] <= 0 or np.any(np.diff(values) <= 0):
        raise MeasError(f"{path}: frequency is not a rising sweep above 0 Hz")
    return values


def coherent_record(time, f0, path):
    """Samples to keep and whole cycles of f0 for a uniformly sampled record.

    A linearized record holds both end points, so its last sample repeats the
    phase of the first and is dropped.
    """
    if len(time) < 4:
        raise MeasError(f"{path}: only {len(time)} time points")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasError(f"{path}: time is not uniformly sampled "
                        "(linearize before write)")
    closed = (time[-1] - time[0]) * f0
    for count, cycles in ((len(time) - 1, closed),
                          (len(time), closed + step * f0)):
        whole = round(cycles)
        if whole >= 1 and abs(cycles - whole) <= 1e-6 * whole:
            return count, whole
    raise MeasError(f"{path}: the record holds {closed:.6f} cycles of "
                    f"{f0:g} Hz, not a whole number")


def run(name, compute, argv):
    """Print compute's figures, or only an error and return 1."""
    try:
        figures = compute(argv)
        for figure, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"{figure} came out as {value}")
    except (MeasError, raw.RawError) as error:
        print(f"meas.{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


def differential_output(path):
    """Time and v(outp) - v(outn) of a transient raw file."""
    data = load(path)
    time = vector(data, "time", path)
    return time, vector(data, "v(outp)", path) - vector(data, "v(outn)", path)


def tone_spectrum(signal, cycles, what="tone"):
    """|rfft| of a coherent record whose largest non-DC bin must be `cycles`."""
    spectrum = np.abs(np.fft.rfft(signal))
    peak = 1 + int(np.argmax(spectrum[1:]))
    if peak != cycles or spectrum[cycles] == 0:
        raise MeasError(f"the largest non-DC bin is {peak}, not the {what} "
                        f"at bin {cycles}")
    return spectrum
