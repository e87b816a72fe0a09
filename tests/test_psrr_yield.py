import csv
import subprocess
import sys
from pathlib import Path

import pytest

from meas.common import MeasError
from meas.psrr_yield import read_samples, summary, worst

ROOT = Path(__file__).resolve().parent.parent
RANGES = ["1 MHz", "250 kHz"]

# (1 MHz, 250 kHz) for samples 1 to 5 at two corners
TT = [(62.0, 61.0), (55.0, 56.0), (49.0, 48.5), (40.0, 39.9), (70.0, 71.0)]
SS_HOT = [(52.0, 50.5), (44.0, 45.0), (60.0, 58.0), (38.5, 41.0), (47.0, 46.0)]


def values_csv(path, corners, extra=()):
    """A values.csv as signoff sim writes it, with the plain and stretch rows around the samples."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for corner in corners:
            writer.writerow(["psrr", corner, "65.9", "dB", "schematic"])
            writer.writerow(["psrr", corner, "65.4", "dB", "schematic"])
        for row in ("psrr_mismatch", "psrr_mismatch_stretch"):
            for corner, samples in corners.items():
                for number, figures in enumerate(samples, start=1):
                    for value in figures:
                        writer.writerow([row, f"{corner} sample {number}", value, "dB", "schematic"])
        for line in extra:
            writer.writerow(line)
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.psrr_yield", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_samples_by_range(tmp_path):
    corners = read_samples(values_csv(tmp_path / "values.csv", {"tt": TT, "ss_hot": SS_HOT}),
                           "psrr_mismatch", RANGES)
    assert list(corners) == ["tt", "ss_hot"]
    assert corners["tt"][4] == [40.0, 39.9]
    assert corners["ss_hot"][1] == [52.0, 50.5]


def test_yield_counts_a_figure_on_the_limit_as_met():
    one_mhz, two_fifty = summary(dict(enumerate(TT, start=1)), [40.0, 50.0])
    # 40.0 is met at 40 dB, 39.9 is not
    assert one_mhz["passed"] == [5, 3]
    assert two_fifty["passed"] == [4, 3]
    assert one_mhz["least"] == 40.0 and one_mhz["least_sample"] == 4
    assert two_fifty["least"] == 39.9 and two_fifty["least_sample"] == 4
    assert one_mhz["greatest"] == 70.0
    assert one_mhz["mean"] == pytest.approx(55.2)
    assert one_mhz["sigma"] == pytest.approx(11.5629, abs=1e-4)


def test_worst_over_corners_and_ranges(tmp_path):
    corners = read_samples(values_csv(tmp_path / "values.csv", {"tt": TT, "ss_hot": SS_HOT}),
                           "psrr_mismatch", RANGES)
    assert worst(corners) == ("ss_hot", 4, 38.5)


def test_a_sample_short_of_a_range_fails(tmp_path):
    path = values_csv(tmp_path / "values.csv", {"tt": TT},
                      extra=[["psrr_mismatch", "tt sample 6", "50.0", "dB", "schematic"]])
    with pytest.raises(MeasError, match="tt sample 6 has 1 figures, expected 2"):
        read_samples(path, "psrr_mismatch", RANGES)


def test_a_row_without_samples_fails(tmp_path):
    with pytest.raises(MeasError, match="not a sample"):
        read_samples(values_csv(tmp_path / "values.csv", {"tt": TT}), "psrr", RANGES)


def test_an_absent_row_fails(tmp_path):
    with pytest.raises(MeasError, match="no values of row"):
        read_samples(values_csv(tmp_path / "values.csv", {"tt": TT}), "noise", RANGES)


def test_cli_table_and_csv(tmp_path):
    first = values_csv(tmp_path / "tt.csv", {"tt": TT})
    second = values_csv(tmp_path / "ss_hot.csv", {"ss_hot": SS_HOT})
    result = run_cli(first, second, "--samples", 5, "--limits", "40,50",
                     "--csv", tmp_path / "samples.csv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("| Corner | Range | Samples | Yield at 40 dB | Yield at 50 dB |")
    assert lines[2].startswith("| tt | 1 MHz | 5 | 5/5 (100.0 %) | 3/5 (60.0 %) | 40.00 | 4 |")
    assert lines[5].startswith("| ss_hot | 250 kHz | 5 | 5/5 (100.0 %) | 2/5 (40.0 %) | 41.00 | 4 |")
    with open(tmp_path / "samples.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["corner", "sample", "psrr_1mhz_db", "psrr_250khz_db"]
    assert rows[4] == ["tt", "4", "40", "39.9"]
    assert len(rows) == 11


def test_cli_worst(tmp_path):
    result = run_cli(values_csv(tmp_path / "values.csv", {"tt": TT, "ss_hot": SS_HOT}),
                     "--worst")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ss_hot", "4", "38.5"]


@pytest.mark.parametrize("arguments, message", [
    (["--samples", 6, "--limits", "40"], "tt holds 5 samples, not samples 1 to 6"),
    (["--limits", "40,fifty"], "not a list of numbers"),
])
def test_cli_failures(tmp_path, arguments, message):
    result = run_cli(values_csv(tmp_path / "values.csv", {"tt": TT}), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_same_corner_twice_fails(tmp_path):
    path = values_csv(tmp_path / "values.csv", {"tt": TT})
    result = run_cli(path, path, "--limits", "40")
    assert result.returncode != 0
    assert "already" in result.stderr


def test_cli_absent_file(tmp_path):
    result = run_cli(tmp_path / "values.csv", "--limits", "40")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
