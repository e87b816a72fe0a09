"""Supply sidebands of a tone on the differential output, by coherent FFT."""

import argparse
import sys

import numpy as np

from meas import common
from meas.common import MeasError

# A sideband that is exactly zero reads -300 dBc instead of -inf.
FLOOR = 1e-30


def sidebands(signal, tone_cycles, ripple_cycles):
    """sideband_dbc, lower_dbc and upper_dbc of a record holding exactly
    `tone_cycles` periods of the tone and `ripple_cycles` of the ripple."""
    if not 0 < ripple_cycles < tone_cycles:
        raise MeasError(f"the ripple ({ripple_cycles} cycles) must lie between "
                        f"DC and the tone ({tone_cycles} cycles)")
    count = len(signal)
    upper_bin = tone_cycles + ripple_cycles
    if 2 * upper_bin >= count:
        raise MeasError(f"the upper sideband falls at bin {upper_bin}, at or "
                        f"above Nyquist (bin {count / 2:g})")

    spectrum = common.tone_spectrum(signal, tone_cycles)

    tone = spectrum[tone_cycles]
    lower = (spectrum[tone_cycles - ripple_cycles] / tone) ** 2
    upper = (spectrum[upper_bin] / tone) ** 2
    return {
        "sideband_dbc": 10 * np.log10(max(lower, upper, FLOOR)),
        "lower_dbc": 10 * np.log10(max(lower, FLOOR)),
        "upper_dbc": 10 * np.log10(max(upper, FLOOR)),
    }


def measure(path, tone, ripple):
    time, signal = common.differential_output(path)
    count, tone_cycles = common.coherent_record(time, tone, path)
    _, ripple_cycles = common.coherent_record(time, ripple, path)
    try:
        return sidebands(signal[:count], tone_cycles, ripple_cycles)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None


def compute(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sideband")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--f0", required=True, help="tone in Hz")
    parser.add_argument("--fm", required=True, help="supply ripple in Hz")
    options = parser.parse_args(argv)
    tone = common.positive_float(options.f0, "--f0")
    ripple = common.positive_float(options.fm, "--fm")

    figures = []
    for path in options.files:
        result = measure(path, tone, ripple)
        figures += [(name, result[name])
                    for name in ("sideband_dbc", "lower_dbc", "upper_dbc")]
    return figures


def main(argv=None):
    return common.run("sideband", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
