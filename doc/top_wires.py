"""Wire capacitance of the drawn top on the integrating nodes, in markdown.

python3 doc/top_wires.py build/extracted

Each node's capacitance in the extraction of the whole macro, less what the
extractions of the leaves put on the ports that the node joins, is what the
top's own wires add. The models configuration stands that in with the
estimates of cells/wires.spice.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.characterise import SimulationError, wire_estimates  # noqa: E402

# node: the leaf ports it joins, as instance, cell and port
NODES = {
    "n1p": [("xgm1", "gm_cell", "OUTP"), ("xgm2", "gm_cell", "INP"), ("xgm3", "gm_cell", "OUTN"),
            ("xgm4", "gm_cell", "INP"), ("xgm4", "gm_cell", "OUTN"), ("xbank1", "cap_bank1", "TOPP")],
    "n1n": [("xgm1", "gm_cell", "OUTN"), ("xgm2", "gm_cell", "INN"), ("xgm3", "gm_cell", "OUTP"),
            ("xgm4", "gm_cell", "INN"), ("xgm4", "gm_cell", "OUTP"), ("xbank1", "cap_bank1", "TOPN")],
    "OUTP": [("xgm2", "gm_cell", "OUTP"), ("xgm3", "gm_cell", "INP"), ("xbank2", "cap_bank2", "TOPP")],
    "OUTN": [("xgm2", "gm_cell", "OUTN"), ("xgm3", "gm_cell", "INN"), ("xbank2", "cap_bank2", "TOPN")],
}
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def net_capacitance(path):
    """Every net's summed parasitic capacitance, to ground and to other nets,
    and the capacitance between each pair of nets."""
    totals, pairs = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([-+\d.eE]+)([fpna]?)", fields[3])
        if not match:
            raise SystemExit(f"{path}: unread capacitor line: {line}")
        value = float(match[1]) * UNITS[match[2]]
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
        pair = frozenset(fields[1:3])
        pairs[pair] = pairs.get(pair, 0.0) + value
    if not totals:
        raise SystemExit(f"{path}: no capacitors")
    return totals, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="signoff extract's output folder")
    args = parser.parse_args(argv)

    top, _ = net_capacitance(args.folder / "biquad_core.spice")
    leaves = {cell: net_capacitance(args.folder / f"{cell}.spice")
              for cell in ("gm_cell", "cap_bank1", "cap_bank2")}
    try:
        estimates = wire_estimates()
    except SimulationError as error:
        raise SystemExit(str(error)) from None
    missing = [node for node in NODES if node.lower() not in estimates]
    if missing:
        raise SystemExit(f"cells/wires.spice: no estimate for {', '.join(missing)}")
    print("| Node | Whole macro (fF) | Leaf ports (fF) | Top's wires (fF) | Estimate (fF) |")
    print("|---|---|---|---|---|")
    for node, ports in NODES.items():
        if node not in top:
            raise SystemExit(f"biquad_core.spice: no net {node}")
        ports_total = 0.0
        for instance, cell, port in ports:
            totals, pairs = leaves[cell]
            if port not in totals:
                raise SystemExit(f"{cell}.spice: no net {port}")
            ports_total += totals[port]
            # two ports of one cell on the same node lose the capacitance between them
            for other_instance, _, other in ports:
                if other_instance == instance and other > port:
                    ports_total -= 2 * pairs.get(frozenset((port, other)), 0.0)
        wires = top[node] - ports_total
        print(f"| {node} | {top[node] * 1e15:.1f} | {ports_total * 1e15:.1f} | {wires * 1e15:.1f} | {estimates[node.lower()] * 1e15:g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
