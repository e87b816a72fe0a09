"""Yield and spread of the PSRR mismatch samples in signoff's values.csv."""

import argparse
import csv
import re
import sys

import numpy as np

from meas.common import MeasError

SAMPLE = re.compile(r"(\S+) sample (\d+)")


def read_samples(path, row, ranges):
    """{corner: {sample: [figure of each range]}} for one row of values.csv.

    The psrr bench prints one figure a range, and signoff keeps that order
    within each run, so the n-th value of a sample belongs to the n-th range.
    """
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise MeasError(f"{path}: not a values.csv with row, where and value columns")

    corners = {}
    for line in lines:
        if line["row"] != row:
            continue
        match = SAMPLE.fullmatch(line["where"])
        if not match:
            raise MeasError(f"{path}: row {row} has '{line['where']}', not a sample")
        try:
            value = float(line["value"])
        except ValueError:
            raise MeasError(f"{path}: '{line['value']}' is not a number") from None
        corner, sample = match.group(1), int(match.group(2))
        corners.setdefault(corner, {}).setdefault(sample, []).append(value)
    if not corners:
        raise MeasError(f"{path}: no values of row {row}")

    for corner, samples in corners.items():
        for sample, values in samples.items():
            if len(values) != len(ranges):
                raise MeasError(f"{path}: {corner} sample {sample} has "
                                f"{len(values)} figures, expected {len(ranges)} "
                                "(one a range)")
    return corners


def summary(samples, limits):
    """Per range: yield at each limit, least with its sample, mean, sigma, greatest."""
    numbers = sorted(samples)
    table = np.array([samples[number] for number in numbers])
    rows = []
    for column in table.T:
        least = int(np.argmin(column))
        rows.append({
            "count": len(column),
            "passed": [int(np.sum(column >= limit)) for limit in limits],
            "least": float(column[least]),
            "least_sample": numbers[least],
            "mean": float(np.mean(column)),
            "sigma": float(np.std(column, ddof=1)) if len(column) > 1 else 0.0,
            "greatest": float(np.max(column)),
        })
    return rows


def worst(corners):
    """(corner, sample, value) of the least value over every corner and range."""
    return min(((corner, sample, min(values))
                for corner, samples in corners.items()
                for sample, values in samples.items()),
               key=lambda entry: entry[2])


def markdown(corners, ranges, limits):
    header = (["Corner", "Range", "Samples"]
              + [f"Yield at {limit:g} dB" for limit in limits]
              + ["Least (dB)", "Its sample", "Mean (dB)", "Sigma (dB)", "Greatest (dB)"])
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    for corner, samples in corners.items():
        for name, entry in zip(ranges, summary(samples, limits)):
            cells = [corner, name, str(entry["count"])]
            cells += [f"{passed}/{entry['count']} ({100 * passed / entry['count']:.1f} %)"
                      for passed in entry["passed"]]
            cells += [f"{entry['least']:.2f}", str(entry["least_sample"]),
                      f"{entry['mean']:.2f}", f"{entry['sigma']:.2f}",
                      f"{entry['greatest']:.2f}"]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_csv(path, corners, ranges):
    columns = [re.sub(r"\W+", "", name.lower()) for name in ranges]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample"] + [f"psrr_{column}_db" for column in columns])
        for corner, samples in corners.items():
            for sample in sorted(samples):
                writer.writerow([corner, sample] + [f"{value:.6g}" for value in samples[sample]])


def parse_limits(text):
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasError(f"--limits '{text}' is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.psrr_yield")
    parser.add_argument("files", nargs="+", metavar="VALUES_CSV")
    parser.add_argument("--row", default="psrr_mismatch")
    parser.add_argument("--ranges", default="1 MHz,250 kHz",
                        help="the bench's ranges in the order it prints them")
    parser.add_argument("--limits", help="dB, comma-separated; needed for the table")
    parser.add_argument("--samples", type=int,
                        help="samples that every corner must hold")
    parser.add_argument("--csv", metavar="FILE", help="write the samples here")
    parser.add_argument("--worst", action="store_true",
                        help="print only the corner, sample and value of the least figure")
    options = parser.parse_args(argv)
    if not options.worst and options.limits is None:
        parser.error("the table needs --limits")

    try:
        ranges = options.ranges.split(",")
        limits = [] if options.worst else parse_limits(options.limits)
        corners = {}
        for path in options.files:
            for corner, samples in read_samples(path, options.row, ranges).items():
                if corner in corners:
                    raise MeasError(f"{path}: corner {corner} is already in an earlier file")
                corners[corner] = samples
        if options.samples is not None:
            for corner, samples in corners.items():
                if sorted(samples) != list(range(1, options.samples + 1)):
                    raise MeasError(f"{corner} holds {len(samples)} samples, "
                                    f"not samples 1 to {options.samples}")
    except MeasError as error:
        print(f"meas.psrr_yield: {error}", file=sys.stderr)
        return 1

    if options.worst:
        corner, sample, value = worst(corners)
        print(f"{corner} {sample} {value:.6g}")
        return 0
    if options.csv:
        write_csv(options.csv, corners, ranges)
    print(markdown(corners, ranges, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
