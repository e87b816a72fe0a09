import numpy as np
import pytest

from meas.common import MeasError
from meas.sideband import sidebands

TONE = 0.1
LOWER_DB = -60.0
UPPER_DB = -66.0


def record(cycles=8, ripple=4, samples=256, lower_db=LOWER_DB, upper_db=UPPER_DB,
           extra=()):
    phase = 2 * np.pi * np.arange(samples) / samples
    signal = TONE * np.sin(cycles * phase) + 0.02
    signal += TONE * 10 ** (lower_db / 20) * np.sin((cycles - ripple) * phase + 0.7)
    signal += TONE * 10 ** (upper_db / 20) * np.cos((cycles + ripple) * phase - 0.3)
    for bin_number, level_db in extra:
        signal += TONE * 10 ** (level_db / 20) * np.sin(bin_number * phase)
    return signal


def times(count, step):
    return np.arange(count) * step


def test_known_sidebands():
    result = sidebands(record(), 8, 4)
    assert result["lower_dbc"] == pytest.approx(LOWER_DB, abs=1e-9)
    assert result["upper_dbc"] == pytest.approx(UPPER_DB, abs=1e-9)
    assert result["sideband_dbc"] == pytest.approx(LOWER_DB, abs=1e-9)


def test_worst_in_either_order():
    swapped = sidebands(record(lower_db=UPPER_DB, upper_db=LOWER_DB), 8, 4)
    assert swapped["lower_dbc"] == pytest.approx(UPPER_DB, abs=1e-9)
    assert swapped["upper_dbc"] == pytest.approx(LOWER_DB, abs=1e-9)
    assert swapped["sideband_dbc"] == pytest.approx(LOWER_DB, abs=1e-9)


def test_neighbouring_bins_do_not_count():
    # harmonics of the tone (bins 16, 24) and tones half a ripple off (6, 10, 14) stay out
    signal = record(extra=((16, -40.0), (24, -40.0), (6, -45.0), (10, -45.0), (14, -45.0)))
    result = sidebands(signal, 8, 4)
    assert result["lower_dbc"] == pytest.approx(LOWER_DB, abs=1e-9)
    assert result["upper_dbc"] == pytest.approx(UPPER_DB, abs=1e-9)


def test_clean_tone_reads_the_floor():
    phase = 2 * np.pi * np.arange(256) / 256
    result = sidebands(0.1 * np.sin(8 * phase), 8, 4)
    assert result["sideband_dbc"] < -250


def test_ripple_outside_the_tone():
    with pytest.raises(MeasError, match="between"):
        sidebands(record(), 8, 8)
    with pytest.raises(MeasError, match="between"):
        sidebands(record(), 8, 0)


def test_upper_sideband_above_nyquist():
    with pytest.raises(MeasError, match="Nyquist"):
        sidebands(record(cycles=8, ripple=4, samples=24), 8, 4)


def test_tone_not_largest():
    with pytest.raises(MeasError, match="largest"):
        sidebands(record(), 4, 2)


def test_cli_on_a_written_record(tmp_path, raw_writer, cli, read_figures):
    # ten 200 kHz periods and five of 100 kHz, 64 points a tone period, both ends kept
    step = 5e-6 / 64
    count = 10 * 64 + 1
    phase = 2 * np.pi * np.arange(count) / 64
    differential = (0.1 * np.sin(phase)
                    + 0.1 * 10 ** (LOWER_DB / 20) * np.sin(0.5 * phase)
                    + 0.1 * 10 ** (UPPER_DB / 20) * np.sin(1.5 * phase))
    raw_writer(tmp_path / "sideband.raw", {
        "time": times(count, step),
        "v(outp)": 1.25 + differential / 2,
        "v(outn)": 1.25 - differential / 2,
    })
    result = cli("sideband", "sideband.raw", "--f0", "200e3", "--fm", "100e3",
                 signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(read_figures(result.stdout))
    assert list(found) == ["sideband_dbc", "lower_dbc", "upper_dbc"]
    assert found["lower_dbc"] == pytest.approx(LOWER_DB, abs=0.01)
    assert found["upper_dbc"] == pytest.approx(UPPER_DB, abs=0.01)
    assert found["sideband_dbc"] == pytest.approx(LOWER_DB, abs=0.01)


def write_truncated(path, raw_writer):
    step = 5e-6 / 64
    count = 10 * 64 + 1
    raw_writer(path, {"time": times(count, step),
                      "v(outp)": np.zeros(count), "v(outn)": np.zeros(count)})
    blob = path.read_bytes()
    path.write_bytes(blob[:-1000])


@pytest.mark.parametrize("arguments, message", [
    (["absent.raw", "--f0", "200e3", "--fm", "100e3"], "cannot read"),
    (["truncated.raw", "--f0", "200e3", "--fm", "100e3"], "truncated"),
    (["partial.raw", "--f0", "200e3", "--fm", "100e3"], "whole number"),
    (["sideband.raw", "--f0", "200e3", "--fm", "30e3"], "whole number"),
    (["sideband.raw", "--f0", "200e3"], "--fm"),
    (["sideband.raw", "--f0", "200e3", "--fm=-100e3"], "positive"),
])
def test_cli_failures(tmp_path, raw_writer, cli, arguments, message):
    step = 5e-6 / 64
    count = 10 * 64 + 1
    phase = 2 * np.pi * np.arange(count) / 64
    raw_writer(tmp_path / "sideband.raw", {"time": times(count, step),
                                           "v(outp)": 0.05 * np.sin(phase),
                                           "v(outn)": -0.05 * np.sin(phase)})
    raw_writer(tmp_path / "partial.raw", {"time": times(count - 20, step),
                                          "v(outp)": np.zeros(count - 20),
                                          "v(outn)": np.zeros(count - 20)})
    write_truncated(tmp_path / "truncated.raw", raw_writer)
    result = cli("sideband", *arguments, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
