"""Write the two range banks: python3 cells/cap_bank.py

Writes cells/cap_bank1.spice (node 1) and cells/cap_bank2.spice (node 2).
Each bank is a leaf cell with its own plate sizes and no parameters; the
drawing is layout/cap_bank.tcl, which reads the sizes from these files.
"""

from pathlib import Path

CELLS = Path(__file__).resolve().parent

# Each bank: the plate side of one fixed unit, one range unit and one trim unit,
# and what its units are for, in um.
BANKS = {
    "cap_bank1": {
        "node": "node 1 (n1p, n1n)",
        "wfixed": 6.3, "wrange": 17.78, "wtrim": 5.64,
        "sizes": "0.085 pF fixed, 5 x 0.64 pF range units and 31 trim units of 67 fF a side",
    },
    "cap_bank2": {
        "node": "node 2 (OUTP, OUTN)",
        "wfixed": 2, "wrange": 24.45, "wtrim": 7.77,
        "sizes": "9 fF fixed, the least MIM, 5 x 1.21 pF range units and 31 trim units of 125 fF a side",
    },
}

# trim bit k has UNITS[k] units a side
UNITS = (1, 2, 4, 8, 16)

SWITCH = "sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58"

HEAD = """\
* sassafras-biquad: range capacitor bank of {node}
* Written by cells/cap_bank.py; edit the script, not this file.
* Drawn by layout/{cell}.tcl (layout/cap_bank.tcl). The bottom plates' capacitance
* to the substrate is in the extraction, which the filter simulates, so this
* schematic carries none.
.subckt {cell} TOPP TOPN RANGE T4B T3B T2B T1B T0B LEVEL BIAS VSS

* fixed part
xcfp TOPP VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed:g} l={wfixed:g}  $ the node's fixed share
xcfn TOPN VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed:g} l={wfixed:g}
"""


def range_group(bank, side, top):
    plate = f"bot{side}"
    size = f"w={bank['wrange']:g} l={bank['wrange']:g}"
    lines = ["", f"* range units, {'positive' if side == 'p' else 'negative'} side"]
    for unit in range(1, 6):
        comment = "  $ a fifth of 3 times the node's 1 MHz capacitance, less the 15 trim units of code 16" if unit == 1 and side == "p" else ""
        lines.append(f"xcs{side}{unit} {top} {plate} sky130_fd_pr__cap_mim_m3_1 {size}{comment}")
    switch = f"XMS{side.upper()}  {plate}  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lines.append(switch + ("  $ W/L = 8, about 530 ohm at ss, 0 C, 1.62 V" if side == "p" else ""))
    lines.append(f"xtie{side} {plate} LEVEL BIAS VSS plate_tie")
    return lines


def trim_group(bank, side, top, bit):
    units = UNITS[bit]
    plate = f"trim{side}{bit}"
    size = f"w={bank['wtrim']:g} l={bank['wtrim']:g}"
    lines = ["", f"* trim bit {bit}, {'positive' if side == 'p' else 'negative'} side"]
    for unit in range(1, units + 1):
        comment = "  $ 1.2 % of the node's 250 kHz capacitance" if unit == 1 and bit == 0 and side == "p" else ""
        lines.append(f"xct{side}{bit}_{unit:<3d}{top} {plate} sky130_fd_pr__cap_mim_m3_1 {size}{comment}")
    for unit in range(1, units + 1):
        node = f"{plate}s_{unit}"
        comment = "  $ W/L = 1, about 10 kohm for the pair at ss, 0 C, 1.62 V, a zero above 100 MHz" if unit == 1 and bit == 0 and side == "p" else ""
        lines.append(f"XMRT{side}{bit}_{unit:<3d}{plate}  RANGE  {node:<11s}VSS {SWITCH}{comment}")
        lines.append(f"XMCT{side}{bit}_{unit:<3d}{node:<11s}T{bit}B    VSS        VSS {SWITCH}")
    lines.append(f"xtie{side}{bit} {plate} LEVEL BIAS VSS plate_tie")
    return lines


def netlist(cell):
    bank = BANKS[cell]
    lines = [HEAD.format(cell=cell, **bank).rstrip("\n")]
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        lines += range_group(bank, side, top)
    lines += ["", "* trim units, 250 kHz range",
              "* Bit k is 2^k units a side, connected when RANGE is high and T<k> is",
              "* low, so a higher code leaves less capacitance on the node. Every unit",
              "* has its own RANGE switch and code switch in series, so that the switch",
              "* capacitance left on an open bit scales with its weight like the plates.",
              "* Each switched plate takes a tie to LEVEL, which keeps the switches'",
              "* junctions reverse-biased while the plate floats."]
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        for bit in range(len(UNITS)):
            lines += trim_group(bank, side, top, bit)
    lines += ["", f".ends {cell}", ""]
    return "\n".join(lines)


def main():
    for cell in BANKS:
        (CELLS / f"{cell}.spice").write_text(netlist(cell))


if __name__ == "__main__":
    main()
