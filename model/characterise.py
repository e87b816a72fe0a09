"""Characterise gm_cell and the range banks (cap_bank1, cap_bank2) at one corner, then set the model against the transistor filter."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import ac, common, raw
from meas.common import MeasError
from model import fit
from model.fit import FitError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "biquad.osdi"

# the specified tail current of one gm_cell
I0 = 2.93e-6

# the correction pair leaves square law near 0.30 V, so the fit spans more
SWEEP = 0.4

# the PSRR row's fixed seeds, for the side-to-side supply coupling
SAMPLES = 20
PSRR_HZ = 100e3

# where the node capacitances are read, one a range
RANGE_HZ = {"1m": 1e6, "250k": 250e3}

# output conductance is read well below the band, where the capacitance is negligible
CONDUCTANCE_HZ = 10e3

# DC input offsets at which the input capacitance and the transcapacitance
# are read, across the sweep
CAPACITANCE_OFFSETS = 17

# the transcapacitance is read at fc/5 of the 1 MHz range, where the THD
# records put their tone
TRANSCAPACITANCE_HZ = 200e3

# the two ranges in the order the ac bench writes them
RANGES = ("1m", "250k")

MINUTES = 20


class SimulationError(Exception):
    pass


CELL_FIXTURE = """
* supply and common mode
vdd vdd 0 dc {vdd} ac 0
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k

* I0 from the bench through an nfet_01v8 mirror
iref vdd ibd %(i0)g
xmrd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro ib ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input, 1 kohm a side, ammeters at the pins
vd d 0 dc 0 ac 0
ep srcp vcmsrc d 0 0.5
en srcn vcmsrc d 0 -0.5
rinp srcp ap 1k noisy=0
rinn srcn an 1k noisy=0
vip ap inp 0
vin an inn 0

* outputs held at the common mode through ammeters
vop outp vcmsrc dc 0 ac 0
von outn vcmsrc dc 0 ac 0 180
hp sp 0 vop 1
hn sn 0 von 1

xdut vdd 0 inp inn outp outn vcm ib cm cm 0 vdd gm_cell
"""

CELL_CONTROL = """
.control
noise v(sp,sn) vd dec 10 10 10Meg
setplot noise1
write noise.raw onoise_spectrum
setplot const

save v(inp) v(inn) v(outp) v(outn) i(vop) i(von) i(vip) i(vin) v(sp) v(sn)
dc vd -%(sweep)g %(sweep)g 0.005
write transfer.raw v(inp) v(inn) i(vop) i(von)

alter vd acmag=1
ac dec 20 1k 10Meg
write forward.raw v(inp) v(inn) i(vop) i(von) i(vip) i(vin)

alter vd acmag=0
alter vop acmag=0.5
alter von acmag=0.5
ac dec 20 1k 10Meg
write output.raw v(outp) v(outn) i(vop) i(von)

alter vop acmag=0
alter von acmag=0
alter vdd acmag=1
ac dec 20 1k 10Meg
write supply.raw i(vop) i(von)

alter vdd acmag=0
alter vd acmag=1
%(offsets)s
.endc
"""

SAMPLE_CONTROL = """
.control
save i(vop) i(von)
alter vdd acmag=1
ac lin 3 %(low)g %(high)g
write supply.raw i(vop) i(von)
.endc
"""

BANK_DECK = """
* banks driven differentially, RANGE low and high
vdd vdd 0 {vdd}
vlow rlow 0 0
vhigh rhigh 0 {vdd}
xplate vdd 0 0 vdd plate_level plate_gate plate_bias
%(banks)s
.control
save %(saves)s
ac dec 20 10k 10Meg
write banks.raw %(saves)s
.endc
"""


def simulate(folder, name, body, header, includes=()):
    """Run one ngspice deck in folder; raise SimulationError on any sign of failure."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* model characterisation: {name}", header.rstrip()]
    lines += [f'.include "{path}"' for path in includes]
    lines += [body.strip(), ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {MINUTES} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|error:|Fatal)|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|"
                           r"Unable to open|Undefined parameter|"
                           r"not a valid .* line", line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail.strip()} (log {log})")


def read(folder, name):
    path = folder / name
    if not path.exists():
        raise SimulationError(f"{path}: the deck wrote no such file")
    return str(path), raw.read(str(path))


def sample_header(header, seed):
    """The corner's header with mismatch switched on and one fixed seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise SimulationError("the corner's header has no MC_MM_SWITCH=0 or "
                              ".option seed line to draw a sample with")
    return text


def wire_estimates():
    """Each node's wire estimate in cells/wires.spice, in F, by node name in lower case."""
    wires = {}
    for match in re.finditer(r"(?im)^cw_(\w+)\s+\S+\s+\S+\s+(\S+)", (ROOT / "cells" / "wires.spice").read_text()):
        value = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([fp]?)", match[2].lower())
        if not value:
            raise SimulationError(f"cells/wires.spice: wire estimate {match[2]} is not in F, fF or pF")
        wires[match[1].lower()] = float(value[1]) * {"": 1, "f": 1e-15, "p": 1e-12}[value[2]]
    return wires


def bank_instances():
    """Each bank instance's cell (cap_bank1, cap_bank2) from biquad_core, and each node's wire estimate."""
    text = (ROOT / "cells" / "biquad_core.spice").read_text()
    banks = {}
    for match in re.finditer(r"(?im)^(xbank[12])(?:[ \t]+\S+)+?[ \t]+(cap_bank\d)(?=\s|$)", text):
        banks[match[1].lower()] = match[2].lower()
    wires = wire_estimates()
    needed = {"xbank1", "xbank2"}
    if set(banks) != needed or not {"n1p", "n1n", "outp", "outn"} <= set(wires):
        raise SimulationError("cells/biquad_core.spice or cells/wires.spice: the bank "
                              "instances or the wire estimates of the nodes are not found")
    if wires["n1p"] != wires["n1n"] or wires["outp"] != wires["outn"]:
        raise SimulationError("cells/wires.spice: the wire estimates "
                              "differ between the sides of a node")
    return banks, wires["n1p"], wires["outp"]


def offset_voltages():
    return np.linspace(-SWEEP, SWEEP, CAPACITANCE_OFFSETS)


def offset_control():
    """AC runs at each DC input offset, one raw file each."""
    lines = []
    for index, offset in enumerate(offset_voltages()):
        lines += [f"alter vd dc={offset:.6g}",
                  "ac dec 10 100k 1Meg",
                  f"write offset_{index}.raw v(inp) v(inn) i(vip) i(vin) i(vop) i(von)"]
    return "\n".join(lines)


def offset_capacitances(folder):
    """Differential-mode input capacitance at 1 MHz and transcapacitance at
    TRANSCAPACITANCE_HZ, one of each a DC input offset."""
    inputs, transfers = [], []
    for index in range(CAPACITANCE_OFFSETS):
        path, data = read(folder, f"offset_{index}.raw")
        frequency = common.frequency(data, path)
        sides = [fit.admittance(frequency, common.vector(data, f"i(vi{side})", path),
                                common.vector(data, f"v(in{side})", path), RANGE_HZ["1m"])[1]
                 for side in "pn"]
        inputs.append(sum(sides) / 2)
        output = common.vector(data, "i(vop)", path) - common.vector(data, "i(von)", path)
        drive = common.vector(data, "v(inp)", path) - common.vector(data, "v(inn)", path)
        transfers.append(fit.admittance(frequency, output, drive, TRANSCAPACITANCE_HZ)[1])
    return inputs, transfers


def characterise_cell(folder, header, netlist, vdd):
    body = CELL_FIXTURE % {"i0": I0} + CELL_CONTROL % {"sweep": SWEEP,
                                                       "offsets": offset_control()}
    simulate(folder, "cell", body, header, [netlist])
    parameters = {}

    path, data = read(folder, "transfer.raw")
    voltage = common.vector(data, "v(inp)", path) - common.vector(data, "v(inn)", path)
    current = common.vector(data, "i(vop)", path) - common.vector(data, "i(von)", path)
    parameters["gm"], parameters["a3"], parameters["a5"], parameters["a7"] = fit.odd_transfer(
        np.real(voltage), np.real(current), SWEEP)

    path, data = read(folder, "output.raw")
    frequency = common.frequency(data, path)
    load = -common.vector(data, "i(vop)", path)
    drive = common.vector(data, "v(outp)", path)
    parameters["go"], _ = fit.admittance(frequency, load, drive, CONDUCTANCE_HZ)
    _, parameters["cout"] = fit.admittance(frequency, load, drive, RANGE_HZ["1m"])

    path, data = read(folder, "forward.raw")
    frequency = common.frequency(data, path)
    _, cin = fit.admittance(frequency, common.vector(data, "i(vip)", path),
                            common.vector(data, "v(inp)", path), RANGE_HZ["1m"])
    parameters["cin"] = cin
    inputs, transfers = offset_capacitances(folder)
    _, parameters["cin_b2"], parameters["cin_b4"] = fit.even_capacitance(
        offset_voltages(), inputs, SWEEP)
    (parameters["ctrans"], parameters["ctrans_b2"],
     parameters["ctrans_b4"]) = fit.even_capacitance(
        offset_voltages(), transfers, SWEEP, fit.TRANSCAPACITANCE_RESIDUAL)
    forward = ((common.vector(data, "i(vop)", path) - common.vector(data, "i(von)", path))
               / (common.vector(data, "v(inp)", path) - common.vector(data, "v(inn)", path)))
    index = int(np.argmin(np.abs(frequency - RANGE_HZ["1m"])))
    parameters["gm_ac_1m"] = float(np.abs(forward[index]))
    parameters["gm_phase_1m"] = float(np.degrees(np.angle(forward[index])))

    path, data = read(folder, "supply.raw")
    frequency = common.frequency(data, path)
    index = int(np.argmin(np.abs(frequency - PSRR_HZ)))
    side = (common.vector(data, "i(vop)", path) + common.vector(data, "i(von)", path)) / 2
    parameters["gdd"] = float(np.real(side[index]))

    path, data = read(folder, "noise.raw")
    frequency = common.frequency(data, path)
    density = np.real(common.vector(data, "onoise_spectrum", path)) ** 2
    band = frequency <= 1e6
    (parameters["noise_white"], parameters["noise_flicker"],
     parameters["noise_exponent"]) = fit.white_and_flicker(
        frequency[band], density[band])

    parameters["vdd0"] = vdd
    return parameters


def supply_mismatch(folder, header, netlist):
    """rms of the side-to-side supply coupling over the fixed-seed samples."""
    body = CELL_FIXTURE % {"i0": I0} + SAMPLE_CONTROL % {"low": PSRR_HZ * 0.9,
                                                         "high": PSRR_HZ * 1.1}
    couplings = []
    for seed in range(1, SAMPLES + 1):
        sample = folder / f"sample_{seed}"
        simulate(sample, "supply", body, sample_header(header, seed), [netlist])
        path, data = read(sample, "supply.raw")
        frequency = common.frequency(data, path)
        index = int(np.argmin(np.abs(frequency - PSRR_HZ)))
        difference = common.vector(data, "i(vop)", path) - common.vector(data, "i(von)", path)
        couplings.append(float(np.abs(difference[index])))
    return fit.rms(couplings), couplings


def bank_ports(cell):
    """The port list of one bank cell, from its cell file."""
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.exists():
        raise SimulationError(f"cells/{cell}.spice: no such cell file")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
    if not match:
        raise SimulationError(f"cells/{cell}.spice: no .subckt {cell} line")
    return [port for port in match[1].split() if "=" not in port]


def bank_connections(node, level, ports):
    """The nets of one bank instance in the bank deck, port by port."""
    nets = {"TOPP": f"{node}p", "TOPN": f"{node}n", "RANGE": f"r{level}",
            "LEVEL": "plate_level", "BIAS": "plate_gate", "VSS": "0",
            # inverted trim pins at code 16, the untrimmed design
            "T4B": "0", "T3B": "rhigh", "T2B": "rhigh", "T1B": "rhigh", "T0B": "rhigh"}
    unknown = [port for port in ports if port.upper() not in nets]
    if unknown:
        raise SimulationError(f"the bank deck has no net for port {unknown[0]}")
    return " ".join(nets[port.upper()] for port in ports)


def characterise_banks(folder, header, netlist):
    banks, wire1, wire2 = bank_instances()
    lines, saves = [], []
    for bank, cell in sorted(banks.items()):
        ports = bank_ports(cell)
        for level in ("low", "high"):
            node = f"{bank}_{level}"
            lines += [f"v{node}p {node}p 0 dc 1.25 ac 0.5",
                      f"v{node}n {node}n 0 dc 1.25 ac 0.5 180",
                      f"x{node} {bank_connections(node, level, ports)} {cell}"]
            saves += [f"v({node}p)", f"i(v{node}p)"]
    body = BANK_DECK % {"banks": "\n".join(lines), "saves": " ".join(saves)}
    simulate(folder, "banks", body, header, [netlist])

    path, data = read(folder, "banks.raw")
    frequency = common.frequency(data, path)
    values = {"cwire1": wire1, "cwire2": wire2}
    for bank in ("xbank1", "xbank2"):
        for level, at in (("low", RANGE_HZ["1m"]), ("high", RANGE_HZ["250k"])):
            node = f"{bank}_{level}"
            _, capacitance = fit.admittance(frequency, -common.vector(data, f"i(v{node}p)", path),
                                            common.vector(data, f"v({node}p)", path), at)
            if capacitance <= 0:
                raise FitError(f"{node}: capacitance came out as {capacitance:.3g} F")
            values[f"cbank{bank[-1]}_{level}"] = capacitance
    return values


MODEL_PARAMETERS = ("gm", "a3", "a5", "a7", "ctrans", "ctrans_b2", "ctrans_b4", "go", "cin", "cin_b2",
                    "cin_b4", "cout", "noise_white",
                    "noise_flicker", "noise_exponent", "gdd", "gdd_diff", "vdd0", "cbank1_low",
                    "cbank1_high", "cbank2_low", "cbank2_high", "cwire1", "cwire2")


def model_card(parameters):
    """The model's .model line and a biquad subcircuit around it."""
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in MODEL_PARAMETERS)
    return ("\n".join([
        f".model biquad_model biquad {values}",
        ".subckt biquad VDD VSS INP INN OUTP OUTN VCM IREF RANGE PD T4 T3 T2 T1 T0",
        "nfilter VDD VSS INP INN OUTP OUTN VCM IREF RANGE biquad_model",
        ".ends biquad",
    ]) + "\n")


def bench_body(name):
    """A bench deck's body without its title, cell includes and .end."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    kept = [line for line in lines
            if not re.match(r"(?i)\s*\.include\s+\S*cells/", line)
            and not re.match(r"(?i)\s*\.end\s*$", line)]
    return "\n".join(kept)


def filter_cutoffs(folder, name, header, includes):
    simulate(folder, name, bench_body("ac.sp"), header, includes)
    cutoffs = {}
    for band in RANGES:
        path, _ = read(folder, f"ac_{band}.raw")
        cutoffs[band], _ = ac.measure(path)
    return cutoffs


def compare(folder, header, netlist, parameters):
    card = folder / "model_card.spice"
    card.write_text(model_card(parameters))
    model = filter_cutoffs(folder / "model_filter", "ac", header, [card])
    transistors = filter_cutoffs(folder / "transistor_filter", "ac", header,
                                 [netlist, ROOT / "cells" / "biquad.spice",
                                  ROOT / "cells" / "biquad_core.spice"])
    return model, transistors


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the model bench "
                              "runs under signoff")
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing; run make model first")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def print_parameters(parameters, names):
    for name in names:
        print(f"{name} = {parameters[name]:.6g}")


def characterise(folder, header, netlist, vdd):
    parameters = characterise_cell(folder / "cell", header, netlist, vdd)
    parameters["gdd_diff"], _ = supply_mismatch(folder / "mismatch", header, netlist)
    parameters.update(characterise_banks(folder / "banks", header, netlist))
    return parameters


def main():
    try:
        folder, header, netlist, vdd = environment()
        parameters = characterise(folder, header, netlist, vdd)
        print_parameters(parameters, MODEL_PARAMETERS + ("gm_ac_1m", "gm_phase_1m"))
        model, transistors = compare(folder, header, netlist, parameters)
    except (SimulationError, FitError, MeasError, raw.RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for band in RANGES:
        error = abs(model[band] / transistors[band] - 1) * 100
        print(f"fc_model_{band}_khz = {model[band] / 1e3:.6g}")
        print(f"fc_transistor_{band}_khz = {transistors[band] / 1e3:.6g}")
        print(f"fc_err_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
