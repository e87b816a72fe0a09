"""Records that run on the model: THD against amplitude and long output spectra."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import common, raw, thd
from meas.common import MeasError
from model import characterise
from model.characterise import SimulationError, simulate, read
from model.fit import FitError

ROOT = characterise.ROOT

TONES = {"1m": 200e3, "250k": 50e3}

MODEL_AMPLITUDES_MV = (10, 20, 50, 100, 150, 200, 250, 300, 350, 400)
TRANSISTOR_AMPLITUDES_MV = (100, 200, 300)

# long spectra: 2^16 points, 256 a period of fc/5
POINTS = 2 ** 16
STEP = {"1m": 19.53125e-9, "250k": 78.125e-9}
SETTLE_PERIODS = 4

# odd bin counts keep the tones and their products off each other's bins
ONE_TONE_BINS = (257,)
TWO_TONE_BINS = (251, 263)
TONE_MV = 100
NOMINAL_HZ = {"1m": 1e6, "250k": 250e3}
NOISE_SEED = 20261

WORKERS = 2


def tone_deck(band, per_side_mv):
    """The thd bench of a range with its tone amplitude changed."""
    body = characterise.bench_body(f"thd_{band}.sp")
    body, count = re.subn(r"sin\(1\.25 (-?)50m ",
                          lambda match: f"sin(1.25 {match[1]}{per_side_mv:g}m ", body)
    if count != 2:
        raise SimulationError(f"thd_{band}.sp: the two tone sources are not found")
    return body


def model_includes(folder, parameters):
    card = folder / "model_card.spice"
    card.write_text(characterise.model_card(parameters))
    return [card]


def transistor_includes(netlist):
    return [netlist, ROOT / "cells" / "biquad.spice", ROOT / "cells" / "biquad_core.spice"]


def run_thd(folder, band, amplitude_mv, header, includes):
    simulate(folder, "thd", tone_deck(band, amplitude_mv / 2), header, includes)
    path, _ = read(folder, "thd.raw")
    return thd.measure(path, TONES[band], 9)["thd_db"]


def thd_amplitude(folder, header, netlist, parameters):
    """Rows of (range, amplitude_mv, source, thd_db)."""
    includes = model_includes(folder, parameters)
    jobs = []
    for band in TONES:
        for amplitude in MODEL_AMPLITUDES_MV:
            jobs.append((band, amplitude, "model", includes))
        for amplitude in TRANSISTOR_AMPLITUDES_MV:
            jobs.append((band, amplitude, "extracted", transistor_includes(netlist)))

    def run(job):
        band, amplitude, source, files = job
        where = folder / f"thd_{band}_{source}_{amplitude}mv"
        return band, amplitude, source, run_thd(where, band, amplitude, header, files)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(run, jobs))


def write_thd(folder, rows):
    with open(folder / "thd_amplitude.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "amplitude_mv", "source", "thd_db"])
        for band, amplitude, source, value in rows:
            writer.writerow([band, amplitude, source, f"{value:.3f}"])
    found = {(band, amplitude, source): value for band, amplitude, source, value in rows}
    for band, amplitude, source, value in rows:
        print(f"thd_{band}_{source}_{amplitude}mv_db = {value:.4g}")
    for band in TONES:
        for amplitude in TRANSISTOR_AMPLITUDES_MV:
            difference = found[(band, amplitude, "model")] - found[(band, amplitude, "extracted")]
            print(f"thd_{band}_model_minus_extracted_{amplitude}mv_db = {difference:.4g}")


# ---- long spectra ----------------------------------------------------------

def input_noise(folder, header, includes, band):
    """(frequency, input-referred density in V^2/Hz) of the model filter on one range."""
    body = characterise.bench_body("noise.sp")
    body = re.sub(r"(?s)\.control.*?\.endc", "\n".join([
        ".control",
        "noise v(outp,outn) vid dec 20 10 30Meg",
        "setplot noise1",
        "write noise.raw inoise_spectrum onoise_spectrum",
        ".endc"]), body)
    if band == "250k":
        body, count = re.subn(r"(?m)^vrange range 0 0$", "vrange range 0 {vdd}", body)
        if count != 1:
            raise SimulationError("noise.sp: the RANGE source is not found")
    simulate(folder, "noise", body, header, includes)
    path, data = read(folder, "noise.raw")
    frequency = common.frequency(data, path)
    density = np.real(common.vector(data, "inoise_spectrum", path)) ** 2
    output = np.real(common.vector(data, "onoise_spectrum", path)) ** 2
    within = frequency <= 2e6
    total = np.trapezoid(output[within], frequency[within])
    print(f"onoise_model_{band}_uvrms = {np.sqrt(total) * 1e6:.4g}")
    return frequency, density


def noise_waveform(frequency, density, step, count, seed):
    """Seeded Gaussian samples whose one-sided density follows density(frequency)."""
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
    spectrum = np.fft.rfft(white) * np.sqrt(shape / (2 * step))
    spectrum[0] = 0
    return np.fft.irfft(spectrum, count)


def pwl_source(name, plus, minus, step, samples, start):
    lines = [f"{name} {plus} {minus} pwl("]
    times = start + step * np.arange(len(samples))
    for index in range(0, len(samples), 8):
        pairs = " ".join(f"{time:.9e} {value:.6e}" for time, value
                         in zip(times[index:index + 8], samples[index:index + 8]))
        lines.append(f"+ {pairs}")
    lines.append("+ )")
    return "\n".join(lines)


def spectrum_deck(band, tones_hz, noise_samples, settle):
    """The thd bench of a range with one or two tones of TONE_MV peak differential
    each and the seeded noise in series with the positive input."""
    body = characterise.bench_body(f"thd_{band}.sp")
    body, count = re.subn(r"(?m)^(vsrcp|vsrcn|rinp|rinn) .*\n", "", body)
    if count != 4:
        raise SimulationError(f"thd_{band}.sp: the tone sources and source resistors are not found")
    half = TONE_MV / 2
    lines = [f"vsrcp srcp 0 dc 1.25 sin(1.25 {half:g}m {tones_hz[0]:.12g})",
             f"vsrcn srcn 0 dc 1.25 sin(1.25 -{half:g}m {tones_hz[0]:.12g})"]
    plus, minus = "srcp", "srcn"
    if len(tones_hz) == 2:
        lines += [f"vsecondp secondp srcp sin(0 {half:g}m {tones_hz[1]:.12g})",
                  f"vsecondn secondn srcn sin(0 -{half:g}m {tones_hz[1]:.12g})"]
        plus, minus = "secondp", "secondn"
    lines += [pwl_source("vnoise", "noisyp", plus, STEP[band], noise_samples, 0.0),
              "rinp noisyp inp 1k",
              f"rinn {minus} inn 1k"]
    stop = settle + POINTS * STEP[band]
    body, count = re.subn(r"tran \S+ \S+ \S+ \S+",
                          f"tran {STEP[band]:.12g} {stop:.12g} {settle:.12g} {STEP[band]:.12g}", body)
    if count != 1:
        raise SimulationError(f"thd_{band}.sp: the tran line is not found")
    return body + "\n" + "\n".join(lines) + "\n"


def long_spectrum(folder, band, tones_bins, header, includes, noise):
    step = STEP[band]
    length = POINTS * step
    tones_hz = [bins / length for bins in tones_bins]
    settle = SETTLE_PERIODS / tones_hz[0]
    settle = np.ceil(settle / step) * step
    frequency, density = noise
    samples = noise_waveform(frequency, density, step, POINTS + int(round(settle / step)) + 2,
                             NOISE_SEED + len(tones_bins))
    simulate(folder, "spectrum", spectrum_deck(band, tones_hz, samples, settle), header, includes)
    path = str(folder / "thd.raw")
    time, signal = common.differential_output(path)
    count, cycles = common.coherent_record(time, tones_hz[0], path)
    if count != POINTS or cycles != tones_bins[0]:
        raise MeasError(f"{path}: {count} points and {cycles} cycles of the first tone, "
                        f"not {POINTS} and {tones_bins[0]}")
    spectrum = np.abs(np.fft.rfft(signal[:count])) / (count / 2)
    np.savez_compressed(folder / "spectrum.npz", frequency=np.fft.rfftfreq(count, step),
                        magnitude=spectrum, tones=np.array(tones_hz))
    return spectrum


def spectrum_figures(spectrum, tones_bins, step, band_hz):
    """SNDR over the whole record, THD (one tone) or IM3 (two tones), and the
    mean noise density from 10 kHz to band_hz."""
    power = spectrum ** 2 / 2
    signal = sum(power[bins] for bins in tones_bins)
    tone = signal / len(tones_bins)
    if len(tones_bins) == 1:
        fundamental = tones_bins[0]
        products = [order * fundamental for order in range(2, 10) if order * fundamental < len(power)]
        distortion = ("thd_dbc", sum(power[bins] for bins in products))
    else:
        low, high = tones_bins
        third = [2 * low - high, 2 * high - low]
        distortion = ("im3_dbc", max(power[bins] for bins in third))
        products = sorted({abs(m * low + n * high) for m in range(-9, 10) for n in range(-9, 10)
                           if 2 <= abs(m) + abs(n) <= 9} - {0})
        products = [bins for bins in products if bins < len(power)]
    resolution = 1 / (step * 2 * (len(power) - 1))
    skipped = set(products) | set(tones_bins)
    band = [bins for bins in range(int(np.ceil(10e3 / resolution)), int(band_hz / resolution))
            if bins not in skipped]
    density = np.mean(power[band]) / resolution
    return {
        "sndr_db": 10 * np.log10(signal / (power[1:].sum() - signal)),
        distortion[0]: 10 * np.log10(distortion[1] / tone),
        "noise_nv_rthz": np.sqrt(density) * 1e9,
    }


def spectra(folder, header, netlist, parameters):
    includes = model_includes(folder, parameters)
    noise = {band: input_noise(folder / f"noise_{band}", header, includes, band) for band in TONES}
    jobs = []
    for band in TONES:
        jobs.append((band, "one_tone", ONE_TONE_BINS))
        jobs.append((band, "two_tone", TWO_TONE_BINS))

    def run(job):
        band, kind, bins = job
        spectrum = long_spectrum(folder / f"{kind}_{band}", band, bins, header, includes, noise[band])
        return band, kind, spectrum_figures(spectrum, bins, STEP[band], NOMINAL_HZ[band])

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))
    for band, kind, figures in results:
        for name, value in figures.items():
            print(f"{kind}_{band}_{name} = {value:.4g}")


# ---- record tables -----------------------------------------------------------

def figure_lines(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


PARAMETER_TABLE = (("gm", "Gm", 1e6, "uS"), ("a3", "a3", 1, "1/V^2"), ("a5", "a5", 1, "1/V^4"),
                   ("a7", "a7", 1, "1/V^6"), ("ctrans", "transcapacitance", 1e15, "fF"),
                   ("ctrans_b2", "its b2", 1, "1/V^2"), ("ctrans_b4", "its b4", 1, "1/V^4"),
                   ("go", "output conductance", 1e9, "nS"), ("cin", "input capacitance", 1e15, "fF"),
                   ("cin_b2", "its b2", 1, "1/V^2"), ("cin_b4", "its b4", 1, "1/V^4"),
                   ("cout", "output capacitance", 1e15, "fF"))


def parameter_lines(folder):
    figures = figure_lines(Path(folder) / "command.log")
    missing = [name for name, *_ in PARAMETER_TABLE if name not in figures]
    if missing:
        raise MeasError(f"{folder}: no parameter {missing[0]} in command.log")
    cells = [f"{label} {figures[name] * scale:.4g} {unit}" for name, label, scale, unit in PARAMETER_TABLE]
    return ["", "Model parameters of one gm_cell at this corner: " + ", ".join(cells) + ". "
            "The model takes the transcapacitance's rise with the input (b2 and b4) "
            "but leaves out its value at 0 V, a delay that the cutoff comparison "
            "was set without."]


def report_thd(folder):
    rows = list(csv.DictReader(open(Path(folder) / "thd_amplitude.csv")))
    if not rows:
        raise MeasError(f"{folder}: thd_amplitude.csv holds no rows")
    found = {(row["range"], int(row["amplitude_mv"]), row["source"]): float(row["thd_db"])
             for row in rows}
    lines = ["", "THD of the differential output at fc/5 (200 kHz and 50 kHz), in dBc. "
             "The model is characterised on the extracted gm_cell at the same corner. "
             "The transistor points run the filter with the extracted gm_cell and every "
             "other block as a schematic.", "",
             "| Amplitude (mV peak, differential) | 1 MHz model | 1 MHz extracted | difference "
             "| 250 kHz model | 250 kHz extracted | difference |",
             "|---|---|---|---|---|---|---|"]
    for amplitude in MODEL_AMPLITUDES_MV:
        cells = [str(amplitude)]
        for band in TONES:
            model = found.get((band, amplitude, "model"))
            extracted = found.get((band, amplitude, "extracted"))
            cells.append(f"{model:.1f}" if model is not None else "not run")
            cells.append(f"{extracted:.1f}" if extracted is not None else "")
            cells.append(f"{model - extracted:+.1f}" if model is not None and extracted is not None else "")
        lines.append("| " + " | ".join(cells) + " |")
    print("\n".join(lines + parameter_lines(folder)))


def report_spectra(folder):
    figures = figure_lines(Path(folder) / "command.log")
    lines = ["", f"{POINTS} points a record, coherent, no window. Each tone is {TONE_MV} mV peak "
             "differential; the two tones sit 12 bins apart around fc/5. Devices are silent in a "
             "transient, so the noise is a seeded source in series with INP, shaped to the "
             "input-referred density that the model's own .noise gives on that range. "
             "SNDR counts every bin up to Nyquist; the noise density is the mean from 10 kHz "
             "to the nominal cutoff, without the tones and their products up to the ninth "
             "order. THD and IM3 here include the noise that falls in their bins, so they "
             "read higher than the noiseless THD-against-amplitude record.", "",
             "| Record | Range | SNDR (dB) | THD or IM3 (dBc) | noise (nV/rtHz) |",
             "|---|---|---|---|---|"]
    for band, label in (("1m", "1 MHz"), ("250k", "250 kHz")):
        for kind, distortion in (("one_tone", "thd_dbc"), ("two_tone", "im3_dbc")):
            names = [f"{kind}_{band}_{name}" for name in ("sndr_db", distortion, "noise_nv_rthz")]
            missing = [name for name in names if name not in figures]
            if missing:
                raise MeasError(f"{folder}: no figure {missing[0]} in command.log")
            values = [figures[name] for name in names]
            lines.append(f"| {kind.replace('_', ' ')} | {label} | {values[0]:.1f} | "
                         f"{values[1]:.1f} ({distortion[:3].upper()}) | {values[2]:.0f} |")
    totals = [f"onoise_model_{band}_uvrms" for band in TONES]
    missing = [name for name in totals if name not in figures]
    if missing:
        raise MeasError(f"{folder}: no figure {missing[0]} in command.log")
    lines += ["", f"The model's .noise integrates to {figures[totals[0]]:.0f} uVrms on the 1 MHz "
              f"range and {figures[totals[1]]:.0f} uVrms on the 250 kHz range, at the "
              "differential output from 10 Hz to 2 MHz."]
    print("\n".join(lines + parameter_lines(folder)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=["thd", "spectra", "report"])
    parser.add_argument("which", nargs="?", choices=["thd_amplitude", "spectra"])
    parser.add_argument("folder", nargs="?")
    options = parser.parse_args(argv)
    try:
        if options.record == "report":
            if not options.which or not options.folder:
                raise MeasError("usage: python3 -m model.records report thd_amplitude|spectra FOLDER")
            (report_thd if options.which == "thd_amplitude" else report_spectra)(options.folder)
            return 0
        folder, header, netlist, vdd = characterise.environment()
        parameters = characterise.characterise(folder / "characterisation", header, netlist, vdd)
        characterise.print_parameters(parameters, characterise.MODEL_PARAMETERS)
        if options.record == "thd":
            write_thd(folder, thd_amplitude(folder, header, netlist, parameters))
        else:
            spectra(folder, header, netlist, parameters)
    except (SimulationError, FitError, MeasError, raw.RawError, OSError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
