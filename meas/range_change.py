"""Common-mode recovery of node 1 and the output after each RANGE edge."""

import argparse
import sys

import numpy as np

from meas import common, settle
from meas.common import MeasError

TOLERANCE = 10e-3
# a sample whose RANGE is more than this share of the swing off its level
# belongs to an edge
EDGE_BAND = 0.1


def edges(time, control):
    """(index just after, time, rising) of every crossing of the middle of
    the RANGE swing, and the low and high levels."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low <= 0:
        raise MeasError("RANGE never moves")
    middle = (low + high) / 2
    above = control > middle
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (middle - control[index]) / (control[index + 1] - control[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        found.append((index + 1, float(crossing), bool(above[index + 1])))
    return found, low, high


def after_level(control, index, stop, level, swing):
    """One past the last sample before index that sits at `level`, or stop."""
    while index > stop and abs(control[index - 1] - level) > EDGE_BAND * swing:
        index -= 1
    return index


def recoveries(time, control, pairs):
    """(rising, settle s, largest common-mode step V) for each RANGE edge.

    Each edge is judged up to the next one, or to the end of the record,
    against the common mode that each node holds at the end of that window.
    """
    found, low, high = edges(time, control)
    swing = high - low
    modes = [(plus + minus) / 2 for plus, minus in pairs]
    results = []
    for number, (index, crossing, rising) in enumerate(found):
        level, previous = (high, low) if rising else (low, high)
        before = found[number + 1][0] if number + 1 < len(found) else len(time)
        start = after_level(control, index, 0, previous, swing)
        end = after_level(control, before, index, level, swing)
        if end - index < 2:
            raise MeasError(f"the RANGE edge at {crossing * 1e6:.4g} us has "
                            "no quiet stretch after it")

        settled = np.ones(end, dtype=bool)
        step = 0.0
        for mode in modes:
            departure = np.abs(mode[:end] - mode[end - 1])
            settled &= departure <= TOLERANCE
            step = max(step, float(np.max(departure[start:end])))
        try:
            seconds = settle.settled_from(time[:end], settled, crossing,
                                          "off their final common mode")
        except MeasError as error:
            raise MeasError(f"RANGE edge at {crossing * 1e6:.4g} us, window to "
                            f"{time[end - 1] * 1e6:.4g} us: {error}") from None
        results.append((rising, seconds, step))
    return results


def measure(path):
    data = common.load(path)
    time = common.vector(data, "time", path)
    control = common.node_voltage(data, "range", path)
    pairs = [(common.node_voltage(data, node + "p", path),
              common.node_voltage(data, node + "n", path))
             for node in ("n1", "out")]
    try:
        return recoveries(time, control, pairs)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.range_change")
    parser.add_argument("files", nargs="+", metavar="FILE")
    options = parser.parse_args(argv)

    figures = []
    for path in options.files:
        for rising, seconds, step in measure(path):
            # RANGE high selects 250 kHz
            target = "to_250k" if rising else "to_1m"
            figures.append((f"{target}_settle_us", seconds * 1e6))
            figures.append((f"{target}_step_mv", step * 1e3))
    return figures


def main(argv=None):
    return common.run("range_change", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
