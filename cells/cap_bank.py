"""Write cells/cap_bank.spice: python3 cells/cap_bank.py > cells/cap_bank.spice"""

# metal3 bottom plate to substrate, per um^2 and per um of edge
AREA = "12.37e-18"
FRINGE = "40.99e-18"

# capm to capm spacing and the metal3 enclosure on each side
SPACE = 0.84
ENCLOSURE = 0.28

SWITCH = "sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58"

HEAD = """\
* sassafras-biquad: range capacitor bank, one integrating node
* Written by cells/cap_bank.py; edit the script, not this file.

* The parameters are the plate sizes of one unit of each group. Every switched
* group (the five range units, each trim bit) is drawn on one shared metal3
* bottom plate, and its estimate below is that plate's area and edge.
.subckt cap_bank TOPP TOPN RANGE T4B T3B T2B T1B T0B LEVEL BIAS VSS wfixed=14.28 lfixed=14.28 wswitched=17.3 lswitched=17.3 wtrim=6.1

* fixed part
xcfp TOPP VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed} l={lfixed}  $ the node's fixed share, set by the instance
xcfn TOPN VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed} l={lfixed}
"""


def plate_estimate(name, net, columns, rows, width, length):
    """Bottom-plate capacitor of an array of units on one metal3 plate."""
    x = f"({columns}*{width}+{(columns - 1) * SPACE + ENCLOSURE:g})"
    y = f"({rows}*{length}+{(rows - 1) * SPACE + ENCLOSURE:g})"
    return f"{name} {net} VSS {{{AREA}*{x}*{y} + {FRINGE}*2*({x}+{y})}} $ bottom-plate estimate"


def range_group(side, top):
    plate = f"bot{side}"
    lines = [f"", f"* range units, {'positive' if side == 'p' else 'negative'} side"]
    for unit in range(1, 6):
        comment = "  $ a fifth of 3 times the node's 1 MHz capacitance, less the 15 trim units of code 16" if unit == 1 and side == "p" else ""
        lines.append(f"xcs{side}{unit} {top} {plate} sky130_fd_pr__cap_mim_m3_1 w={{wswitched}} l={{lswitched}}{comment}")
    lines.append(plate_estimate(f"cest_{plate}", plate, 5, 1, "wswitched", "lswitched"))
    switch = f"XMS{side.upper()}  {plate}  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lines.append(switch + ("  $ W/L = 8, about 530 ohm at ss, 0 C, 1.62 V" if side == "p" else ""))
    lines.append(f"xtie{side} {plate} LEVEL BIAS VSS plate_tie")
    return lines


def trim_group(side, top, bit):
    units = 2 ** bit
    plate = f"trim{side}{bit}"
    lines = ["", f"* trim bit {bit}, {'positive' if side == 'p' else 'negative'} side"]
    for unit in range(1, units + 1):
        comment = "  $ 1.2 % of the node's 250 kHz capacitance, set by the instance" if unit == 1 and bit == 0 and side == "p" else ""
        lines.append(f"xct{side}{bit}_{unit:<3d}{top} {plate} sky130_fd_pr__cap_mim_m3_1 w={{wtrim}} l={{wtrim}}{comment}")
    columns = 2 ** ((bit + 1) // 2)
    rows = units // columns
    lines.append(plate_estimate(f"cest_{plate}", plate, columns, rows, "wtrim", "wtrim"))
    for unit in range(1, units + 1):
        node = f"{plate}s_{unit}"
        comment = "  $ W/L = 1, about 10 kohm for the pair at ss, 0 C, 1.62 V, a zero above 100 MHz" if unit == 1 and bit == 0 and side == "p" else ""
        lines.append(f"XMRT{side}{bit}_{unit:<3d}{plate}  RANGE  {node:<11s}VSS {SWITCH}{comment}")
        lines.append(f"XMCT{side}{bit}_{unit:<3d}{node:<11s}T{bit}B    VSS        VSS {SWITCH}")
    lines.append(f"xtie{side}{bit} {plate} LEVEL BIAS VSS plate_tie")
    return lines


def main():
    lines = [HEAD.rstrip("\n")]
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        lines += range_group(side, top)
    lines += ["", "* trim units, 250 kHz range",
              "* Bit k is 2^k units a side, connected when RANGE is high and T<k> is",
              "* low, so a higher code leaves less capacitance on the node. Every unit",
              "* has its own RANGE switch and code switch in series, so that the switch",
              "* capacitance left on an open bit scales with its weight like the plates.",
              "* Each switched plate takes a tie to LEVEL, which keeps the switches'",
              "* junctions reverse-biased while the plate floats."]
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        for bit in range(5):
            lines += trim_group(side, top, bit)
    lines += ["", ".ends cap_bank", ""]
    print("\n".join(lines), end="")


if __name__ == "__main__":
    main()
