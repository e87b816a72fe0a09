"""Datasheet plots and their captions (doc/plots.md) from the runs of make plots."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ac, common, psrr, raw
from meas.common import MeasError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = (("1m", "1 MHz range"), ("250k", "250 kHz range"))
SOURCES = ("model", "extracted")
THD_COLUMNS = ["range", "amplitude_mv", "source", "thd_db"]

TRANSISTORS = ("every drawn leaf extracted (gm_cell in all four positions, both banks, bias, "
               "ctrl, plate_bias), the top's wires as estimates and the shifter as schematic")
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def run_folder(base, bench, run):
    folder = Path(base) / "spec" / bench / run
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# AC response

def ac_response(folder, name):
    path = str(folder / f"ac_{name}.raw")
    frequency, output, source = ac.differential_response(path)
    return frequency, output / source, ac.cutoff_hz(frequency, output, path)


def plot_ac(base, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    cutoffs = {name: [] for name, _ in RANGES}
    for axis, (name, title) in zip(axes, RANGES):
        for corner in CORNERS:
            frequency, response, fc = ac_response(run_folder(base, "ac", corner), name)
            cutoffs[name].append(fc)
            axis.semilogx(frequency, 20 * np.log10(np.abs(response)), label=corner, linewidth=1)
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e3, 1e8)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].set_ylim(-100, 5)
    axes[1].legend(fontsize=8)
    spans = " and ".join(f"{min(values) / 1e3:.0f} to {max(values) / 1e3:.0f} kHz on the {title}"
                      for (name, title), values in zip(RANGES, cutoffs.values()))
    return save(figure, out / "ac_response.png"), spans


# output noise

def noise_total(folder):
    log = (folder / "run.log").read_text(errors="replace")
    match = re.search(r"^onoise_uvrms = (\S+)", log, re.MULTILINE)
    if not match:
        raise PlotError(f"{folder / 'run.log'}: no onoise_uvrms line")
    return float(match.group(1))


def plot_noise(base, out):
    folder = run_folder(base, "noise_spectrum", "tt")
    path = str(folder / "noise_1m.raw")
    data = raw.read(path)
    frequency = common.frequency(data, path)
    density = np.real(common.vector(data, "onoise_spectrum", path))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9, linewidth=1)
    axis.axvline(2e6, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Differential output noise, 1 MHz range, tt")
    axis.grid(True, which="both", alpha=0.3)
    return save(figure, out / "noise_density.png"), noise_total(folder)


# PSRR under mismatch

def psrr_curve(folder, name):
    supply_path = str(folder / f"psrr_sweep_{name}_vdd.raw")
    input_path = str(folder / f"psrr_sweep_{name}_in.raw")
    curves = []
    for path in (supply_path, input_path):
        data = raw.read(path)
        response = (common.vector(data, "v(outp)", path)
                    - common.vector(data, "v(outn)", path))
        curves.append((common.frequency(data, path), np.abs(response)))
    (frequency, supply), (check, signal) = curves
    if len(frequency) != len(check) or not np.allclose(frequency, check):
        raise PlotError(f"{folder}: the VDD and input sweeps differ")
    return frequency, 20 * np.log10(signal / np.maximum(supply, psrr.FLOOR))


def plot_psrr(base, out):
    samples = sorted(Path(base, "spec", "psrr_sweep").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not samples:
        raise PlotError(f"no sample folders under {Path(base, 'spec', 'psrr_sweep')}")

    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    least = {}
    for axis, (name, title) in zip(axes, RANGES):
        for folder in samples:
            frequency, value = psrr_curve(folder, name)
            at = psrr.magnitude_at(frequency, 10 ** (value / 20), 100e3)
            least[title] = min(least.get(title, np.inf), 20 * np.log10(at))
            axis.semilogx(frequency, value, color="tab:blue", linewidth=0.7, alpha=0.5)
        axis.axhline(40, color="gray", linestyle="--", linewidth=1)
        axis.axvline(100e3, color="gray", linestyle=":", linewidth=1)
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("differential PSRR (dB)")
    return save(figure, out / "psrr_mismatch.png"), len(samples), least


# THD against amplitude

def read_thd(path):
    """{(range, source): (amplitudes, thd)} from the record, sorted by amplitude."""
    if not Path(path).exists():
        raise PlotError(f"{path} does not exist yet (the THD-against-amplitude record)")
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != THD_COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, "
                            f"expected {THD_COLUMNS}")
        groups = {}
        for line, row in enumerate(reader, start=2):
            if row["range"] not in dict(RANGES) or row["source"] not in SOURCES:
                raise PlotError(f"{path}:{line}: unknown range '{row['range']}' "
                                f"or source '{row['source']}'")
            try:
                point = (float(row["amplitude_mv"]), float(row["thd_db"]))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{line}: amplitude or THD is not a number") from None
            if not all(np.isfinite(point)) or point[0] <= 0:
                raise PlotError(f"{path}:{line}: amplitude must be positive and "
                                "both values finite")
            groups.setdefault((row["range"], row["source"]), []).append(point)

    missing = [f"{name} {source}" for name, _ in RANGES for source in SOURCES
               if (name, source) not in groups]
    if missing:
        raise PlotError(f"{path}: no rows for {', '.join(missing)}")
    return {key: tuple(np.array(column) for column in zip(*sorted(points)))
            for key, points in groups.items()}


def plot_thd(path, out):
    groups = read_thd(path)
    figure, axis = plt.subplots(figsize=SIZE)
    for (name, title), color in zip(RANGES, ("tab:blue", "tab:orange")):
        amplitude, thd = groups[(name, "model")]
        axis.plot(amplitude, thd, color=color, linewidth=1, label=f"{title}, model")
        amplitude, thd = groups[(name, "extracted")]
        axis.plot(amplitude, thd, "o", color=color, markersize=4,
                  label=f"{title}, extracted core")
    axis.axhline(-38, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("amplitude (mV peak differential)")
    axis.set_ylabel("THD (dBc)")
    axis.set_title("THD against amplitude at fc/5")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out / "thd_amplitude.png")


# long spectra on the model

SPECTRA = (("one_tone", "one tone"), ("two_tone", "two tones"))


# The model's THD on the 1 MHz range stays 2.6 to 4.2 dB from the transistors
# (design notes, the model's THD on the 1 MHz range), so the datasheet's plot
# shows the 250 kHz range alone; the long-spectra record keeps both ranges.
SPECTRA_RANGE = ("250k", "250 kHz range")


def plot_spectra(base, out):
    name, title = SPECTRA_RANGE
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for column, (kind, label) in enumerate(SPECTRA):
        path = run_folder(base, "spectra", "tt") / f"{kind}_{name}" / "spectrum.npz"
        if not path.exists():
            raise PlotError(f"no spectrum {path}")
        data = np.load(path)
        frequency, magnitude = data["frequency"], data["magnitude"]
        if len(frequency) != len(magnitude) or len(frequency) < 2 ** 14:
            raise PlotError(f"{path}: {len(frequency)} bins, a 2^16-point record expected")
        level = 20 * np.log10(np.maximum(magnitude, 1e-12) / np.sqrt(2))
        axis = axes[column]
        axis.plot(frequency[1:] / 1e3, level[1:], linewidth=0.4)
        axis.set_xlim(0, 5 * 250e3 / 1e3)
        axis.set_title(f"{title}, {label}", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("frequency (kHz)")
    axes[0].set_ylabel("dBV rms a bin")
    axes[0].set_ylim(-160, 0)
    return save(figure, out / "spectra.png")


# captions

def caption(image, title, text):
    return f"## {title}\n\n![{title}]({image.name})\n\n{text}\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ac", required=True, help="out folder of the five-corner ac run")
    parser.add_argument("--noise", required=True, help="out folder of the noise_spectrum run")
    parser.add_argument("--psrr", required=True, help="out folder of the psrr_sweep samples")
    parser.add_argument("--thd", required=True, help="THD-against-amplitude record (CSV)")
    parser.add_argument("--ac-command", required=True)
    parser.add_argument("--noise-command", required=True)
    parser.add_argument("--psrr-command", required=True)
    parser.add_argument("--spectra", required=True, help="out folder of the model's spectra record")
    parser.add_argument("--spectra-command", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        ac_image, spans = plot_ac(args.ac, out)
        noise_image, total = plot_noise(args.noise, out)
        psrr_image, count, least = plot_psrr(args.psrr, out)
        spectra_image = plot_spectra(args.spectra, out)
    except (PlotError, MeasError, raw.RawError, OSError) as error:
        sys.exit(f"doc/plots.py: {error}")

    # The THD record is written by another target, so its plot may fail on
    # its own. The other plots and the captions are still written, with the
    # reason in place of the THD plot, and the script then exits non-zero.
    thd_image = out / "thd_amplitude.png"
    try:
        plot_thd(args.thd, out)
        thd_error = None
    except PlotError as error:
        thd_error = str(error)
        thd_image.unlink(missing_ok=True)

    least_text = " and ".join(f"{value:.1f} dB on the {title}" for title, value in least.items())
    sections = [
        caption(ac_image, "AC response",
                "Differential output over differential source at the five corners "
                f"(tt, ss_cold, ss_hot, ff_cold, ff_hot), {TRANSISTORS}. The cutoff runs "
                f"from {spans}. Data from `{args.ac_command}`."),
        caption(noise_image, "Output noise density",
                f"Differential output noise of the 1 MHz range at tt, {TRANSISTORS}, "
                "from .noise with the 1 kohm source resistors included. The dotted line is "
                f"the 2 MHz edge of the noise row's band, over which it integrates to "
                f"{total:.0f} uVrms. Data from `{args.noise_command}`."),
        caption(psrr_image, "PSRR under mismatch",
                f"Differential PSRR from VDD, one curve for each of {count} fixed-seed "
                f"mismatch samples at tt on each range, {TRANSISTORS}. The dashed line is "
                "the specification's 40 dB, which applies at 100 kHz (dotted). The least "
                f"sample at 100 kHz reads {least_text}. Data from `{args.psrr_command}`."),
        caption(spectra_image, "Long output spectra",
                "Differential output of the Verilog-A model at tt on the 250 kHz range, "
                "2^16 points a record, coherent and without a window, for one tone of "
                "100 mV peak differential at fc/5 and for two such tones 12 bins apart "
                "around it. Devices are silent in a transient, so the noise is a seeded "
                "source in series with INP, shaped to the input-referred density of the "
                "model's own .noise. The model is characterised on the extracted gm_cell. "
                "The 1 MHz range is left out, because the model's THD there stays outside "
                "3 dB of the transistors (THD-against-amplitude record). Data from "
                f"`{args.spectra_command}`; the figures of both ranges are in the "
                "long-spectra record."),
    ]
    if thd_error is None:
        sections.append(caption(
            thd_image, "THD against amplitude",
            "THD of a tone at fc/5 against its peak differential amplitude. The lines "
            "are the Verilog-A model and the points the filter on transistors "
            f"({TRANSISTORS}). The dashed line is the specification's -38 dBc, which "
            f"applies at 100 mV. Data from {args.thd}, whose own record gives the "
            "command that wrote it."))
    else:
        sections.append(f"## THD against amplitude\n\nNot drawn: {thd_error}.\n")

    header = ("# Plots\n\nGenerated by `make plots` (doc/plots.py) from the runs "
              "named under each plot; do not edit.\n")
    (out / "plots.md").write_text(header + "".join("\n" + section for section in sections))
    for image in (ac_image, noise_image, psrr_image, spectra_image, thd_image):
        if image.exists():
            print(f"wrote {image}, {image.stat().st_size // 1024} kB")
    if thd_error is not None:
        sys.exit(f"doc/plots.py: {thd_error}")


if __name__ == "__main__":
    main()
