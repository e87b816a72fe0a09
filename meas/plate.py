"""Least voltage of the switched bottom plates, early and late in a record."""

import argparse
import re
import sys

import numpy as np

from meas import common
from meas.common import MeasError

PLATE = re.compile(r"v\((?:.+\.)?bot[pn]\)")


def plates(data, path):
    """{name: voltage} of every switched bottom plate in the file."""
    names = [name for name in data if PLATE.fullmatch(name)]
    if not names:
        raise MeasError(f"{path}: no bottom-plate vector v(...botp) or "
                        f"v(...botn) (the file holds {', '.join(data)})")
    return {name: common.vector(data, name, path) for name in names}


def least(time, voltages, first, steady):
    """(least over the first `first` s, least over the last `steady` s,
    time of the last sample below 0 V or 0) over all plates."""
    if time[-1] - time[0] < first + steady:
        raise MeasError(f"the record lasts {(time[-1] - time[0]) * 1e6:.4g} us, "
                        f"less than the two windows ({first * 1e6:.4g} and "
                        f"{steady * 1e6:.4g} us)")
    early = time <= time[0] + first
    late = time >= time[-1] - steady
    lowest = np.min(np.vstack(list(voltages.values())), axis=0)
    below = np.nonzero(lowest < 0)[0]
    forward = float(time[below[-1]] - time[0]) if below.size else 0.0
    return float(np.min(lowest[early])), float(np.min(lowest[late])), forward


def measure(path, first, steady):
    data = common.load(path)
    time = common.vector(data, "time", path)
    try:
        return least(time, plates(data, path), first, steady)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.plate")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--first", default="25e-6", help="early window in s")
    parser.add_argument("--steady", default="20e-6", help="late window in s")
    options = parser.parse_args(argv)
    first = common.positive_float(options.first, "--first")
    steady = common.positive_float(options.steady, "--steady")

    figures = []
    for path in options.files:
        early, late, forward = measure(path, first, steady)
        figures += [("plate_first_mv", early * 1e3), ("plate_steady_mv", late * 1e3),
                    ("plate_forward_us", forward * 1e6)]
    return figures


def main(argv=None):
    return common.run("plate", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
