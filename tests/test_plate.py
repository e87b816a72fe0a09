import numpy as np
import pytest

from meas.common import MeasError
from meas.plate import least

TIME = np.arange(0, 8001) * 10e-9  # 0 to 80 us
FIRST, STEADY = 25e-6, 20e-6
NAMES = ("v(xdut.xcore.xbank1.botp)", "v(xdut.xcore.xbank1.botn)",
         "v(xdut.xcore.xbank2.botp)", "v(xdut.xcore.xbank2.botn)")


def plate(start, level, tau, amplitude, frequency=200e3, phase=0.0):
    """A plate that rises from `start` to `level` with time constant tau,
    carrying a tone of `amplitude`."""
    mean = level + (start - level) * np.exp(-TIME / tau)
    return mean + amplitude * np.sin(2 * np.pi * frequency * TIME + phase)


def quiet(value=0.3):
    return np.full_like(TIME, value)


def test_known_minima():
    # mean rising from 0 to 0.3 V with 10 us, tone 0.15 V; the first trough
    # at 3.75 us sits at 0.3 * (1 - exp(-0.375)) - 0.15 = -57 mV
    rising = plate(0.0, 0.3, 10e-6, 0.15)
    early, late, forward = least(TIME, {NAMES[0]: rising}, FIRST, STEADY)
    assert early == pytest.approx(0.3 * (1 - np.exp(-0.375)) - 0.15, abs=1e-3)
    # after 60 us the mean is within 0.3 * exp(-6) of 0.3 V
    assert late == pytest.approx(0.3 - 0.15, abs=2e-3)
    # the second trough, at 8.75 us, sits at +25 mV, so the plate last goes
    # below 0 V just after the first
    assert 3.75e-6 < forward < 5e-6
    assert np.all(rising[TIME > forward] >= 0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_plate_in_either_order(order):
    high = plate(0.0, 0.4, 5e-6, 0.1)
    low = plate(0.0, 0.3, 20e-6, 0.2, phase=1.0)
    voltages = [high, low] if order == 0 else [low, high]
    found = least(TIME, dict(zip(NAMES, voltages)), FIRST, STEADY)
    alone = least(TIME, {NAMES[0]: low}, FIRST, STEADY)
    assert found == pytest.approx(alone)
    assert found[1] == pytest.approx(np.min(low[TIME >= TIME[-1] - STEADY]))


def test_plates_never_below_zero():
    early, late, forward = least(TIME, {NAMES[0]: quiet(0.25)}, FIRST, STEADY)
    assert (early, late, forward) == (pytest.approx(0.25), pytest.approx(0.25), 0.0)


def test_windows_are_not_swapped():
    # a dip to -50 mV at 40 us lies in neither window
    dipped = quiet(0.3)
    dipped[(TIME > 39e-6) & (TIME < 41e-6)] = -0.05
    # the first window sees 0.1 V, the last 0.2 V
    dipped[TIME < 1e-6] = 0.1
    dipped[TIME > 75e-6] = 0.2
    early, late, forward = least(TIME, {NAMES[0]: dipped}, FIRST, STEADY)
    assert early == pytest.approx(0.1)
    assert late == pytest.approx(0.2)
    assert forward == pytest.approx(41e-6, abs=20e-9)


def test_short_record_fails():
    with pytest.raises(MeasError, match="less than the two windows"):
        least(TIME[:4000], {NAMES[0]: quiet()[:4000]}, FIRST, STEADY)


def write_case(raw_writer, path, skip=()):
    vectors = {"time": TIME}
    for number, name in enumerate(NAMES):
        vectors[name] = plate(0.0, 0.3 + 0.02 * number, 10e-6, 0.15)
    vectors["v(xdut.xcore.plate_level)"] = quiet()
    for name in skip:
        del vectors[name]
    return raw_writer(path, vectors, kinds={"time": "time"})


def test_cli_figures(tmp_path, cli, read_figures, raw_writer):
    write_case(raw_writer, tmp_path / "plate_200k.raw")
    write_case(raw_writer, tmp_path / "plate_1m.raw", skip=NAMES[:1])
    result = cli("plate", "plate_200k.raw", "plate_1m.raw", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = read_figures(result.stdout)
    assert [name for name, _ in found] == ["plate_first_mv", "plate_steady_mv",
                                           "plate_forward_us"] * 2
    values = dict(found[:3])
    assert values["plate_steady_mv"] == pytest.approx(150, abs=2)
    assert values["plate_first_mv"] == pytest.approx(-57, abs=1)
    # without the lowest plate the second file reads 20 mV higher late
    assert dict(found[3:])["plate_steady_mv"] == pytest.approx(170, abs=2)


def test_cli_no_plate(tmp_path, cli, raw_writer):
    write_case(raw_writer, tmp_path / "plate.raw", skip=NAMES)
    result = cli("plate", "plate.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no bottom-plate vector" in result.stderr


def test_cli_truncated_file(tmp_path, cli, raw_writer):
    path = write_case(raw_writer, tmp_path / "plate.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 1000])
    result = cli("plate", "plate.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_cli_absent_file(tmp_path, cli):
    result = cli("plate", "plate.raw", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_bad_window(tmp_path, cli, raw_writer):
    write_case(raw_writer, tmp_path / "plate.raw")
    result = cli("plate", "plate.raw", "--steady", "-1", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "must be positive" in result.stderr
