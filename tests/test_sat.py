import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import sat

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sat"


def load(name):
    return sat.parse((CASES / name).read_text(), name)


def run_cli(*args, signoff_dir=CASES):
    env = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run([sys.executable, "-m", "meas.sat", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# worst device, in either order and of either type

def test_worst_listed_first_is_a_pfet():
    device = sat.worst(load("worst_first.txt"))
    assert device.name.startswith("m.xdut.xcore.xgm1.xota.xmc1.")
    assert device.margin == pytest.approx(0.0425, abs=1e-9)


def test_worst_listed_last_is_an_nfet():
    device = sat.worst(load("worst_last.txt"))
    assert device.name.startswith("m.xdut.xcore.xgm2.xota.xm2.")
    assert device.margin == pytest.approx(0.0123, abs=1e-9)


def test_reversed_device_uses_the_magnitude_of_vds():
    devices = {d.name.split(".")[5]: d for d in load("reversed.txt")}
    assert devices["xm9"].margin == pytest.approx(0.220, abs=1e-9)
    assert sat.worst(devices.values()).name.split(".")[5] == "xmt"


# devices outside the IP and the bank switches

def test_bench_devices_and_switches_set_aside():
    devices = load("bench_and_switch.txt")
    kept, named, tied = sat.select(devices, "m.xdut.", [".xbank"])
    assert [d.name.split(".")[3] for d in kept] == ["xbias"]
    assert (named, tied) == (2, 1)
    assert sat.worst(kept).margin == pytest.approx(0.620, abs=1e-9)


def test_a_device_in_triode_is_not_taken_for_a_capacitor():
    device = sat.Device("m.xdut.xcore.xgm1.xota.xmt.msky130_fd_pr__nfet_01v8",
                        values={"vds": 0.0, "vdsat": 0.1, "vgs": 0.8, "id": 1e-6})
    kept, _, tied = sat.select([device])
    assert (kept, tied) == ([device], 0)


def test_without_the_filters_the_switch_and_mirror_are_worst():
    devices = load("bench_and_switch.txt")
    kept, _, _ = sat.select(devices, "m.xdut.")
    assert ".xbank2." in sat.worst(kept).name
    everything, _, _ = sat.select(devices, "")
    assert sat.worst(everything).name.startswith("m.xmro.")


# command line

def test_cli_prints_one_margin_per_listing_in_order():
    result = run_cli("worst_first.txt", "worst_last.txt", "bench_and_switch.txt",
                     "--skip", ".xbank")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if "=" in line]
    assert figures == ["margin_mv = 42.50", "margin_mv = 12.30", "margin_mv = 620.00"]
    worst_lines = [line for line in result.stdout.splitlines() if line.startswith("# worst device")]
    assert len(worst_lines) == 3
    assert ".xgm2.xota.xm2." in worst_lines[1]


BAD = ["truncated.txt", "missing_vdsat.txt", "garbled.txt", "not_a_number.txt", "empty.txt",
       "no_listing.txt"]


@pytest.mark.parametrize("name", BAD + ["missing.txt"])
def test_cli_fails_without_a_figure(name):
    result = run_cli("worst_first.txt", name)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
    assert name in result.stderr


def test_cli_fails_when_every_device_is_set_aside():
    result = run_cli("bench_and_switch.txt", "--skip", ".xbank", "--skip", ".xbias")
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


@pytest.mark.parametrize("name", BAD)
def test_parse_rejects_bad_listings(name):
    with pytest.raises(sat.ListingError):
        load(name)


def test_an_extracted_dummy_with_rounding_is_set_aside():
    dummy = sat.Device("m.xdut.xcore.xgm4.x57.msky130_fd_pr__pfet_01v8_lvt",
                       values={"vds": -2.22045e-16, "vdsat": 0.0351, "vgs": 0.0, "id": 4.03588e-26})
    kept, _, tied = sat.select([dummy])
    assert (kept, tied) == ([], 1)


def test_an_off_device_with_leakage_is_kept():
    device = sat.Device("m.xdut.xcore.xgm1.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt",
                        values={"vds": 0.4, "vdsat": 0.05, "vgs": 0.0, "id": 1e-12})
    kept, _, tied = sat.select([device])
    assert (kept, tied) == ([device], 0)


# switches set aside by block, model and size, which survive extraction

def names(devices):
    return sorted(d.name.split(".")[-2] for d in devices)


def test_a_sized_pattern_sets_aside_schematic_and_extracted_switches():
    kept, named, _ = sat.select(load("sized.txt"), "m.xdut.", [".xbias.:nfet_01v8:1:1"])
    assert named == 2
    assert names(kept) == ["x18", "x19", "x20", "x40"]


def test_a_sized_pattern_keeps_the_model_apart_from_its_lvt_twin():
    kept, named, _ = sat.select(load("sized.txt"), "m.xdut.", [".xbias.:pfet_01v8_lvt:8:0.75"])
    assert named == 1
    assert "x19" not in names(kept) and "x20" in names(kept)


def test_sizes_agree_within_one_percent():
    _, named, _ = sat.select(load("sized.txt"), "m.xdut.", [".xbias.:pfet_01v8:8:0.75"])
    assert named == 1
    _, named, _ = sat.select(load("sized.txt"), "m.xdut.", [".xbias.:nfet_01v8:1.25:8"])
    assert named == 0


def test_name_and_sized_patterns_combine():
    kept, named, _ = sat.select(load("sized.txt"), "m.xdut.",
                                [".xgm1.", ".xbias.:nfet_01v8:1:1"])
    assert named == 3
    assert names(kept) == ["x18", "x19", "x20"]


def test_a_sized_pattern_needs_sizes_in_the_listing():
    with pytest.raises(sat.ListingError, match="lists no w"):
        sat.select(load("bench_and_switch.txt"), "m.xdut.", [".xbias.:nfet_01v8:1:8"])


@pytest.mark.parametrize("text", [".xbias.:nfet_01v8:1", ":nfet_01v8:1:1", ".xbias.:nfet_01v8:w:1",
                                  ".xbias.:nfet_01v8:0:1"])
def test_a_malformed_sized_pattern_is_refused(text):
    with pytest.raises(sat.ListingError):
        sat.Pattern.read(text)


def test_cli_counts_the_sized_switches_and_fails_without_sizes():
    result = run_cli("sized.txt", "--skip", ".xbias.:nfet_01v8:1:1")
    assert result.returncode == 0, result.stderr
    assert "2 set aside by name or size" in result.stdout
    result = run_cli("bench_and_switch.txt", "--skip", ".xbias.:nfet_01v8:1:8")
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
