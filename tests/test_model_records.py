import numpy as np
import pytest

from meas.common import MeasError
from model import records
from model.characterise import SimulationError

STEP = records.STEP["1m"]
COUNT = records.POINTS


def tone_spectrum(amplitudes, noise_rms=0.0, seed=1):
    """|rfft|/(N/2) of tones {bin: peak} plus white noise of the given rms."""
    time = np.arange(COUNT)
    signal = sum(peak * np.sin(2 * np.pi * bins * time / COUNT) for bins, peak in amplitudes.items())
    signal = signal + np.random.default_rng(seed).normal(0, noise_rms, COUNT) if noise_rms else signal
    return np.abs(np.fft.rfft(signal)) / (COUNT / 2)


def test_one_tone_thd_and_sndr():
    spectrum = tone_spectrum({257: 0.1, 514: 1e-4, 771: 1e-5})
    figures = records.spectrum_figures(spectrum, (257,), STEP, 1e6)
    expected = 10 * np.log10((1e-8 + 1e-10) / 1e-2)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=1e-3)


def test_two_tone_im3_is_per_tone():
    spectrum = tone_spectrum({251: 0.1, 263: 0.1, 239: 1e-4, 275: 2e-4})
    figures = records.spectrum_figures(spectrum, (251, 263), STEP, 1e6)
    assert figures["im3_dbc"] == pytest.approx(20 * np.log10(2e-4 / 0.1), abs=1e-6)


def test_noise_density_of_white_noise():
    rms = 1e-3
    spectrum = tone_spectrum({257: 0.1}, noise_rms=rms)
    figures = records.spectrum_figures(spectrum, (257,), STEP, 1e6)
    expected = np.sqrt(rms ** 2 * 2 * STEP) * 1e9
    assert figures["noise_nv_rthz"] == pytest.approx(expected, rel=0.05)


def test_noise_waveform_follows_its_density():
    frequency = np.logspace(2, 8, 61)
    density = 4e-14 * (1 + 1e4 / frequency)
    samples = records.noise_waveform(frequency, density, STEP, COUNT, seed=5)
    power = np.abs(np.fft.rfft(samples)) ** 2 * 2 * STEP / COUNT
    bins = np.fft.rfftfreq(COUNT, STEP)
    band = (bins > 1e5) & (bins < 1e6)
    assert np.mean(power[band]) == pytest.approx(4e-14 * (1 + 1e4 / 3e5), rel=0.1)
    again = records.noise_waveform(frequency, density, STEP, COUNT, seed=5)
    assert np.array_equal(samples, again)


def test_pwl_source_holds_every_sample():
    line = records.pwl_source("vnoise", "a", "b", 1e-9, np.arange(20) * 1e-3, 0.0)
    assert line.startswith("vnoise a b pwl(")
    assert line.count("e-") >= 20
    assert line.rstrip().endswith(")")


def test_tone_deck_sets_the_amplitude():
    body = records.tone_deck("1m", 150)
    assert "sin(1.25 150m 200k)" in body
    assert "sin(1.25 -150m 200k)" in body
    assert ".include" not in body


def test_spectrum_deck_adds_second_tone_and_noise():
    body = records.spectrum_deck("250k", (49e3, 51e3), np.zeros(10), 1e-4)
    assert "vsecondp secondp srcp sin(0 50m 51000)" in body
    body = records.spectrum_deck("1m", (200781.25, 205468.75), np.zeros(10), 1e-5)
    assert "sin(1.25 50m 200781.25)" in body and "sin(0 50m 205468.75)" in body
    assert "rinp noisyp inp 1k" in body
    assert "rinn secondn inn 1k" in body
    assert "vnoise noisyp secondp pwl(" in body
    assert "tran 1.953125e-08 " in body


def test_deck_without_its_sources_fails(monkeypatch):
    monkeypatch.setattr(records.characterise, "bench_body", lambda name: "tran 1n 1u 0 1n\n")
    with pytest.raises(SimulationError):
        records.tone_deck("1m", 50)
    with pytest.raises(SimulationError):
        records.spectrum_deck("1m", (200e3,), np.zeros(4), 1e-5)


def test_report_without_results_fails(tmp_path):
    with pytest.raises(OSError):
        records.report_thd(tmp_path)
    (tmp_path / "command.log").write_text("one_tone_1m_sndr_db = 49.0\n")
    with pytest.raises(MeasError, match="no figure"):
        records.report_spectra(tmp_path)


def test_report_thd_prints_the_differences(tmp_path, capsys):
    lines = ["range,amplitude_mv,source,thd_db"]
    lines += [f"{band},{amplitude},model,-60" for band in records.TONES
              for amplitude in records.MODEL_AMPLITUDES_MV]
    lines += [f"{band},{amplitude},extracted,-62" for band in records.TONES
              for amplitude in records.TRANSISTOR_AMPLITUDES_MV]
    (tmp_path / "thd_amplitude.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "command.log").write_text(
        "gm = 1.2e-05\na3 = -0.1\na5 = 0.2\na7 = -3\nctrans = -2.5e-14\nctrans_b2 = 75\n"
        "ctrans_b4 = 500\ngo = 1.7e-07\ncin = 4.9e-13\ncin_b2 = -0.39\ncin_b4 = -1.5\n"
        "cout = 9e-14\n")
    records.report_thd(tmp_path)
    table = capsys.readouterr().out
    assert "| 100 | -60.0 | -62.0 | +2.0 | -60.0 | -62.0 | +2.0 |" in table
    assert "| 10 | -60.0 |  |  | -60.0 |  |  |" in table
    assert "Gm 12 uS" in table
