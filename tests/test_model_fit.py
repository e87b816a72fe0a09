import numpy as np
import pytest

from meas import raw
from model import characterise, fit
from model.fit import FitError

SPAN = 0.4


def sweep(gm, a3, a5, step=0.005, even=(0.0, 0.0, 0.0), a7=0.0):
    voltage = np.arange(-SPAN, SPAN + step / 2, step)
    current = gm * (voltage - a3 * voltage ** 3 - a5 * voltage ** 5 - a7 * voltage ** 7)
    current += even[0] + even[1] * voltage ** 2 + even[2] * voltage ** 4
    return voltage, current


@pytest.mark.parametrize("a3", [-0.5, 0.3])
@pytest.mark.parametrize("a5", [-0.9, 1.2])
@pytest.mark.parametrize("a7", [-8.0, 5.0])
def test_odd_transfer_recovers_both_signs(a3, a5, a7):
    voltage, current = sweep(12e-6, a3, a5, a7=a7)
    gm, fitted3, fitted5, fitted7 = fit.odd_transfer(voltage, current, SPAN)
    assert gm == pytest.approx(12e-6, rel=1e-9)
    assert fitted3 == pytest.approx(a3, rel=1e-6)
    assert fitted5 == pytest.approx(a5, rel=1e-6)
    assert fitted7 == pytest.approx(a7, rel=1e-6)


def test_even_terms_stay_out_of_the_odd_ones():
    voltage, current = sweep(11e-6, 0.2, -0.4, even=(3e-9, 2e-7, -1e-6), a7=3.0)
    gm, a3, a5, a7 = fit.odd_transfer(voltage, current, SPAN)
    assert (gm, a3, a5, a7) == pytest.approx((11e-6, 0.2, -0.4, 3.0), rel=1e-6)


def test_wider_sweep_is_cut_to_the_span():
    voltage = np.arange(-0.6, 0.6001, 0.005)
    current = 10e-6 * (voltage - 0.1 * voltage ** 3)
    current[np.abs(voltage) > SPAN + 0.01] = 0.0
    assert fit.odd_transfer(voltage, current, SPAN)[0] == pytest.approx(10e-6, rel=1e-9)


def test_short_sweep_fails():
    voltage, current = sweep(12e-6, 0.1, 0.1)
    inside = np.abs(voltage) <= 0.25
    with pytest.raises(FitError, match="not \\+-0.4"):
        fit.odd_transfer(voltage[inside], current[inside], SPAN)


def test_truncated_sweep_fails():
    voltage, current = sweep(12e-6, 0.1, 0.1)
    with pytest.raises(FitError, match="not \\+-0.4"):
        fit.odd_transfer(voltage[: len(voltage) // 2], current[: len(current) // 2], SPAN)


def test_too_few_points_fail():
    voltage, current = sweep(12e-6, 0.1, 0.1, step=0.1)
    with pytest.raises(FitError, match="points"):
        fit.odd_transfer(voltage, current, SPAN)


def test_saturating_transfer_is_not_fitted():
    voltage = np.arange(-SPAN, SPAN + 0.0025, 0.005)
    current = 12e-6 * 0.05 * np.tanh(voltage / 0.05)
    with pytest.raises(FitError, match="misses"):
        fit.odd_transfer(voltage, current, SPAN)


def test_inverted_transfer_fails():
    voltage, current = sweep(-12e-6, 0.1, 0.1)
    with pytest.raises(FitError, match="Gm came out"):
        fit.odd_transfer(voltage, current, SPAN)


def test_nan_fails():
    voltage, current = sweep(12e-6, 0.1, 0.1)
    current[10] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.odd_transfer(voltage, current, SPAN)


def test_admittance_of_a_known_capacitance():
    frequency = np.logspace(3, 7, 81)
    voltage = 0.5 * np.ones_like(frequency)
    current = (2e-7 + 2j * np.pi * frequency * 90e-15) * voltage
    conductance, capacitance = fit.admittance(frequency, current, voltage, 1e6)
    assert conductance == pytest.approx(2e-7, rel=1e-9)
    assert capacitance == pytest.approx(90e-15, rel=1e-9)


def test_admittance_outside_the_sweep_fails():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(FitError, match="no point near"):
        fit.admittance(frequency, np.ones(21), np.ones(21), 1e6)


def test_admittance_of_an_empty_sweep_fails():
    with pytest.raises(FitError, match="no points"):
        fit.admittance(np.array([]), np.array([]), np.array([]), 1e6)


OFFSETS = np.linspace(-0.4, 0.4, 17)


@pytest.mark.parametrize("c0, b2, b4", [(495e-15, -0.45, -1.0), (495e-15, 0.3, -2.0),
                                        (-25e-15, 75.0, 500.0)])
def test_even_capacitance_recovers_both_terms(c0, b2, b4):
    capacitance = c0 * (1 + b2 * OFFSETS ** 2 + b4 * OFFSETS ** 4)
    found = fit.even_capacitance(OFFSETS, capacitance, 0.4)
    assert found == pytest.approx((c0, b2, b4), rel=1e-6)


def test_even_capacitance_ignores_an_odd_term():
    # an odd term belongs to the common mode and averages out of the fit
    even = 495e-15 * (1 - 0.45 * OFFSETS ** 2)
    c0, b2, b4 = fit.even_capacitance(OFFSETS, even * (1 + 2e-3 * OFFSETS), 0.4)
    assert c0 == pytest.approx(495e-15, rel=1e-5)
    assert b2 == pytest.approx(-0.45, abs=1e-3)
    assert b4 == pytest.approx(0, abs=1e-3)


def test_even_capacitance_tolerance_is_the_callers():
    # a sixth-order rise misses a quartic by about 1 %
    rising = -25e-15 * (1 + 75 * OFFSETS ** 2 + 2000 * OFFSETS ** 6)
    with pytest.raises(FitError, match="misses"):
        fit.even_capacitance(OFFSETS, rising, 0.4)
    assert fit.even_capacitance(OFFSETS, rising, 0.4, tolerance=0.05)[0] < 0


def test_even_capacitance_needs_the_whole_span():
    with pytest.raises(FitError, match="offsets cover"):
        fit.even_capacitance(OFFSETS[OFFSETS >= 0], np.full(9, 495e-15), 0.4)


def test_even_capacitance_needs_points():
    with pytest.raises(FitError, match="at least"):
        fit.even_capacitance([-0.4, 0, 0.4], [450e-15, 495e-15, 450e-15], 0.4)


def test_even_capacitance_of_a_step_is_not_fitted():
    step = np.where(np.abs(OFFSETS) > 0.2, 400e-15, 495e-15)
    with pytest.raises(FitError, match="misses"):
        fit.even_capacitance(OFFSETS, step, 0.4)


def test_even_capacitance_must_keep_one_sign():
    with pytest.raises(FitError, match="changes sign"):
        fit.even_capacitance(OFFSETS, 1e-15 * OFFSETS ** 2 - 0.01e-15, 0.4)


def test_noise_white_and_flicker():
    frequency = np.logspace(1, 6, 51)
    density = 1.3e-24 + 9e-21 / frequency ** 0.84
    white, flicker, exponent = fit.white_and_flicker(frequency, density)
    assert white == pytest.approx(1.3e-24, rel=1e-4)
    assert flicker == pytest.approx(9e-21, rel=1e-3)
    assert exponent == pytest.approx(0.84, abs=1e-4)


def test_noise_with_a_bump_is_not_fitted():
    frequency = np.logspace(1, 6, 51)
    density = 1.3e-24 * (1 + 20 * np.exp(-np.log(frequency / 1e4) ** 2))
    with pytest.raises(FitError, match="misses"):
        fit.white_and_flicker(frequency, density)


def test_noise_needs_points():
    with pytest.raises(FitError, match="points"):
        fit.white_and_flicker(np.array([1e3, 1e4]), np.array([1e-24, 1e-24]))


def test_rms():
    assert fit.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))


def test_missing_output_fails(tmp_path):
    with pytest.raises(characterise.SimulationError, match="no such file"):
        characterise.read(tmp_path, "transfer.raw")


def test_truncated_output_fails(tmp_path, raw_writer):
    voltage, current = sweep(12e-6, 0.1, 0.1)
    path = raw_writer(tmp_path / "transfer.raw", {"v(v-sweep)": voltage, "i(vop)": current},
                      plotname="DC transfer characteristic")
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError):
        characterise.read(tmp_path, "transfer.raw")


def test_sample_header_draws_one_seed():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n"
    text = characterise.sample_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7 reltol=1e-4" in text
    with pytest.raises(characterise.SimulationError):
        characterise.sample_header(".option seed=1\n", 7)


def test_banks_and_wires_come_from_the_core():
    banks, wire1, wire2 = characterise.bank_instances()
    assert banks == {"xbank1": "cap_bank1", "xbank2": "cap_bank2"}
    assert wire1 > 0 and wire2 > 0


def test_bank_deck_follows_the_port_list():
    ports = characterise.bank_ports("cap_bank1")
    assert ports[:3] == ["TOPP", "TOPN", "RANGE"]
    assert characterise.bank_ports("cap_bank2") == ports
    line = characterise.bank_connections("xbank2_high", "high", ["TOPN", "TOPP", "RANGE", "VSS"])
    assert line == "xbank2_highn xbank2_highp rhigh 0"
    with pytest.raises(characterise.SimulationError, match="no net for port T3"):
        characterise.bank_connections("xbank1_low", "low", ports + ["T3"])


def test_model_card_names_every_parameter():
    parameters = {name: 1.0 for name in characterise.MODEL_PARAMETERS}
    card = characterise.model_card(parameters)
    for name in characterise.MODEL_PARAMETERS:
        assert f" {name}=1" in card
    assert ".subckt biquad VDD VSS INP INN OUTP OUTN VCM IREF RANGE" in card


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main() == 1
    assert "not set" in capsys.readouterr().err
