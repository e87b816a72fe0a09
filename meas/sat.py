"""Least saturation margin, |Vds| - Vdsat, over the MOS devices of ngspice `show` listings."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field

from meas import common

BEGIN = "* listing begin"
END = "* listing end"

# below any real bias: 1 nV across the channel, 1 fA through it
TIED_VDS = 1e-9
TIED_ID = 1e-15

HEADER = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+=\s+(\S+)$")
VALUE = re.compile(r"^\s+([a-z_]\w*)\s+(\S+)$", re.IGNORECASE)


class ListingError(Exception):
    pass


# A device model from the kit, as the last part of a listed name ends.
KIT_MODEL = re.compile(r"\.msky130_fd_pr__(\w+)$")

# sizes agree within this fraction, as LVS matches them
SIZE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Pattern:
    """A --skip text: a name fragment, or SCOPE:MODEL:W:L with W and L in um.

    Extraction renumbers the devices of a drawn block, so a switch keeps only
    the block it sits in, its model and its size. The sized form sets aside a
    device whose name contains SCOPE and whose model and size are MODEL, W
    and L, which needs w and l in the listing.
    """
    text: str
    model: str = ""
    w: float = 0.0
    l: float = 0.0

    @classmethod
    def read(cls, text):
        parts = text.split(":")
        if len(parts) == 1:
            return cls(text.lower())
        if len(parts) != 4 or not parts[0] or not parts[1]:
            raise ListingError(f"--skip {text!r}: expected a name fragment or SCOPE:MODEL:W:L")
        try:
            w, l = float(parts[2]), float(parts[3])
        except ValueError:
            raise ListingError(f"--skip {text!r}: W and L must be numbers in um") from None
        if not (w > 0 and l > 0):
            raise ListingError(f"--skip {text!r}: W and L must be positive")
        return cls(parts[0].lower(), parts[1].lower(), w, l)

    def matches(self, device):
        if self.text not in device.name:
            return False
        if not self.model:
            return True
        model = KIT_MODEL.search(device.name)
        if not model or model.group(1) != self.model:
            return False
        missing = [key for key in ("w", "l") if key not in device.values]
        if missing:
            raise ListingError(f"{device.name} lists no {' or '.join(missing)}, which --skip "
                               f"{self.text}:{self.model}:{self.w:g}:{self.l:g} needs "
                               "(show m : ... w l)")
        return all(math.isclose(device.values[key] * 1e6, want, rel_tol=SIZE_TOLERANCE)
                   for key, want in (("w", self.w), ("l", self.l)))


@dataclass
class Device:
    name: str
    model: str = ""
    values: dict = field(default_factory=dict)

    @property
    def margin(self):
        # BSIM4 reports vds and vdsat multiplied by the device type, so a
        # pfet in normal use shows both positive. A device whose drain and
        # source sit the other way round shows a negative vds while vdsat
        # belongs to the swapped device, hence the magnitude.
        return abs(self.values["vds"]) - self.values["vdsat"]


def parse(text, source="listing"):
    lines = text.splitlines()
    begins = [n for n, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [n for n, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1:
        raise ListingError(f"{source}: expected one '{BEGIN}' line, found {len(begins)}")
    if len(ends) != 1 or ends[0] < begins[0]:
        raise ListingError(f"{source}: listing has no '{END}' line after its start (truncated?)")

    devices = []
    names = set()
    for number in range(begins[0] + 1, ends[0]):
        line = lines[number]
        where = f"{source}:{number + 1}"

        header = HEADER.match(line)
        if header:
            name = header.group(1).lower()
            if name in names:
                raise ListingError(f"{where}: device {name} listed twice")
            names.add(name)
            devices.append(Device(name))
            continue

        if not devices:
            raise ListingError(f"{where}: line before the first device: {line!r}")
        device = devices[-1]

        model = MODEL.match(line)
        if model:
            device.model = model.group(1)
            continue

        value = VALUE.match(line)
        if not value:
            raise ListingError(f"{where}: unreadable line: {line!r}")
        key = value.group(1).lower()
        try:
            number_value = float(value.group(2))
        except ValueError:
            raise ListingError(f"{where}: {key} is not a number: {value.group(2)!r}") from None
        if not math.isfinite(number_value):
            raise ListingError(f"{where}: {key} of {device.name} is {value.group(2)}")
        if key in device.values:
            raise ListingError(f"{where}: {key} given twice for {device.name}")
        device.values[key] = number_value

    if not devices:
        raise ListingError(f"{source}: listing holds no device")
    for device in devices:
        missing = [key for key in ("vds", "vdsat", "id") if key not in device.values]
        if missing:
            raise ListingError(f"{source}: {device.name} lacks {', '.join(missing)}")
    return devices


def select(devices, under="m.xdut.", skip=()):
    """Devices whose name starts with `under`, less those set aside.

    Returns the kept devices and the number set aside by a `skip` pattern
    (see Pattern) and as MOS capacitors or dummies (a drain tied to its own
    source). An extracted dummy reads a few 1e-16 V and 1e-26 A rather than
    zero, so anything under TIED_VDS and TIED_ID counts as tied.
    """
    patterns = [s if isinstance(s, Pattern) else Pattern.read(s) for s in skip]
    chosen = [d for d in devices if d.name.startswith(under.lower())]
    named = [d for d in chosen if any(p.matches(d) for p in patterns)]
    rest = [d for d in chosen if d not in named]
    tied = [d for d in rest
            if abs(d.values["vds"]) < TIED_VDS and abs(d.values["id"]) < TIED_ID]
    kept = [d for d in rest if d not in tied]
    return kept, len(named), len(tied)


def worst(devices):
    if not devices:
        raise ListingError("no device left to judge")
    return min(devices, key=lambda d: d.margin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sat", description=__doc__)
    parser.add_argument("listings", nargs="+", help="files written by the deck, one an operating point")
    parser.add_argument("--under", default="m.xdut.",
                        help="judge only devices whose name starts so (default: m.xdut.)")
    parser.add_argument("--skip", action="append", default=[],
                        help="set aside devices whose name contains this text, or, as "
                             "SCOPE:MODEL:W:L (um), those under SCOPE of that model and size, "
                             "which survive extraction (repeatable)")
    args = parser.parse_args(argv)

    # read and judge every listing before printing a figure
    results = []
    try:
        for path in args.listings:
            try:
                with open(common.resolve(path)) as handle:
                    text = handle.read()
            except OSError as error:
                raise ListingError(f"{path}: {error.strerror}") from None
            kept, named, tied = select(parse(text, path), args.under, args.skip)
            if not kept:
                raise ListingError(f"{path}: no device under {args.under} is left to judge")
            results.append((path, worst(kept), len(kept), named, tied))
    except ListingError as error:
        print(f"meas.sat: {error}", file=sys.stderr)
        return 1

    for path, device, count, named, tied in results:
        print(f"margin_mv = {device.margin * 1e3:.2f}")
        print(f"# worst device in {path}: {device.name}, vds {device.values['vds']:.4f} V, "
              f"vdsat {device.values['vdsat']:.4f} V")
        print(f"# {count} devices judged, {named} set aside by name or size, {tied} with drain on source")
    return 0


if __name__ == "__main__":
    sys.exit(main())
