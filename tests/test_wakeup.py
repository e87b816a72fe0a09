import numpy as np
import pytest

from meas.common import MeasError
from meas.wakeup import wake_time

TIME = np.arange(0, 2481) * 25e-9  # 0 to 62 us
F0 = 200e3
VCM = 1.25
VDD = 1.8
AMPLITUDE = 0.1
# PD falls from 1.99 to 2.04 us and crosses half of VDD at 2.015 us
EDGE = 2.015e-6


def pd(rise=False):
    levels = [0.0, VDD] if rise else [VDD, 0.0]
    return np.interp(TIME, [0, 1.99e-6, 2.04e-6, 62e-6], [levels[0], levels[0], levels[1], levels[1]])


def tone(error=0.0, tau=1e-6, delay=0.0):
    """Final tone plus `error` (as a share of the amplitude) decaying from the edge."""
    wave = AMPLITUDE * np.sin(2 * np.pi * F0 * TIME + 0.3) + 2e-3
    after = np.clip(TIME - EDGE - delay, 0, None)
    envelope = np.where(TIME > EDGE + delay, error * AMPLITUDE * np.exp(-after / tau), 0)
    return np.where(TIME < EDGE, 0.0, wave + envelope)


def mode(step=0.0, tau=1e-6):
    after = np.clip(TIME - EDGE, 0, None)
    return VCM + np.where(TIME > EDGE, step * np.exp(-after / tau), 0)


def settles(share, tau):
    """Time for an error of `share` of the amplitude to fall to 0.1 dB."""
    return tau * np.log(share / (10 ** (0.1 / 20) - 1))


def test_tone_error_decay():
    # 50 % error with tau 2 us is within 0.1 dB after 2 us * ln(0.5 / 0.01158)
    seconds, edge = wake_time(TIME, pd(), tone(0.5, 2e-6), [mode(), mode()], F0, VCM)
    assert edge == pytest.approx(EDGE, abs=1e-12)
    assert seconds == pytest.approx(settles(0.5, 2e-6), abs=0.05e-6)
    assert seconds == pytest.approx(7.53e-6, abs=0.05e-6)


def test_tolerance_is_a_tenth_of_a_db():
    # a third harmonic is no part of the fitted tone: at 1.5 % of the amplitude
    # the output never settles, at 1.0 % it is settled from the edge
    harmonic = AMPLITUDE * np.sin(2 * np.pi * 3 * F0 * TIME) * (TIME > EDGE)
    with pytest.raises(MeasError, match="off their final state"):
        wake_time(TIME, pd(), tone() + 0.015 * harmonic, [mode(), mode()], F0, VCM)
    seconds, _ = wake_time(TIME, pd(), tone() + 0.010 * harmonic, [mode(), mode()], F0, VCM)
    assert seconds == pytest.approx(0, abs=0.03e-6)


def test_common_mode_tolerance():
    # 0.5 V back to VCM with tau 3 us: 3 us * ln(50) = 11.7 us, from above or below
    for sign in (1, -1):
        seconds, _ = wake_time(TIME, pd(), tone(), [mode(sign * 0.5, 3e-6), mode()], F0, VCM)
        assert seconds == pytest.approx(3e-6 * np.log(50), abs=0.05e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_later_of_tone_and_common_mode_wins(order):
    # tone at 7.5 us, node 1 at 11.7 us, output common mode at 4.6 us
    slow, fast = mode(0.5, 3e-6), mode(0.1, 1e-6)
    modes = [slow, fast] if order == 0 else [fast, slow]
    seconds, _ = wake_time(TIME, pd(), tone(0.5, 2e-6), modes, F0, VCM)
    assert seconds == pytest.approx(3e-6 * np.log(50), abs=0.05e-6)
    # and the tone when it is the slower one
    seconds, _ = wake_time(TIME, pd(), tone(0.5, 4e-6), modes[::-1], F0, VCM)
    assert seconds == pytest.approx(settles(0.5, 4e-6), abs=0.05e-6)


def test_common_mode_off_vcm_at_the_end_fails():
    with pytest.raises(MeasError, match="off their final state"):
        wake_time(TIME, pd(), tone(), [mode() + 12e-3, mode()], F0, VCM)


def test_final_offset_and_phase_are_fitted():
    # a steady differential offset and any phase are part of the final tone
    wave = tone() + 30e-3 * (TIME > EDGE)
    seconds, _ = wake_time(TIME, pd(), wave, [mode(), mode()], F0, VCM)
    assert seconds == pytest.approx(0, abs=0.03e-6)


def test_rising_pd_fails():
    with pytest.raises(MeasError, match="not high from the start|never falls"):
        wake_time(TIME, pd(rise=True), tone(), [mode(), mode()], F0, VCM)


def test_pd_that_never_moves_fails():
    with pytest.raises(MeasError, match="never moves"):
        wake_time(TIME, np.full_like(TIME, VDD), tone(), [mode(), mode()], F0, VCM)


def test_no_tone_fails():
    with pytest.raises(MeasError, match="no 200000 Hz tone"):
        wake_time(TIME, pd(), np.zeros_like(TIME), [mode(), mode()], F0, VCM)


def test_short_record_fails():
    with pytest.raises(MeasError, match="shorter than 4 periods"):
        wake_time(TIME, pd(), tone(), [mode(), mode()], 50e3, VCM)


def write(raw_writer, path, wave=None, node=None, drop=None):
    wave = tone(0.5, 2e-6) if wave is None else wave
    node = mode(0.5, 3e-6) if node is None else node
    vectors = {"time": TIME, "v(outp)": VCM + wave / 2, "v(outn)": VCM - wave / 2,
               "v(pd)": pd(), "v(xdut.xcore.n1p)": node, "v(xdut.xcore.n1n)": node}
    if drop:
        del vectors[drop]
    return raw_writer(path, vectors, kinds={"time": "time"})


def test_cli_prints_each_range(tmp_path, cli, raw_writer, read_figures):
    write(raw_writer, tmp_path / "one.raw")
    write(raw_writer, tmp_path / "two.raw", wave=tone(0.5, 4e-6), node=mode())
    result = cli("wakeup", "one.raw:200e3", "two.raw:200e3", "--vcm", "1.25", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict()
    for name, value in read_figures(result.stdout):
        found.setdefault(name, []).append(value)
    assert found["wake_us"] == pytest.approx([3e6 * 1e-6 * np.log(50), settles(0.5, 4e-6) * 1e6],
                                             abs=0.05)
    # the nodes sit exactly at VCM and still before the edge
    assert found["held_drift_mv"] == pytest.approx([0, 0], abs=1e-9)
    assert found["held_offset_mv"] == pytest.approx([0, 0], abs=1e-9)


def test_cli_held_offset(tmp_path, cli, raw_writer, read_figures):
    node = mode() + np.where(TIME < EDGE, 4e-3, 0)
    write(raw_writer, tmp_path / "held.raw", node=node)
    result = cli("wakeup", "held.raw:200e3", "--vcm", "1.25", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(read_figures(result.stdout))
    assert found["held_offset_mv"] == pytest.approx(4.0, abs=1e-6)
    assert found["held_drift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("drop", ["v(pd)", "v(outn)", "v(xdut.xcore.n1p)"])
def test_cli_missing_vector_fails(tmp_path, cli, raw_writer, drop):
    write(raw_writer, tmp_path / "part.raw", drop=drop)
    result = cli("wakeup", "part.raw:200e3", "--vcm", "1.25", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert drop.split(".")[-1].rstrip(")") in result.stderr


def test_cli_truncated_file_fails(tmp_path, cli, raw_writer):
    path = write(raw_writer, tmp_path / "whole.raw")
    blob = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:len(blob) // 2])
    result = cli("wakeup", "cut.raw:200e3", "--vcm", "1.25", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_nan_fails(tmp_path, cli, raw_writer):
    wave = tone(0.5, 2e-6)
    wave[1000] = np.nan
    write(raw_writer, tmp_path / "nan.raw", wave=wave)
    result = cli("wakeup", "nan.raw:200e3", "--vcm", "1.25", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "NaN" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["absent.raw:200e3", "--vcm", "1.25"], "cannot read"),
    (["one.raw", "--vcm", "1.25"], "FILE:F0"),
    (["one.raw:-1", "--vcm", "1.25"], "positive"),
])
def test_cli_bad_arguments_fail(tmp_path, cli, raw_writer, arguments, message):
    write(raw_writer, tmp_path / "one.raw")
    result = cli("wakeup", *arguments, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
