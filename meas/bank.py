"""Node capacitance of one range bank, both RANGE states at trim code 16.

Usage: python3 -m meas.bank CELL   (under signoff, with CELL in the bench's cells)

Each bank, cap_bank1 or cap_bank2, sits alone between two ideal sources that
drive TOPP and TOPN in antiphase at the filter's common mode. It prints the
capacitance of each side with RANGE low, read at 1 MHz, and with RANGE high,
read at 250 kHz, where the filter uses each state, and from these:

  imbalance_pct   |C(TOPP) - C(TOPN)| over their mean, the larger of the states
  ratio           C with RANGE high over C with RANGE low, the mean of the sides
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import raw
from meas.common import MeasError

PORTS = ("TOPP", "TOPN", "RANGE", "T4B", "T3B", "T2B", "T1B", "T0B", "LEVEL", "BIAS", "VSS")

# where each state is read: the cutoff of the range that it serves
STATES = {"low": (0, 1e6), "high": (1, 250e3)}

# The plate ties' levels, held by ideal sources: LEVEL near plate_bias's 0.3 V
# and BIAS one tie Vgs above it. The ties pass well under a nanoampere, so the
# capacitance does not depend on these within tens of mV.
LEVEL = 0.3
BIAS = 0.65
COMMON_MODE = 1.25

MINUTES = 10

DECK = """\
* bank capacitance: {cell}, RANGE low and high, trim code 16
{header}
.include "{netlist}"

vdd vdd 0 {{vdd}}
vlevel level 0 {level}
vbias bias 0 {bias}
{instances}

.control
save {saves}
ac dec 40 10k 10Meg
write bank.raw {saves}
.endc
.end
"""

ERROR = re.compile(r"^\s*(Error|error:|Fatal)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|not a valid .* line|"
                   r"Too (few|many) parameters for subcircuit", re.MULTILINE)


def instance(cell, state):
    """The two drives and the bank of one state, with the trim pins at code 16."""
    level = STATES[state][0]
    nets = {"TOPP": f"{state}p", "TOPN": f"{state}n", "RANGE": "vdd" if level else "0",
            "T4B": "0", "T3B": "vdd", "T2B": "vdd", "T1B": "vdd", "T0B": "vdd",
            "LEVEL": "level", "BIAS": "bias", "VSS": "0"}
    return "\n".join([
        f"v{state}p {state}p 0 dc {COMMON_MODE} ac 0.5",
        f"v{state}n {state}n 0 dc {COMMON_MODE} ac 0.5 180",
        f"x{state} {' '.join(nets[port] for port in PORTS)} {cell}",
    ])


def capacitance(frequency, current, voltage, at):
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    return float((current[index] / voltage[index]).imag / (2 * np.pi * frequency[index]))


def figures(data, path):
    values = {}
    for state, (_, at) in STATES.items():
        frequency = np.real(data.get("frequency", np.array([])))
        if len(frequency) == 0:
            raise MeasError(f"{path}: no frequency vector")
        for side in "pn":
            name = f"{state}{side}"
            for vector in (f"v({name})", f"i(v{name})"):
                if vector not in data:
                    raise MeasError(f"{path}: no vector {vector}")
            values[name] = capacitance(frequency, -data[f"i(v{name})"], data[f"v({name})"], at)
            if values[name] <= 0:
                raise MeasError(f"{path}: {name} reads {values[name]:.3g} F")
    result = {}
    for state in STATES:
        p, n = values[f"{state}p"], values[f"{state}n"]
        result[f"c_{state}_p_pf"] = p * 1e12
        result[f"c_{state}_n_pf"] = n * 1e12
        result[f"imbalance_{state}_pct"] = abs(p - n) / ((p + n) / 2) * 100
    result["imbalance_pct"] = max(result["imbalance_low_pct"], result["imbalance_high_pct"])
    result["ratio"] = (values["highp"] + values["highn"]) / (values["lowp"] + values["lown"])
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"cap_bank\d", argv[0]):
        print("usage: python3 -m meas.bank CELL (cap_bank1 or cap_bank2)", file=sys.stderr)
        return 2
    cell = argv[0]
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"bank: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    saves = " ".join(f"v({state}{side}) i(v{state}{side})" for state in STATES for side in "pn")
    deck = DECK.format(cell=cell, header=Path(os.environ["SIGNOFF_HEADER"]).read_text().rstrip(),
                       netlist=os.environ["SIGNOFF_NETLIST"], level=LEVEL, bias=BIAS,
                       instances="\n".join(instance(cell, state) for state in STATES), saves=saves)
    (folder / "bank.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        print(f"bank: ngspice ran past {MINUTES} minutes", file=sys.stderr)
        return 1
    text = result.stdout + result.stderr
    (folder / "bank.log").write_text(text)
    error = ERROR.search(text)
    if result.returncode != 0 or error:
        print(f"bank: {error[0].strip() if error else f'exit status {result.returncode}'} "
              f"(log {folder / 'bank.log'})", file=sys.stderr)
        return 1
    path = folder / "bank.raw"
    try:
        data = raw.read(str(path))
        values = figures(data, path)
    except (MeasError, raw.RawError) as problem:
        print(f"bank: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
