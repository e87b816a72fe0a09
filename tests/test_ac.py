import numpy as np
import pytest

from meas.ac import cutoff_hz, fit_lowpass, lowpass
from meas.common import MeasError

SWEEP = np.logspace(3, 8, 251)


def butterworth(frequency, fc):
    s = 1j * frequency / fc
    return 1 / (s * s + np.sqrt(2) * s + 1)


def biquad(frequency, f0, q, gain=1.0):
    return lowpass(2 * np.pi * frequency, gain, 2 * np.pi * f0, q, 0.0)


def cutoff_by_hand(f0, q):
    # |H|^2 = 1/2 is a quadratic in x = (f/f0)^2
    b = 2 - 1 / q ** 2
    return f0 * np.sqrt((b + np.sqrt(b * b + 4)) / 2)


def ac_record(path, raw_writer, response, frequency=SWEEP, source=1.0):
    """AC raw file of the bench's four vectors, with v(srcp) - v(srcn) = source."""
    output = response * source
    return raw_writer(path, {"frequency": frequency.astype(complex),
                             "v(outp)": output / 2, "v(outn)": -output / 2,
                             "v(srcp)": np.full(len(frequency), source / 2, complex),
                             "v(srcn)": np.full(len(frequency), -source / 2, complex)},
                      kinds={"frequency": "frequency"}, plotname="AC Analysis")


# cutoff

def test_butterworth_on_a_fine_grid():
    frequency = np.logspace(3, 8, 501)
    response = 3.0 * butterworth(frequency, 412e3)
    assert cutoff_hz(frequency, response) == pytest.approx(412e3, rel=2e-4)


def test_log_log_interpolation_between_far_points():
    # flat to 100 kHz, then falling as 1/f^2: the half-power point is 100 kHz * 2^(1/4)
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    response = np.minimum(1, (1e5 / frequency) ** 2)
    assert cutoff_hz(frequency, response) == pytest.approx(1e5 * 2 ** 0.25, rel=1e-12)


def test_highpass_fails():
    frequency = np.logspace(3, 8, 501)
    s = 1j * frequency / 1e6
    with pytest.raises(MeasError, match="not flat"):
        cutoff_hz(frequency, s * s * butterworth(frequency, 1e6))


def test_no_crossing_fails():
    frequency = np.logspace(3, 5, 101)
    with pytest.raises(MeasError, match="never falls"):
        cutoff_hz(frequency, butterworth(frequency, 1e6))


# Q fit

@pytest.mark.parametrize("f0, q", [(1e6, 0.7071), (250e3, 0.5), (250e3, 2.0),
                                   (40e3, 0.3)])
def test_fit_finds_a_known_biquad(f0, q):
    response = biquad(SWEEP, f0, q, gain=0.98)
    fc = cutoff_hz(SWEEP, response)
    assert fc == pytest.approx(cutoff_by_hand(f0, q), rel=1e-2)
    fitted_f0, fitted_q = fit_lowpass(SWEEP, response, fc)
    assert fitted_f0 == pytest.approx(f0, rel=1e-4)
    assert fitted_q == pytest.approx(q, rel=1e-4)


@pytest.mark.parametrize("parasitic", [
    lambda frequency: 1 / (1 + 1j * frequency / 20e6),
    lambda frequency: (1 + 1j * frequency / 30e6) / (1 + 1j * frequency / 15e6),
])
def test_parasitics_far_above_fc_leave_q(parasitic):
    # A plain biquad fit would read the 20 MHz pole as Q = 0.683.
    response = biquad(SWEEP, 1e6, 0.7071) * parasitic(SWEEP)
    fc = cutoff_hz(SWEEP, response)
    fitted_f0, fitted_q = fit_lowpass(SWEEP, response, fc)
    assert fitted_q == pytest.approx(0.7071, rel=3e-3)
    assert fitted_f0 == pytest.approx(1e6, rel=5e-3)


def test_third_order_response_fails():
    s = 1j * SWEEP / 1e6
    response = 1 / ((1 + s) * (1 + s + s * s))
    with pytest.raises(MeasError, match="misses the response|not a damped"):
        fit_lowpass(SWEEP, response, cutoff_hz(SWEEP, response))


def test_inverted_output_fails():
    response = -biquad(SWEEP, 1e6, 0.7071)
    with pytest.raises(MeasError, match="inverted"):
        fit_lowpass(SWEEP, response, cutoff_hz(SWEEP, response))


def test_sweep_short_of_the_fit_band_fails():
    frequency = np.logspace(3, np.log10(1.5e6), 120)
    response = biquad(frequency, 1e6, 0.7071)
    with pytest.raises(MeasError, match="does not span"):
        fit_lowpass(frequency, response, cutoff_hz(frequency, response))


# command line

def test_cli_prints_cutoff_and_q_of_each_range(tmp_path, cli, read_figures,
                                               raw_writer):
    ac_record(tmp_path / "ac_1m.raw", raw_writer, biquad(SWEEP, 1e6, 0.7071))
    ac_record(tmp_path / "ac_250k.raw", raw_writer,
              biquad(SWEEP, 250e3, 0.6, gain=0.99), source=2.0)
    result = cli("ac", "ac_1m.raw:1m", "ac_250k.raw:250k", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = read_figures(result.stdout)
    assert [name for name, _ in found] == ["fc_1m_khz", "q_1m",
                                           "fc_250k_khz", "q_250k"]
    assert found[0][1] == pytest.approx(1000, rel=1e-3)
    assert found[1][1] == pytest.approx(0.7071, rel=1e-4)
    assert found[2][1] == pytest.approx(cutoff_by_hand(250e3, 0.6) / 1e3, rel=1e-3)
    assert found[3][1] == pytest.approx(0.6, rel=1e-4)


def test_cli_truncated_record_fails(tmp_path, cli, raw_writer):
    path = ac_record(tmp_path / "ac_1m.raw", raw_writer, biquad(SWEEP, 1e6, 0.7071))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 500])
    result = cli("ac", "ac_1m.raw:1m", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_cli_nan_in_output_fails(tmp_path, cli, raw_writer):
    response = biquad(SWEEP, 1e6, 0.7071)
    response[100] = np.nan
    ac_record(tmp_path / "ac_1m.raw", raw_writer, response)
    result = cli("ac", "ac_1m.raw:1m", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "NaN" in result.stderr


def test_cli_dead_source_fails(tmp_path, cli, raw_writer):
    output = biquad(SWEEP, 1e6, 0.7071)
    raw_writer(tmp_path / "ac_1m.raw",
               {"frequency": SWEEP.astype(complex), "v(outp)": output / 2,
                "v(outn)": -output / 2, "v(srcp)": np.zeros(len(SWEEP), complex),
                "v(srcn)": np.zeros(len(SWEEP), complex)},
               kinds={"frequency": "frequency"}, plotname="AC Analysis")
    result = cli("ac", "ac_1m.raw:1m", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(srcp) - v(srcn) is zero" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["ac_1m.raw:1m"], "v(srcp)"),
    (["ac_highpass.raw:1m"], "not flat"),
    (["ac_short.raw:1m"], "never falls"),
    (["function.raw:1m"], "frequency"),
    (["missing.raw:1m"], "cannot read"),
    (["ac_1m.raw"], "FILE:RANGE"),
    (["ac_1m.raw:1 m"], "range name"),
])
def test_cli_failures(cases, cli, arguments, message):
    result = cli("ac", *arguments, signoff_dir=cases)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
