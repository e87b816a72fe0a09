"""The benches that the trim code moves, at codes 0 and 31: decks and configuration for make trim-ends, then its record."""

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sassafras_biquad.toml"

BENCHES = ("ac", "thd_1m", "thd_250k", "cmfb", "sat", "noise", "power")
CODES = (0, 31)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
UNTRIMMED = " range 0 vdd 0 0 0 0 "

# figure: words for the table, in the order it is printed
FIGURES = {
    "fc_1m_khz": "cutoff, 1 MHz range (kHz)",
    "q_1m": "Q, 1 MHz range",
    "fc_250k_khz": "cutoff, 250 kHz range (kHz)",
    "q_250k": "Q, 250 kHz range",
    "thd_1m.thd_db": "THD, 1 MHz range (dBc)",
    "thd_250k.thd_db": "THD, 250 kHz range (dBc)",
    "pm_deg": "least CMFB phase margin, both ranges (deg)",
    "margin_mv": "least Vds - Vdsat, 1 MHz range (mV)",
    "onoise_uvrms": "output noise, 1 MHz range (uVrms)",
    "power_uw": "power, 1 MHz range (uW)",
    "gm_error_pct": "largest Gm error, bias block's I0 (%)",
}
LEAST = {"pm_deg", "margin_mv"}


class EndsError(Exception):
    pass


def pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in reversed(range(5)))


def write_decks(folder):
    """Bench decks at codes 0 and 31 and a configuration that runs them, in folder."""
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    decks = folder / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    cells = os.path.relpath(ROOT / "cells", decks)
    entries = ['# Written by doc/trim_ends.py; do not edit.',
               f'include = "{os.path.relpath(CONFIG, ROOT)}"']
    for name in BENCHES:
        text = (ROOT / benches[name]["deck"]).read_text()
        if text.count(UNTRIMMED) != 1:
            raise EndsError(f"{benches[name]['deck']}: no single DUT at code 16 ('{UNTRIMMED.strip()}')")
        for code in CODES:
            variant = text.replace(UNTRIMMED, f" range 0 {pins(code)} ")
            variant = variant.replace(".include ../cells/", f".include {cells}/")
            variant = re.sub(r"^\* (\w+):", rf"* \1_code{code}: at trim code {code},", variant, count=1)
            deck = decks / f"{name}_code{code}.sp"
            deck.write_text(variant)
            entries += ["", "[[bench]]", f'name = "{name}_code{code}"',
                        f'deck = "{os.path.relpath(deck, ROOT)}"']
            if "post" in benches[name]:
                entries.append(f'post = "{benches[name]["post"]}"')
    (folder / "trim_ends.toml").write_text("\n".join(entries) + "\n")


def read_values(folder):
    """{(bench, corner): {figure: [values]}} from the figures each run printed."""
    values = {}
    for log in sorted(Path(folder, "spec").glob("*/*/*.log")):
        if log.name not in ("run.log", "post.log"):
            continue
        key = (log.parent.parent.name, log.parent.name)
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values.setdefault(key, {}).setdefault(match[1], []).append(float(match[2]))
                except ValueError:
                    pass
    return values


def pick(values, bench, corner, figure):
    found = values.get((bench, corner), {}).get(figure)
    if not found:
        return None
    return min(found) if figure in LEAST else max(found)


def table(values):
    rows = []
    for figure, words in FIGURES.items():
        bench_of = {"fc_1m_khz": "ac", "q_1m": "ac", "fc_250k_khz": "ac", "q_250k": "ac",
                    "thd_1m.thd_db": "thd_1m", "thd_250k.thd_db": "thd_250k", "pm_deg": "cmfb",
                    "margin_mv": "sat", "onoise_uvrms": "noise", "power_uw": "power",
                    "gm_error_pct": "gm_ends"}[figure]
        name = figure.split(".")[-1]
        for code in CODES:
            bench = bench_of if bench_of == "gm_ends" else f"{bench_of}_code{code}"
            cells = []
            for corner in CORNERS:
                if bench_of == "gm_ends":
                    found = values.get((bench, corner), {}).get(name, [])
                    half = len(found) // 2
                    found = found[:half] if code == 0 else found[half:]
                    value = max(found) if found else None
                else:
                    value = pick(values, bench, corner, name)
                cells.append("not run" if value is None else f"{value:.4g}")
            rows.append(f"| {words} | {code} | " + " | ".join(cells) + " |")
    header = ["| Figure | Code | " + " | ".join(CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    return "\n".join(header + rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    decks = commands.add_parser("decks", help="write the decks and the configuration")
    decks.add_argument("folder")
    report = commands.add_parser("report", help="the table of a run, in Markdown")
    report.add_argument("--ends", required=True, help="the --out folder of the end-code run")
    report.add_argument("--gm", required=True, help="the --out folder of the gm_ends run")
    args = parser.parse_args(argv)
    try:
        if args.step == "decks":
            write_decks(Path(args.folder))
        else:
            values = read_values(args.ends)
            values.update(read_values(args.gm))
            print(table(values))
    except EndsError as error:
        print(f"trim_ends: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
