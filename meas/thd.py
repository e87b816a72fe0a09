"""Harmonic distortion of the differential output by coherent FFT."""

import argparse
import sys

import numpy as np

from meas import common
from meas.common import MeasError

# A harmonic that is exactly zero reads -300 dBc instead of -inf.
FLOOR = 1e-30


def distortion(signal, cycles, harmonics=9):
    """thd_db, hd2_db and hd3_db of a record holding exactly `cycles` periods."""
    if harmonics < 3:
        raise MeasError("at least 3 harmonics are needed for hd3_db")
    count = len(signal)
    top = harmonics * cycles
    if 2 * top >= count:
        raise MeasError(f"harmonic {harmonics} falls at bin {top}, at or above "
                        f"Nyquist (bin {count / 2:g})")

    spectrum = common.tone_spectrum(signal, cycles, "fundamental")

    ratios = [(spectrum[order * cycles] / spectrum[cycles]) ** 2
              for order in range(2, harmonics + 1)]
    return {
        "thd_db": 10 * np.log10(max(sum(ratios), FLOOR)),
        "hd2_db": 10 * np.log10(max(ratios[0], FLOOR)),
        "hd3_db": 10 * np.log10(max(ratios[1], FLOOR)),
    }


def measure(path, f0, harmonics):
    time, signal = common.differential_output(path)
    count, cycles = common.coherent_record(time, f0, path)
    try:
        return distortion(signal[:count], cycles, harmonics)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.thd")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--f0", required=True, help="fundamental in Hz")
    parser.add_argument("--harmonics", type=int, default=9)
    options = parser.parse_args(argv)
    f0 = common.positive_float(options.f0, "--f0")

    figures = []
    for path in options.files:
        result = measure(path, f0, options.harmonics)
        figures += [(name, result[name]) for name in ("thd_db", "hd2_db", "hd3_db")]
    return figures


def main(argv=None):
    return common.run("thd", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
