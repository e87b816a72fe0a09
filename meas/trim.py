"""Trim code search of both ranges at 27 C and 1.8 V, then the trimmed filter at its corner:
its cutoff (held), its saturation margin, power and THD (coded), or every code (sweep)."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from meas import ac, raw, sat, thd
from meas.common import MeasError

ROOT = Path(__file__).resolve().parent.parent

BITS = 5
CODES = 1 << BITS
UNTRIMMED = 16

# range name: RANGE level, nominal cutoff, THD bench
RANGES = {"1m": (0, 1e6, "thd_1m.sp"), "250k": (1, 250e3, "thd_250k.sp")}

# the test-time trim runs at these, whatever the corner
TRIM_TEMP = 27
TRIM_VDD = 1.8

# sat bench inputs: 0 and +-150 mV differential
SAT_INPUTS = {"zero": (1.25, 1.25), "pos": (1.325, 1.175), "neg": (1.175, 1.325)}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"Unable to open|Undefined parameter|not a valid .* line|"
                   r"Too (few|many) parameters for subcircuit|no such vector|"
                   r"no such device", re.MULTILINE)

POLL_SECONDS = 0.05


class SimulationError(Exception):
    pass


# ---- the search ----------------------------------------------------------

@dataclass
class Search:
    target: float
    code: int = 0
    cutoffs: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def cutoff(self):
        return self.cutoffs[self.code]

    @property
    def error_pct(self):
        return (self.cutoff / self.target - 1) * 100

    @property
    def converged(self):
        return not self.problems


def binary_search(measure, target):
    """The code whose cutoff lies nearest target, for a cutoff that rises with the code.

    Each bit from the MSB down is kept when its trial code still reads at or
    below target, which leaves the largest such code; that code and the next
    one up bracket target, and the nearer of the two is taken. A target
    outside the codes' reach, a bracket that does not hold and a cutoff that
    falls with the code are listed in problems.
    """
    search = Search(target)

    def cutoff(code):
        if code not in search.cutoffs:
            search.cutoffs[code] = measure(code)
        return search.cutoffs[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if cutoff(trial) <= target:
            code = trial

    low = cutoff(code)
    if code == CODES - 1:
        search.code = code
        search.problems.append(f"code {code} still reads {low:.6g} Hz, at or below "
                               f"the target {target:.6g} Hz")
    else:
        high = cutoff(code + 1)
        if low > target:
            search.problems.append(f"code 0 already reads {low:.6g} Hz, above "
                                   f"the target {target:.6g} Hz")
        elif high <= target:
            search.problems.append(f"codes {code} and {code + 1} read {low:.6g} and "
                                   f"{high:.6g} Hz and do not bracket {target:.6g} Hz")
        search.code = code if abs(low / target - 1) <= abs(high / target - 1) else code + 1

    visited = sorted(search.cutoffs)
    for lower, upper in zip(visited, visited[1:]):
        if search.cutoffs[upper] <= search.cutoffs[lower]:
            search.problems.append(f"code {upper} reads {search.cutoffs[upper]:.6g} Hz, "
                                   f"not above code {lower} ({search.cutoffs[lower]:.6g} Hz)")
    if search.code in (0, CODES - 1):
        search.problems.append(f"the search ends on code {search.code}, so the range "
                               "has no step to spare")
    return search


def pin_levels(code, vdd):
    """T4 .. T0 of a code, in volts."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 .. {CODES - 1}")
    return [vdd * ((code >> bit) & 1) for bit in reversed(range(BITS))]


# ---- decks -----------------------------------------------------------------

def rewrite_header(header, temp, vdd):
    """The corner's header at another temperature and supply; its process and capacitor corner stay."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the corner's header holds no single .temp and "
                              ".param vdd= line to set the trim conditions with")
    return text


def circuit(bench_text):
    """The circuit of a bench deck, its trim pins on sources vt4 .. vt0 and no control block."""
    lines = bench_text.splitlines()[1:]
    kept = []
    inside = False
    for line in lines:
        if re.match(r"(?i)\s*\.control\b", line):
            inside = True
        elif re.match(r"(?i)\s*\.endc\b", line):
            inside = False
        elif not inside and not re.match(r"(?i)\s*(\.include\s+\S*cells/|\.end\s*$)", line):
            kept.append(line)
    text, count = re.subn(r"(?im)^(xdut\s.*\srange\s+\S+\s+)vdd\s+0\s+0\s+0\s+0(\s+biquad\s*)$",
                          r"\1t4 t3 t2 t1 t0\2", "\n".join(kept))
    if count != 1:
        raise SimulationError("the bench deck has no single xdut line at code 16 "
                              "(... range PD vdd 0 0 0 0 biquad)")
    pins = "\n".join(f"vt{bit} t{bit} 0 dc 0" for bit in reversed(range(BITS)))
    return f"{text}\n\n* trim code, set by alter\n{pins}\n"


def control_line(bench_text, command):
    """The first line of a bench's control block that starts with command."""
    match = re.search(rf"(?ims)^\.control\b.*?^(\s*{command}\s[^\n]*)", bench_text)
    if not match:
        raise SimulationError(f"the bench deck has no '{command}' line in its control block")
    return match[1].strip()


def tone(bench_text, source):
    """The sin arguments of a THD bench's input source, as a vector for alter."""
    match = re.search(rf"(?im)^{source}\s.*\bsin\(([^)]*)\)", bench_text)
    if not match:
        raise SimulationError(f"the THD deck has no sin() on {source}")
    return f"[ {match[1].strip()} ]"


# ---- one ngspice session -------------------------------------------------

class Session:
    """ngspice in pipe mode, fed one step at a time, so that the kit loads once."""

    def __init__(self, folder, name, deck):
        self.folder = folder
        self.name = name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        self.log = folder / f"{name}.log"
        self.handle = self.log.open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=self.handle,
                                        stderr=subprocess.STDOUT, text=True)
        self.steps = 0
        self.read = 0
        self.run(["set num_threads=1", f"source {name}.sp"])

    def run(self, commands):
        """Send commands and wait until ngspice has carried them out."""
        self.steps += 1
        marker = self.folder / f"{self.name}.step{self.steps}"
        marker.unlink(missing_ok=True)
        try:
            self.process.stdin.write("\n".join(commands + [f"echo done > {marker.name}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has stopped (log {self.log})") from None
        while not marker.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"{self.name}: ngspice stopped with exit status "
                                      f"{self.process.returncode} (log {self.log})")
            time.sleep(POLL_SECONDS)
        return self.check()

    def check(self):
        """The log written since the last step, which must hold no error."""
        self.handle.flush()
        text = self.log.read_text()
        found = ERROR.search(text, self.read)
        new = text[self.read:]
        self.read = len(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
            raise SimulationError(f"{self.name}: {line.strip()} (log {self.log})")
        return new

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            status = self.process.wait()
            if status != 0:
                raise SimulationError(f"{self.name}: ngspice ended with exit status {status}")
        self.handle.close()
        text = self.log.read_text()
        if ERROR.search(text, self.read):
            raise SimulationError(f"{self.name}: an error was logged at the end (log {self.log})")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


class Filter:
    """The filter of the ac bench in one session, set to a range and code by alter."""

    def __init__(self, folder, name, deck, vdd, ac_command):
        self.session = Session(folder, name, deck)
        self.vdd = vdd
        self.ac_command = ac_command

    def set(self, band, code):
        level = self.vdd * RANGES[band][0]
        pins = pin_levels(code, self.vdd)
        return [f"alter vrange dc={level:g}"] + [
            f"alter vt{bit} dc={value:g}" for bit, value in zip(reversed(range(BITS)), pins)]

    def cutoff(self, band, code, label):
        path = self.session.folder / f"{label}_{band}_{code}.raw"
        path.unlink(missing_ok=True)
        self.session.run(self.set(band, code) + [
            "destroy all", self.ac_command,
            f"write {path.name} v(outp) v(outn) v(srcp) v(srcn)"])
        if not path.exists():
            raise SimulationError(f"{path}: the session wrote no such file")
        fc, q = ac.measure(str(path))
        return fc, q

    def listings(self, band, code):
        """Saturation margins at 0 and +-150 mV differential DC, one a listing."""
        files = []
        for name, (plus, minus) in SAT_INPUTS.items():
            path = self.session.folder / f"sat_{name}.txt"
            path.unlink(missing_ok=True)
            self.session.run(self.set(band, code) + [
                "set altshow", f"alter vsrcp dc={plus:g}", f"alter vsrcn dc={minus:g}",
                "destroy all", "op",
                f'echo "{sat.BEGIN}" > {path.name}',
                f"show m : vds vdsat vgs id w l >> {path.name}",
                f'echo "{sat.END}" >> {path.name}'])
            files.append(path)
        self.session.run(["alter vsrcp dc=1.25", "alter vsrcn dc=1.25"])
        return files

    def power(self, band, code, bench_text):
        """power_uw as the power bench prints it, from its own control block less its save line."""
        block = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", bench_text)
        if not block:
            raise SimulationError("the power deck has no control block")
        lines = [line.strip() for line in block[1].splitlines()
                 if line.strip() and not re.match(r"(?i)\s*(\*|save\b)", line)]
        text = self.session.run(self.set(band, code) + ["destroy all"] + lines)
        values = re.findall(r"(?m)^power_uw = (\S+)\s*$", text)
        if not values:
            raise SimulationError(f"{self.session.name}: the power deck printed no power_uw")
        return float(values[-1])

    def distortion(self, band, code, bench_text, f0):
        path = self.session.folder / f"thd_{band}_{code}.raw"
        path.unlink(missing_ok=True)
        self.session.run(self.set(band, code) + [
            f"alter @vsrcp[sin] = {tone(bench_text, 'vsrcp')}",
            f"alter @vsrcn[sin] = {tone(bench_text, 'vsrcn')}",
            control_line(bench_text, "option"),
            "destroy all", control_line(bench_text, "tran"),
            "linearize v(outp) v(outn)",
            f"write {path.name} v(outp) v(outn)"])
        if not path.exists():
            raise SimulationError(f"{path}: the session wrote no such file")
        return thd.measure(str(path), f0, 9)["thd_db"]

    def close(self):
        self.session.close()

    def kill(self):
        self.session.kill()


# ---- the bench -------------------------------------------------------------

def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the trim bench runs under signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def deck(header, netlist, body):
    includes = [netlist, ROOT / "cells" / "biquad.spice", ROOT / "cells" / "biquad_core.spice"]
    lines = ["* trim search", header.rstrip()] + [f'.include "{path}"' for path in includes]
    return "\n".join(lines + [body, ".end", ""])


def search_codes(trim):
    """The search of both ranges in a session at the trim conditions."""
    searches = {}
    for band, (_, nominal, _) in RANGES.items():
        searches[band] = binary_search(lambda code, band=band: trim.cutoff(band, code, "search")[0],
                                       nominal)
    trim.close()

    for band, search in searches.items():
        visited = ", ".join(f"{code}: {fc / 1e3:.2f}" for code, fc in sorted(search.cutoffs.items()))
        print(f"# {band} range at {TRIM_TEMP} C and {TRIM_VDD} V, kHz by code: {visited}")
        for problem in search.problems:
            print(f"# {band} range: {problem}")
    return searches


def sweep_codes(corner, folder):
    """Cutoff of every code of both ranges at the corner, also as folder/sweep.csv."""
    figures = []
    rows = ["range,code,fc_khz"]
    for band in RANGES:
        for code in range(CODES):
            fc, _ = corner.cutoff(band, code, "sweep")
            figures.append((f"fc_{band}_code{code}_khz", fc / 1e3))
            rows.append(f"{band},{code},{fc / 1e3:.6g}")
    corner.close()
    (folder / "sweep.csv").write_text("\n".join(rows) + "\n")
    return figures


def held_figures(corner, searches):
    """Cutoff of each range at the searched code, at the corner's own conditions."""
    held = {band: corner.cutoff(band, search.code, "held")[0] for band, search in searches.items()}
    corner.close()
    figures = []
    for band, search in searches.items():
        figures += [(f"code_{band}", search.code),
                    (f"fc_trim_{band}_khz", search.cutoff / 1e3),
                    (f"fc_held_{band}_khz", held[band] / 1e3)]
    figures += [("trim_err_pct", searches[band].error_pct) for band in RANGES]
    figures += [("held_err_pct", (held[band] / RANGES[band][1] - 1) * 100) for band in RANGES]
    figures.append(("search_misses", sum(not search.converged for search in searches.values())))
    return figures


def coded_figures(corner, searches, skip):
    """Saturation margin, power and THD at the corner with each range at its searched code."""
    listings = corner.listings("1m", searches["1m"].code)
    power = corner.power("1m", searches["1m"].code, (ROOT / "benches" / "power.sp").read_text())
    distortion = {}
    for band, (_, nominal, thd_bench) in RANGES.items():
        text = (ROOT / "benches" / thd_bench).read_text()
        distortion[band] = corner.distortion(band, searches[band].code, text, nominal / 5)
    corner.close()

    figures = [(f"code_{band}", search.code) for band, search in searches.items()]
    for path in listings:
        kept, _, _ = sat.select(sat.parse(path.read_text(), str(path)), "m.xdut.", skip)
        device = sat.worst(kept)
        figures.append(("margin_mv", device.margin * 1e3))
        print(f"# worst device in {path.name}: {device.name}")
    figures += [("thd_db", distortion[band]) for band in RANGES]
    figures.append(("power_uw", power))
    return figures


def run(skip, mode):
    folder, header, netlist, vdd = environment()
    bench = (ROOT / "benches" / "ac.sp").read_text()
    body = circuit(bench)
    ac_command = control_line(bench, "ac")
    sessions = []

    def session(name, head, supply):
        opened = Filter(folder / name, name, deck(head, netlist, body), supply, ac_command)
        sessions.append(opened)
        return opened

    try:
        if mode == "sweep":
            return sweep_codes(session("sweep", header, vdd), folder)
        searches = search_codes(session("search", rewrite_header(header, TRIM_TEMP, TRIM_VDD), TRIM_VDD))
        corner = session("corner", header, vdd)
        if mode == "held":
            return held_figures(corner, searches)
        return coded_figures(corner, searches, skip)
    except BaseException:
        for opened in sessions:
            opened.kill()
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.trim", description=__doc__)
    parser.add_argument("--skip", action="append", default=[],
                        help="devices the saturation margin sets aside, as in the sat bench (repeatable)")
    parser.add_argument("--mode", choices=("held", "coded", "sweep"), default="held",
                        help="held: the searched codes and their cutoff at the corner; "
                             "coded: saturation, power and THD at the searched codes; "
                             "sweep: the cutoff of every code on both ranges at the corner")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        figures = run(args.skip, args.mode)
    except (SimulationError, MeasError, raw.RawError, sat.ListingError) as error:
        print(f"meas.trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
