"""Start-up settling of node 1 and the output to VCM."""

import argparse
import sys

import numpy as np

from meas import common
from meas.common import MeasError

COMMON_MODE_TOLERANCE = 10e-3
DIFFERENCE_TOLERANCE = 5e-3
# the settled stretch must cover at least this share of the record after t0
TAIL = 0.1


def settle_time(time, pairs, t0, vcm):
    """Seconds from t0 until every (p, n) pair stays settled to the end."""
    if not time[0] <= t0 < time[-1]:
        raise MeasError(f"t0 = {t0:g} s is outside the record "
                        f"({time[0]:g} to {time[-1]:g} s)")
    settled = np.ones(len(time), dtype=bool)
    for plus, minus in pairs:
        settled &= np.abs((plus + minus) / 2 - vcm) <= COMMON_MODE_TOLERANCE
        settled &= np.abs(plus - minus) <= DIFFERENCE_TOLERANCE
    return settled_from(time, settled, t0, "off VCM")


def settled_from(time, settled, t0, what):
    """Seconds from t0 until `settled` holds to the end of the record."""
    # a sample a rounding error before t0 counts as at t0
    start = int(np.searchsorted(time, t0 - 1e-9 * (time[-1] - time[0])))
    unsettled = np.nonzero(~settled[start:])[0]
    first = start + unsettled[-1] + 1 if unsettled.size else start
    if first == len(time):
        raise MeasError(f"the nodes are still {what} at the end of the record")
    if time[-1] - time[first] < TAIL * (time[-1] - t0):
        raise MeasError(f"settled only {time[-1] - time[first]:.3g} s before "
                        f"the end, less than {TAIL:.0%} of the record after t0")
    return max(0.0, float(time[first] - t0))


def measure(path, t0, vcm):
    data = common.load(path)
    time = common.vector(data, "time", path)

    # node 1 may be written under its name inside the filter (v(xdut.xcore.n1p))
    pairs = [(common.node_voltage(data, node + "p", path),
              common.node_voltage(data, node + "n", path))
             for node in ("n1", "out")]
    try:
        return settle_time(time, pairs, t0, vcm)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--t0", type=float, required=True,
                        help="start of settling in s (end of the VDD ramp)")
    parser.add_argument("--vcm", type=float, required=True)
    options = parser.parse_args(argv)
    return [("settle_us", measure(path, options.t0, options.vcm) * 1e6)
            for path in options.files]


def main(argv=None):
    return common.run("settle", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
