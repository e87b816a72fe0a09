"""Cutoff against trim code at the five corners (doc/trim_fc_code.png) and its record, from make trim-sweep."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = (("1m", "1 MHz range", 1000.0), ("250k", "250 kHz range", 250.0))
CODES = 32
SIZE = (7.2, 3.4)
DPI = 100


class PlotError(Exception):
    pass


def read_sweep(path):
    """{range: [fc_khz of code 0 .. 31]} from one corner's sweep.csv."""
    if not path.is_file():
        raise PlotError(f"no sweep file {path}")
    cutoffs = {name: [None] * CODES for name, _, _ in RANGES}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                band, code, fc = row["range"], int(row["code"]), float(row["fc_khz"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable row {row}") from None
            if band not in cutoffs or not 0 <= code < CODES:
                raise PlotError(f"{path}: range {band} or code {code} is unknown")
            cutoffs[band][code] = fc
    for band, values in cutoffs.items():
        missing = [code for code, value in enumerate(values) if value is None]
        if missing:
            raise PlotError(f"{path}: the {band} range lacks codes {missing}")
    return cutoffs


def steps_pct(values):
    return [(upper / lower - 1) * 100 for lower, upper in zip(values, values[1:])]


def plot(sweeps, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (band, title, nominal) in zip(axes, RANGES):
        for corner in CORNERS:
            axis.plot(range(CODES), sweeps[corner][band], marker=".", markersize=3,
                      linewidth=1, label=corner)
        axis.axhline(nominal, color="black", linewidth=0.8, linestyle="--")
        axis.axhspan(nominal * 0.97, nominal * 1.03, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(title)
        axis.set_xlabel("trim code")
        axis.set_xticks(range(0, CODES, 4))
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("cutoff (kHz)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def record(sweeps, command, picture):
    lines = ["# Cutoff against trim code", "",
             "Written by `make trim-sweep` (doc/trim_plot.py) from the run below; do not edit.", "",
             f"Command: `{command}`", "",
             "Every code of both ranges is simulated at each corner's own process, "
             "capacitor corner, temperature and supply, with every drawn leaf extracted "
             "and the top's wires as estimates. The cutoff "
             "is the -3 dB point of the ac bench's response. A step is the change from one "
             "code to the next, as a percent of the lower code's cutoff.", "",
             f"![cutoff against trim code]({picture})", "",
             "| Corner | Range | Code 0 | Code 16 | Code 31 | Largest step | Least step |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for band, title, _ in RANGES:
            values = sweeps[corner][band]
            steps = steps_pct(values)
            lines.append(f"| {corner} | {title} | {values[0]:.1f} kHz | {values[16]:.1f} kHz | "
                         f"{values[31]:.1f} kHz | {max(steps):.2f} % | {min(steps):.2f} % |")
    falling = [f"{corner} ({title})" for corner in CORNERS for band, title, _ in RANGES
               if min(steps_pct(sweeps[corner][band])) <= 0]
    lines.append("")
    if falling:
        lines.append("The cutoff does not rise with every code at " + ", ".join(falling) + ".")
    else:
        lines.append("The cutoff rises with every code at every corner on both ranges.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", required=True, help="the --out folder of the sweep run")
    parser.add_argument("--command", required=True, help="the command that made the sweep")
    parser.add_argument("--png", default="doc/trim_fc_code.png")
    args = parser.parse_args(argv)
    try:
        sweeps = {corner: read_sweep(Path(args.sweep) / "spec" / "trim_sweep" / corner / "sweep.csv")
                  for corner in CORNERS}
    except PlotError as error:
        print(f"trim_plot: {error}", file=sys.stderr)
        return 1
    plot(sweeps, args.png)
    sys.stdout.write(record(sweeps, args.command, "../" + Path(args.png).name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
