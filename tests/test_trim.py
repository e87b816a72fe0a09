import shutil

import pytest

from meas import trim

ROOT = trim.ROOT


def linear(start, step):
    """A cutoff that rises by step (a fraction of start) a code, and a log of the codes asked for."""
    asked = []

    def measure(code):
        asked.append(code)
        return start * (1 + step * (code - 16))

    return measure, asked


def test_search_finds_the_nearest_code():
    # 960 kHz at code 16 and 1 % a code: code 20 reads 998.4 kHz, code 21 1008 kHz
    measure, asked = linear(960e3, 0.01)
    search = trim.binary_search(measure, 1e6)
    assert search.code == 20
    assert search.converged
    assert search.error_pct == pytest.approx(-0.16)
    assert len(set(asked)) <= 7


def test_search_takes_the_nearer_of_the_bracketing_codes():
    # 1 kHz a code from 990 kHz: codes 20 and 21 read 1010 and 1011 kHz
    cutoffs = {code: 990e3 + 1e3 * code for code in range(32)}
    assert trim.binary_search(cutoffs.__getitem__, 1010.7e3).code == 21
    assert trim.binary_search(cutoffs.__getitem__, 1010.3e3).code == 20


def test_target_above_reach_lands_on_the_top_code():
    measure, _ = linear(900e3, 0.005)
    search = trim.binary_search(measure, 1e6)
    assert search.code == 31
    assert not search.converged
    assert any("code 31" in problem for problem in search.problems)


def test_target_below_reach_lands_on_code_zero():
    measure, _ = linear(1100e3, 0.005)
    search = trim.binary_search(measure, 1e6)
    assert search.code == 0
    assert not search.converged
    assert any("code 0" in problem for problem in search.problems)


def test_a_cutoff_that_falls_with_the_code_is_a_problem():
    measure, _ = linear(1000e3, -0.01)
    search = trim.binary_search(measure, 990e3)
    assert not search.converged


def test_end_code_inside_reach_is_still_a_problem():
    # code 0 is the nearest and the bracket holds, but nothing is left to spare
    cutoffs = {code: 1000e3 + 10e3 * code for code in range(32)}
    search = trim.binary_search(cutoffs.__getitem__, 1002e3)
    assert search.code == 0
    assert search.problems == ["the search ends on code 0, so the range has no step to spare"]


def test_pin_levels_put_t4_first():
    assert trim.pin_levels(16, 1.8) == [1.8, 0, 0, 0, 0]
    assert trim.pin_levels(1, 1.8) == [0, 0, 0, 0, 1.8]
    assert trim.pin_levels(22, 2.0) == [2.0, 0, 2.0, 2.0, 0]
    with pytest.raises(ValueError):
        trim.pin_levels(32, 1.8)


def test_header_moves_to_the_trim_conditions():
    header = ".option seed=1\n.temp 70\n.param vdd=1.62\n.param other=3\n"
    text = trim.rewrite_header(header, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".param other=3" in text
    with pytest.raises(trim.SimulationError):
        trim.rewrite_header(".option seed=1\n.param vdd=1.62\n", 27, 1.8)


def test_circuit_of_the_ac_bench_has_trim_pins_and_no_control():
    text = trim.circuit((ROOT / "benches" / "ac.sp").read_text())
    assert " range 0 t4 t3 t2 t1 t0 biquad" in text
    assert "vt4 t4 0 dc 0" in text and "vt0 t0 0 dc 0" in text
    assert ".control" not in text and ".include" not in text


def test_circuit_needs_a_dut_at_code_16():
    deck = "* title\nxdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 vdd biquad\n.end\n"
    with pytest.raises(trim.SimulationError):
        trim.circuit(deck)


def test_thd_deck_lines():
    text = (ROOT / "benches" / "thd_250k.sp").read_text()
    assert trim.tone(text, "vsrcp") == "[ 1.25 50m 50k ]"
    assert trim.tone(text, "vsrcn") == "[ 1.25 -50m 50k ]"
    assert trim.control_line(text, "tran").startswith("tran 78.125n 200u")
    with pytest.raises(trim.SimulationError):
        trim.tone("* title\nvsrcp srcp 0 dc 1.25\n", "vsrcp")
    with pytest.raises(trim.SimulationError):
        trim.control_line("* title\n.control\nop\n.endc\n", "tran")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_runs_steps_and_fails_on_an_error(tmp_path):
    deck = "* divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    session = trim.Session(tmp_path, "divider", deck)
    session.run(["op", "echo middle = $&v(b) > middle.txt"])
    assert (tmp_path / "middle.txt").read_text().split()[-1].startswith("1.5")
    with pytest.raises(trim.SimulationError):
        session.run(["alter vnone dc=1"])
    session.kill()


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "not set" in capsys.readouterr().err
