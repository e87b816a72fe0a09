"""Cutoff-spread budget in markdown from the runs of make cutoff-spread."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ac, raw
from meas.common import MeasError

RANGES = (("1m", "1 MHz range"), ("250k", "250 kHz range"))
NODES = (("1", "node 1 (C1)"), ("2", "node 2 (C2)"))

# kit figures at tt, as in the ac_mim deck
DENSITY = 2.00
DENSITY_LOW = 1.778
STEP_FF = 100.0

# single terms: name, setting, and the run B prefix or the run A corner
MIM_TERMS = [
    ("MIM density", "1.778 fF/um^2", "mim_low"),
    ("MIM density", "2.231 fF/um^2", "mim_high"),
    ("MIM plate shrink", "every side 0.15 um shorter", "mim_shrink"),
]
CORNER_TERMS = [
    ("Kit capacitor corner", "low: 1.78 fF/um^2, plate offset 0.055 um", "x_tt_cap_low"),
    ("Kit capacitor corner", "high: 2.23 fF/um^2, plate offset 0.245 um", "x_tt_cap_high"),
    ("Temperature", "0 C", "x_tt_0c"),
    ("Temperature", "70 C", "x_tt_70c"),
    ("Process", "ss", "x_ss_27c"),
    ("Process", "ff", "x_ff_27c"),
    ("Supply", "1.62 V", "x_tt_1v62"),
    ("Supply", "1.98 V", "x_tt_1v98"),
]
CORNERS = [
    ("ss_cold", ["x_ss_27c", "x_tt_0c", "x_tt_1v62", "x_tt_cap_high"], "ss, 0 C, 1.62 V, cap high"),
    ("ss_hot", ["x_ss_27c", "x_tt_70c", "x_tt_1v62", "x_tt_cap_high"], "ss, 70 C, 1.62 V, cap high"),
    ("ff_cold", ["x_ff_27c", "x_tt_0c", "x_tt_1v98", "x_tt_cap_low"], "ff, 0 C, 1.98 V, cap low"),
    ("ff_hot", ["x_ff_27c", "x_tt_70c", "x_tt_1v98", "x_tt_cap_low"], "ff, 70 C, 1.98 V, cap low"),
]
LIMITS_KHZ = {"1m": (650.0, 1350.0), "250k": (162.5, 337.5)}


class BudgetError(Exception):
    pass


def response(path):
    """Cutoff and fitted f0 in Hz, and Q, of one ac raw file."""
    path = str(path)
    frequency, output, source = ac.differential_response(path)
    fc = ac.cutoff_hz(frequency, output, path)
    f0, q = ac.fit_lowpass(frequency, output / source, fc, path)
    return fc, f0, q


def run_folder(base, bench, corner):
    folder = Path(base) / "spec" / bench / corner
    if not folder.is_dir():
        raise BudgetError(f"no run folder {folder}")
    return folder


def mim_sums(folder):
    """MIM a side in fF: {node: (fixed, switched)} as the ac_mim deck prints it."""
    log = (folder / "run.log").read_text(errors="replace")
    sums = {}
    for node, _ in NODES:
        values = []
        for part in ("fixed", "switched"):
            match = re.search(rf"^mim_node{node}_{part}_ff = (\S+)", log, re.MULTILINE)
            if not match:
                raise BudgetError(f"{folder / 'run.log'}: no mim_node{node}_{part}_ff line")
            values.append(float(match.group(1)))
        sums[node] = tuple(values)
    return sums


def percent(value, reference):
    return 100 * (value / reference - 1)


def signed(value):
    return f"{value:+.2f} %"


def budget(ac_base, mim_base):
    mim = run_folder(mim_base, "ac_mim", "tt")
    sums = mim_sums(mim)
    tt = {name: response(run_folder(ac_base, "ac", "tt") / f"ac_{name}.raw")[0]
          for name, _ in RANGES}

    # node capacitance from a known step, since f0 goes as 1/sqrt(C1*C2)
    nodes = {}
    for name, _ in RANGES:
        _, f0, q = response(mim / f"mim_nominal_{name}.raw")
        steps = {}
        for node, _ in NODES:
            _, stepped, stepped_q = response(mim / f"mim_node{node}_{name}.raw")
            ratio = (f0 / stepped) ** 2 - 1
            if ratio <= 0:
                raise BudgetError(f"{name}: f0 did not fall with {STEP_FF:g} fF "
                                  f"on node {node}")
            steps[node] = (STEP_FF / ratio, stepped_q / q)
        capacitance = {node: value for node, (value, _) in steps.items()}
        # Q = sqrt(C1/C2) predicts each step's Q ratio
        predicted = {"1": math.sqrt((capacitance["1"] + STEP_FF) / capacitance["1"]),
                     "2": math.sqrt(capacitance["2"] / (capacitance["2"] + STEP_FF))}
        q_error = max(abs(steps[node][1] / predicted[node] - 1) for node in predicted)
        mim_ff = {node: fixed + (switched if name == "250k" else 0.0)
                  for node, (fixed, switched) in sums.items()}
        nodes[name] = {"capacitance": capacitance, "mim": mim_ff, "q_error": q_error}

    terms = {}
    for _, _, prefix in MIM_TERMS:
        for name, _ in RANGES:
            nominal = response(mim / f"mim_nominal_{name}.raw")[0]
            value = response(mim / f"{prefix}_{name}.raw")[0]
            terms[(prefix, name)] = percent(value, nominal)
    single = {corner for _, _, corner in CORNER_TERMS}
    corners = sorted(single) + [corner for corner, _, _ in CORNERS]
    cutoffs = {}
    for corner in corners:
        folder = run_folder(ac_base, "ac", corner)
        for name, _ in RANGES:
            cutoffs[(corner, name)] = response(folder / f"ac_{name}.raw")[0]
            if corner in single:
                terms[(corner, name)] = percent(cutoffs[(corner, name)], tt[name])
    return tt, nodes, terms, cutoffs


def write(tt, nodes, terms, cutoffs, ac_command, mim_command):
    lines = []
    add = lines.append

    add("# Cutoff spread")
    add("")
    add("Written by `make cutoff-spread` (doc/cutoff_spread.py) from the runs below; do not edit.")
    add("")
    add("The cutoff follows w0 = Gm/sqrt(C1*C2). Gm moves with mobility, process and "
        "supply through the transconductor, and C1 and C2 hold the MIM banks, the "
        "devices of the cells and, at node 2, the 2 pF ADC load. We move one term at a "
        "time away from tt and set the results against the five corners. Every figure "
        "is from the filter with the extracted gm_cell in all four positions and bias "
        "and cap_bank as schematic, and every cutoff is the -3 dB point that the ac "
        "bench reports.")
    add("")
    add("| Run | Command |")
    add("|---|---|")
    add(f"| A | `{ac_command}` |")
    add(f"| B | `{mim_command}` |")
    add("")
    add("The kit sizes a MIM plate as density*(w + offset)*(l + offset), with "
        "2.00 fF/um^2 and an offset of 0.15 um at tt. Run B is the ac bench with every "
        "plate altered in place after the kit has sized it, because the kit's density "
        "and offset carry a random term that a later .param cannot replace. Its shrink "
        "takes 0.15 um off each side of every plate, which removes the offset.")
    add("")

    add("## MIM share of the node capacitance")
    add("")
    add("| Range | Node | MIM a side | Node a side | MIM share |")
    add("|---|---|---|---|---|")
    for name, title in RANGES:
        for node, node_title in NODES:
            mim = nodes[name]["mim"][node]
            total = nodes[name]["capacitance"][node]
            add(f"| {title} | {node_title} | {mim / 1e3:.3f} pF | {total / 1e3:.2f} pF "
                f"| {100 * mim / total:.1f} % |")
    add("")
    q_error = max(entry["q_error"] for entry in nodes.values())
    load_share = 100 * 2000.0 / nodes["1m"]["capacitance"]["2"]
    add("The MIM column is the kit model's plate capacitance at tt, summed by run B "
        "(the switched plates count on the 250 kHz range only). The node column is "
        f"arithmetic on run B: {STEP_FF:.0f} fF added a side to one node lowers the "
        "fitted f0 by the factor sqrt(C/(C + 100 fF)), because f0 goes as "
        "1/sqrt(C1*C2). The fitted Q moved as Q = sqrt(C1/C2) predicts to within "
        f"{100 * q_error:.2f} %, so the two capacitances are consistent.")
    add("")
    add("On the 1 MHz range the switched plates float in series with their "
        "bottom-plate parasitic, which counts here with the device capacitance. The "
        f"2 pF load alone is {load_share:.0f} % of C2 there, so that range's cutoff "
        "holds for that load only.")
    add("")

    add("## Terms")
    add("")
    add(f"At tt the cutoff is {tt['1m'] / 1e3:.1f} kHz on the 1 MHz range and "
        f"{tt['250k'] / 1e3:.1f} kHz on the 250 kHz range. Each term below moves one "
        "quantity with everything else at tt, and is given as a percent of that tt "
        "cutoff.")
    add("")
    add("| Term | Setting | 1 MHz range | 250 kHz range | From |")
    add("|---|---|---|---|---|")
    for term, setting, prefix in MIM_TERMS:
        add(f"| {term} | {setting} | {signed(terms[(prefix, '1m')])} "
            f"| {signed(terms[(prefix, '250k')])} | run B, {prefix}_*.raw |")
    for term, setting, corner in CORNER_TERMS:
        add(f"| {term} | {setting} | {signed(terms[(corner, '1m')])} "
            f"| {signed(terms[(corner, '250k')])} | run A, {corner} |")
    add("")

    low = DENSITY_LOW / DENSITY - 1
    shares = {node: nodes["250k"]["mim"][node] / nodes["250k"]["capacitance"][node]
              for node, _ in NODES}
    predicted = 100 * (1 / math.sqrt((1 + low * shares["1"]) * (1 + low * shares["2"])) - 1)
    add("On the 250 kHz range the MIM is nearly the same share of both nodes, so the "
        "MIM terms move f0 and leave Q alone. Arithmetic from the shares above gives "
        f"{signed(predicted)} for the low density, against {signed(terms[('mim_low', '250k')])} "
        "simulated. On the 1 MHz range the MIM is only the fixed part of node 1, and "
        "a larger C1 lowers f0 but raises Q, which keeps the -3 dB point almost still.")
    add("")

    add("## Against the corners")
    add("")
    add("The product column is arithmetic: the ratios of a corner's own terms "
        "multiplied together.")
    add("")
    add("| Corner | Its terms | 1 MHz range | product | 250 kHz range | product |")
    add("|---|---|---|---|---|---|")
    add(f"| tt | | {tt['1m'] / 1e3:.1f} kHz | | {tt['250k'] / 1e3:.1f} kHz | |")
    product_error = 0.0
    sum_error = 0.0
    spread = {name: [] for name, _ in RANGES}
    for corner, parts, description in CORNERS:
        cells = []
        for name, _ in RANGES:
            simulated = percent(cutoffs[(corner, name)], tt[name])
            product = 100 * (np.prod([1 + terms[(part, name)] / 100 for part in parts]) - 1)
            total = sum(terms[(part, name)] for part in parts)
            product_error = max(product_error, abs(product - simulated))
            sum_error = max(sum_error, abs(total - simulated))
            spread[name].append((simulated, corner))
            cells.append(f"{cutoffs[(corner, name)] / 1e3:.1f} kHz ({signed(simulated)}) "
                         f"| {signed(product)}")
        add(f"| {corner} | {description} | {' | '.join(cells)} |")
    add("")

    shrink = terms[("mim_shrink", "250k")]
    ff_cold = cutoffs[("ff_cold", "250k")]
    add(f"The terms combine as factors: the product of a corner's own terms lands "
        f"within {product_error:.2f} points of the simulated corner on both ranges, "
        f"while their plain sum misses by up to {sum_error:.2f}.")
    add("")
    for name, title in RANGES:
        (least, least_corner), (most, most_corner) = min(spread[name]), max(spread[name])
        low_limit, high_limit = LIMITS_KHZ[name]
        add(f"On the {title} the corners span {signed(least)} ({least_corner}) to "
            f"{signed(most)} ({most_corner}) of tt, that is "
            f"{cutoffs[(least_corner, name)] / 1e3:.1f} to "
            f"{cutoffs[(most_corner, name)] / 1e3:.1f} kHz against the "
            f"specification's {low_limit:g} to {high_limit:g} kHz.")
        add("")

    shrunk = cutoffs[("ff_cold", "250k")] * (1 + terms[("mim_shrink", "250k")] / 100) / 1e3
    verdict = "still inside" if shrunk <= LIMITS_KHZ["250k"][1] else "outside"
    own = {key: signed(terms[(key, "250k")]) for key in
            ("x_tt_0c", "x_tt_70c", "x_ss_27c", "x_ff_27c", "x_tt_1v62", "x_tt_1v98")}
    add("The hand budget of the design review (finding 8) put the 250 kHz range at "
        "-24 % to +25 %, with Gm taken as sqrt(mu) alone (+10 % at 0 C, -12 % at "
        "70 C), process at +-2 % and no supply term. Simulated on that range, "
        f"temperature gives {own['x_tt_0c']} and {own['x_tt_70c']}, process "
        f"{own['x_ss_27c']} and {own['x_ff_27c']}, and supply {own['x_tt_1v62']} "
        f"and {own['x_tt_1v98']}.")
    add("")
    add("The 0.15 um plate shrink is in no corner. On top of ff_cold it would put the "
        f"250 kHz range at {shrunk:.1f} kHz, {verdict} the specification's "
        f"{LIMITS_KHZ['250k'][1]:g} kHz.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ac", required=True, help="out folder of run A")
    parser.add_argument("--mim", required=True, help="out folder of run B")
    parser.add_argument("--ac-command", required=True)
    parser.add_argument("--mim-command", required=True)
    args = parser.parse_args(argv)
    try:
        tt, nodes, terms, cutoffs = budget(args.ac, args.mim)
    except (BudgetError, MeasError, raw.RawError, OSError) as error:
        sys.exit(f"doc/cutoff_spread.py: {error}")
    sys.stdout.write(write(tt, nodes, terms, cutoffs, args.ac_command, args.mim_command))


if __name__ == "__main__":
    main()
