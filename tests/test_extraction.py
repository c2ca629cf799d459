from pathlib import Path

import pytest

from nil_settle import extraction
from nil_settle.extraction import ExtractionError, join_pieces, resistor_counts

CASE = Path(__file__).parent / "cases" / "wiring.spice"


def element(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


# JOINING
def test_join_drops_the_resistors_inside_the_joined_net():
    joined, dropped = join_pieces(CASE.read_text(), ["VSS"])
    assert dropped == 3
    assert not any(line.startswith(("Rw0 ", "Rw1 ", "Rw2 ")) for line in joined.splitlines())
    assert element(joined, "Rw4")[1:3] == ["VDD__t5", "VDD__t6"]
    assert element(joined, "Rw5")[1:3] == ["OUTP", "OUTP__t1"]


def test_join_ties_device_terminals_and_capacitors_to_the_net():
    joined, _ = join_pieces(CASE.read_text(), ["VSS"])
    assert element(joined, "X0")[1:5] == ["OUTP__t1", "INP__t0", "VSS", "VSS"]
    assert element(joined, "X0")[5:] == ["sky130_fd_pr__nfet_g5v0d10v5", "ad=1", "pd=4", "as=1", "ps=4", "w=10", "l=1"]
    assert element(joined, "X2")[1:3] == ["OUTP", "VSS"]
    assert element(joined, "Cw0")[1:3] == ["OUTP", "VSS"]
    assert "Cw1 " not in joined


def test_join_of_two_nets_keeps_only_signal_resistors():
    joined, dropped = join_pieces(CASE.read_text(), ["VSS", "VDD"])
    assert dropped == 5
    by_net, _ = resistor_counts(joined)
    assert by_net == {"OUTP": 2, "INP": 1}


def test_join_of_a_net_that_is_absent_fails():
    with pytest.raises(ExtractionError, match="no net VCC"):
        join_pieces(CASE.read_text(), ["VCC"])


# COUNTS
def test_counts_by_net_and_class():
    by_net, by_class = resistor_counts(CASE.read_text())
    assert by_net == {"VSS": 3, "VDD": 2, "OUTP": 2, "INP": 1}
    assert by_class["VSS (substrate, taps and straps)"] == 3
    assert by_class["outputs"] == 2
    assert by_class["inputs and feedback gates"] == 1


def test_a_resistor_between_two_nets_fails():
    text = CASE.read_text().replace("Rw7 INP INP__t0 12", "Rw7 INP OUTP__t1 12")
    with pytest.raises(ExtractionError, match="joins nets INP and OUTP"):
        resistor_counts(text)


# GARBLED INPUT
@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("Rw5 OUTP OUTP__t1 3.1", "Q5 OUTP OUTP__t1 3.1"), "not R, C or X"),
    (lambda text: text.replace("Rw5 OUTP OUTP__t1 3.1", "Rw5 OUTP"), "two nodes and a value"),
    (lambda text: text.replace(".ends fdda\n", ""), "one .subckt"),
    (lambda text: text + ".subckt other A\n.ends other\n", "one .subckt"),
])
def test_a_garbled_netlist_fails(garble, message):
    with pytest.raises(ExtractionError, match=message):
        join_pieces(garble(CASE.read_text()), ["VSS"])


def test_command_writes_the_joined_netlist(tmp_path, capsys):
    output = tmp_path / "fdda.spice"
    assert extraction.main(["join", str(CASE), str(output), "--net", "VSS"]) == 0
    text = output.read_text()
    assert text.startswith("* The pieces of VSS are joined by nil_settle.extraction, which dropped 3 resistors.")
    assert "3 resistors dropped, 5 kept" in capsys.readouterr().out


def test_command_on_a_missing_file_fails(tmp_path, capsys):
    output = tmp_path / "fdda.spice"
    assert extraction.main(["join", str(tmp_path / "absent.spice"), str(output), "--net", "VSS"]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()
