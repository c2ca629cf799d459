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


# PLACES
RESISTANCE = Path(__file__).parent / "cases" / "wiring.res.ext"

# Boxes in um: a transistor inside a ring whose box runs from 0 to 60 um, in a
# layout that runs to 160 um
EXTENT = (0.0, 0.0, 160.0, 160.0)
BOXES = [
    ("fdda_ring0", 0.0, 0.0, 60.0, 60.0),
    ("fdda_xm_tail1", 5.0, 5.0, 20.0, 20.0),
    ("fdda_xc_c1", 40.0, 40.0, 55.0, 55.0),
]


def test_node_places_in_um_from_the_scale_line():
    places = extraction.node_places(RESISTANCE.read_text())
    assert places["label1xt1"] == pytest.approx((10.0, 10.0))
    assert places["a_10_20t0"] == pytest.approx((48.5, 30.0))


@pytest.mark.parametrize("text, message", [
    ('rnode "a.t1" 0 0 1 2 0\n', "before the scale line"),
    ("scale 1000 1 500000\n", "no rnode"),
    ('scale 1000 1 500000\nrnode "a.t1" 0 0 x 2 0\n', "line 2"),
    ('scale 1000 1 500000\nrnode "a.t1" 0 0\n', "line 2"),
])
def test_a_garbled_resistance_file_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.node_places(text)


@pytest.mark.parametrize("point, where", [
    ((10.0, 10.0), "transistors"),
    ((50.0, 50.0), "MIM capacitors"),
    ((1.9, 30.0), "guard rings"),
    ((30.0, 58.1), "guard rings"),
    ((2.1, 30.0), "between devices inside a ring"),
    ((30.0, 57.9), "between devices inside a ring"),
    ((70.0, 30.0), "outside the rings"),
])
def test_place_takes_the_smallest_box_and_the_ring_band(point, where):
    assert extraction.place(point, BOXES) == where


def test_place_takes_the_smallest_box_in_either_order():
    assert extraction.place((10.0, 10.0), list(reversed(BOXES))) == "transistors"
    assert extraction.place((30.0, 30.0), list(reversed(BOXES))) == "between devices inside a ring"


def test_place_in_an_unknown_cell_fails():
    with pytest.raises(ExtractionError, match="no device and no ring"):
        extraction.place((1.0, 1.0), [("fdda_pad", 0.0, 0.0, 5.0, 5.0)])


def test_resistor_places_by_class():
    text = CASE.read_text().replace("VSS__t3", "VSS__label1xt1").replace("VSS__t4", "VSS__label1xt4")
    text = text.replace("VSS__t7", "VSS__label1xt7")
    tally = extraction.resistor_places(text, extraction.node_places(RESISTANCE.read_text()), EXTENT, BOXES)
    vss = "VSS (substrate, taps and straps)"
    # Rw0 ends at 10, 10 um, Rw1 at the mean of 10, 10 and 50, 50, Rw2 at 100, 100
    assert tally[vss, "transistors"] == 1
    assert tally[vss, "between devices inside a ring"] == 1
    assert tally[vss, "outside the rings"] == 1
    assert tally["outputs", "unplaced"] == 2
    assert tally["VDD (n-wells, taps and straps)", "unplaced"] == 2
    assert sum(tally.values()) == 8


def test_a_resistor_off_the_layout_fails():
    text = CASE.read_text().replace("VSS__t3", "VSS__label1xt7")
    places = extraction.node_places(RESISTANCE.read_text())
    extraction.resistor_places(text, places, (0.0, 0.0, 150.0, 150.0), BOXES)
    with pytest.raises(ExtractionError, match="Rw0 lies at 150.00, 150.00 um, off the layout"):
        extraction.resistor_places(text, places, (0.0, 0.0, 149.9, 149.9), BOXES)


def test_layout_boxes_of_a_drawn_layout(tmp_path):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top, device = layout.create_cell("fdda"), layout.create_cell("fdda_xm_tail1")
    device.shapes(layout.layer(65, 20)).insert(klayout.db.Box(0, 0, 15000, 15000))
    top.insert(klayout.db.CellInstArray(device.cell_index(), klayout.db.Trans(5000, 5000)))
    path = tmp_path / "fdda.gds"
    layout.write(str(path))
    assert extraction.layout_boxes(path) == ((5.0, 5.0, 20.0, 20.0), [("fdda_xm_tail1", 5.0, 5.0, 20.0, 20.0)])


def test_layout_boxes_of_a_missing_layout_fail(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        extraction.layout_boxes(tmp_path / "absent.gds")

