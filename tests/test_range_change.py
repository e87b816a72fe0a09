import numpy as np
import pytest

from meas.common import MeasError
from meas.range_change import recoveries

TIME = np.arange(0, 3001) * 0.1e-6  # 0 to 300 us
VCM = 1.25
VDD = 1.8
# edges fall between samples, so no sample sits on a crossing
UP, DOWN = 60.05e-6, 200.05e-6
# the nodes jump at the first sample after a crossing
LAG = 0.05e-6


def control(edges=((UP, 1), (DOWN, 0)), edge=10e-9):
    """RANGE with edges of `edge` seconds, the crossing in each edge's middle."""
    times, levels = [0.0], [0.0]
    for at, level in edges:
        times += [at - edge / 2, at + edge / 2]
        levels += [levels[-1], level * VDD]
    return np.interp(TIME, times, levels)


def recovery(step, tau, at, final=VCM):
    """Common mode that jumps by `step` at the first sample after `at` and
    returns to `final` with time constant tau."""
    first = TIME[np.searchsorted(TIME, at)]
    after = np.clip(TIME - first, 0, None)
    return np.where(TIME < at, final, final + step * np.exp(-after / tau))


def pair(mode):
    return mode, mode.copy()


def flat():
    return pair(np.full_like(TIME, VCM))


def test_exponential_recovery_each_direction():
    # -1 V with tau 5 us is back within 10 mV after 5 us * ln(100) = 23.0 us
    mode = recovery(-1.0, 5e-6, UP) + recovery(-20e-3, 2e-6, DOWN) - VCM
    found = recoveries(TIME, control(), [pair(mode), flat()])
    assert [rising for rising, _, _ in found] == [True, False]
    assert found[0][1] == pytest.approx(LAG + 5e-6 * np.log(100), abs=0.1e-6)
    assert found[0][2] == pytest.approx(1.0, abs=1e-3)
    # -20 mV with tau 2 us: 2 us * ln(2) = 1.39 us
    assert found[1][1] == pytest.approx(LAG + 2e-6 * np.log(2), abs=0.1e-6)
    assert found[1][2] == pytest.approx(20e-3, abs=1e-4)


def test_small_step_reads_zero():
    mode = recovery(-5e-3, 1e-6, DOWN)
    found = recoveries(TIME, control(), [pair(mode), flat()])
    assert found[1][1] == pytest.approx(0, abs=0.1e-6)
    assert found[1][2] == pytest.approx(5e-3, abs=1e-4)


def test_final_value_is_not_vcm():
    # a node that comes back 30 mV above VCM has settled all the same
    mode = recovery(-0.5, 4e-6, UP, final=VCM + 30e-3)
    mode = np.where(TIME < UP, VCM, mode)
    found = recoveries(TIME, control(), [flat(), pair(mode)])
    assert found[0][1] == pytest.approx(LAG + 4e-6 * np.log(0.5 / 10e-3), abs=0.1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_later_node_wins_in_either_order(order):
    early = pair(recovery(-1.0, 2e-6, UP))
    late = pair(recovery(-1.0, 6e-6, UP))
    pairs = [early, late] if order == 0 else [late, early]
    found = recoveries(TIME, control(), pairs)
    assert found[0][1] == pytest.approx(LAG + 6e-6 * np.log(100), abs=0.1e-6)


def test_common_mode_not_difference():
    # 50 mV of difference alone is not a common-mode error
    plus = np.full_like(TIME, VCM + 25e-3)
    minus = np.full_like(TIME, VCM - 25e-3)
    found = recoveries(TIME, control(), [(plus, minus), flat()])
    assert found[0][1] == pytest.approx(0, abs=0.1e-6)


def test_next_edge_does_not_count_against_this_one():
    # the slow second edge (2 us) moves the node half a microsecond before its crossing
    slow = control(edge=2e-6)
    mode = np.where((TIME > DOWN - 0.5e-6) & (TIME < DOWN + 1e-6), VCM - 50e-3, VCM)
    found = recoveries(TIME, slow, [pair(mode), flat()])
    assert found[0][1] == pytest.approx(0, abs=0.1e-6)
    assert found[0][2] == pytest.approx(0, abs=1e-12)


def test_never_settles_fails():
    ringing = VCM + np.where(TIME < UP, 0, 50e-3 * np.sin(2 * np.pi * 100e3 * TIME))
    with pytest.raises(MeasError, match="end of the record|10%"):
        recoveries(TIME, control(), [pair(ringing), flat()])


def test_settling_in_the_last_tenth_fails():
    # a drift that reaches its final value only in the last 10 us of the window
    drift = np.interp(TIME, [UP, 195e-6], [VCM - 0.5, VCM])
    with pytest.raises(MeasError, match="10%"):
        recoveries(TIME, control(), [pair(drift), flat()])


def test_static_range_fails():
    with pytest.raises(MeasError, match="never moves"):
        recoveries(TIME, np.zeros_like(TIME), [flat(), flat()])


def test_edge_at_the_end_fails():
    with pytest.raises(MeasError, match="no quiet stretch"):
        recoveries(TIME, control(((TIME[-1] - 20e-9, 1),)), [flat(), flat()])


def write_case(raw_writer, path, skip=()):
    mode = recovery(-1.0, 5e-6, UP)
    vectors = {"time": TIME, "v(range)": control(),
               "v(xdut.xcore.n1p)": mode, "v(xdut.xcore.n1n)": mode,
               "v(outp)": recovery(-0.9, 3e-6, UP), "v(outn)": recovery(-0.9, 3e-6, UP)}
    for name in skip:
        del vectors[name]
    return raw_writer(path, vectors, kinds={"time": "time"})


def test_cli_figures(tmp_path, cli, read_figures, raw_writer):
    write_case(raw_writer, tmp_path / "range_change.raw")
    result = cli("range_change", "range_change.raw", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(read_figures(result.stdout))
    assert list(found) == ["to_250k_settle_us", "to_250k_step_mv",
                           "to_1m_settle_us", "to_1m_step_mv"]
    assert found["to_250k_settle_us"] == pytest.approx(LAG * 1e6 + 5 * np.log(100), abs=0.1)
    assert found["to_250k_step_mv"] == pytest.approx(1000, abs=1)
    assert found["to_1m_settle_us"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("missing", ["v(range)", "v(xdut.xcore.n1n)", "v(outp)"])
def test_cli_missing_vector(tmp_path, cli, raw_writer, missing):
    write_case(raw_writer, tmp_path / "range_change.raw", skip=(missing,))
    result = cli("range_change", "range_change.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"no vector v({missing[2:-1].split('.')[-1]})" in result.stderr


def test_cli_truncated_file(tmp_path, cli, raw_writer):
    path = write_case(raw_writer, tmp_path / "range_change.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 1000])
    result = cli("range_change", "range_change.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_cli_absent_file(tmp_path, cli):
    result = cli("range_change", "range_change.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
