import pytest



@pytest.fixture
def top_wires(doc_script):
    return doc_script("top_wires")


def write(folder, name, lines):
    (folder / f"{name}.spice").write_text("\n".join([f".subckt {name}"] + lines + [".ends", ""]))


@pytest.fixture
def extracted(tmp_path):
    # each gm_cell port 1 fF to VSS, with 0.5 fF between OUTN and INP
    write(tmp_path, "gm_cell", ["C0 OUTP VSS 1f", "C1 OUTN VSS 1f", "C2 INP VSS 1f", "C3 INN VSS 1f",
                                "C4 OUTN INP 0.5f"])
    write(tmp_path, "cap_bank1", ["C0 TOPP VSS 10f", "C1 TOPN VSS 10f"])
    write(tmp_path, "cap_bank2", ["C0 TOPP VSS 20f", "C1 TOPN VSS 20f"])
    return tmp_path


def test_wires_are_the_node_less_its_ports(extracted, capsys, top_wires):
    # node 1 joins six ports: 5 x 1 fF, the bank's 10 fF and the 0.5 fF coupling
    # inside gm3 (OUTN to INP, on different nodes there) and gm4 (both on n1p,
    # so it is gone from the whole macro); the macro adds 7 fF of wire
    ports = 5 * 1.0 + 10.0 + 2 * 0.5 + 0.5 + 0.5
    whole = ports - 2 * 0.5 + 7.0
    write(extracted, "biquad_core", [f"C0 n1p VSS {whole}f", "C1 n1n VSS 20f", "C2 OUTP VSS 30f", "C3 OUTN VSS 30f"])
    assert top_wires.main([str(extracted)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| n1p ")][0]
    assert row.split("|")[4].strip() == "7.0"


def test_missing_node_fails(extracted, top_wires):
    write(extracted, "biquad_core", ["C0 n1n VSS 20f"])
    with pytest.raises(SystemExit, match="no net n1p"):
        top_wires.main([str(extracted)])


def test_unread_capacitor_line_fails(extracted, top_wires):
    write(extracted, "biquad_core", ["C0 n1p VSS lots"])
    with pytest.raises(SystemExit, match="unread capacitor line"):
        top_wires.main([str(extracted)])
