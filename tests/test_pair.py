import json
import math
from pathlib import Path

import pytest

from nil_settle import kit, pair
from nil_settle.inputs import load
from nil_settle.pair import HAND_AGREEMENT, PASS_BAND, PairError

ROOT = Path(__file__).parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "pair" / "both_sides.out"
LOAD = 2e-12

# dec 50 from 1 kHz to 1 GHz, as the bench sweeps
FREQUENCIES = [10 ** (3 + step / 50) for step in range(301)]


def single_pole(gain, pole):
    response = []
    for frequency in FREQUENCIES:
        value = gain / complex(1, frequency / pole)
        response.append((frequency, value.real, value.imag))
    return response


def magnitudes(response):
    return [math.hypot(real, imaginary) for _, real, imaginary in response]


def op_with(gm):
    pair_figures = {"gm": gm, "gds": 1e-6, "id": gm / 10, "vgs": 0.97, "vds": 1.0}
    load_figures = {"gds": 5e-7, "id": gm / 10}
    return {"xpair_p": pair_figures, "xpair_n": pair_figures,
            "xload_p": load_figures, "xload_n": load_figures}


# PARSER ON A REAL RUN
def test_fixture_parses():
    op, response = pair.read_result(FIXTURE)

    assert op["xpair_p"]["gm"] == 0.000153846
    assert op["xload_n"]["gds"] == 5.45898e-07
    assert set(op) == set(pair.OP_FIGURES)
    assert len(response) == 301
    assert response[0][0] == 1e3
    assert response[-1][0] == 1e9


def test_fixture_bandwidth_follows_the_op_point():
    op, response = pair.read_result(FIXTURE)
    found = pair.figures(op, response, tail=31.24e-6, omega=78.09e6, cside=LOAD)

    # Closed-loop pole of one stage in unity gain: (gm + gds + gds of the load)/C
    device, load_device = op["xpair_p"], op["xload_p"]
    conductance = device["gm"] + device["gds"] + load_device["gds"]
    assert found["omega_measured"] == pytest.approx(conductance / LOAD, rel=0.01)
    assert found["passband_gain"] == pytest.approx(device["gm"] / conductance, rel=1e-3)
    assert found["gm_over_cside"] == pytest.approx(device["gm"] / LOAD)
    assert found["verdict"] == "pass"


# -3 DB EDGE
# A 0.5 percent tolerance tells the edge from twice or half of it, from the
# -6 dB edge (1.73 times), from the unity-gain crossing (9.95 times at a gain
# of 10) and from an absolute -3 dB (0.79 times at a gain of 0.9).
@pytest.mark.parametrize("gain", [1.0, 0.9, 10.0])
@pytest.mark.parametrize("pole", [1.234e6, 47e6])
def test_edge_of_a_single_pole(gain, pole):
    edge = pair.bandwidth(FREQUENCIES, magnitudes(single_pole(gain, pole)))
    assert edge == pytest.approx(pole, rel=0.005)


def test_figures_turn_the_edge_into_omega():
    pole = 12.43e6
    found = pair.figures(op_with(156e-6), single_pole(0.99, pole), 31.24e-6, 78.09e6, LOAD)

    assert found["f3db"] == pytest.approx(pole, rel=0.005)
    assert found["omega_measured"] == pytest.approx(2 * math.pi * pole, rel=0.005)
    assert found["gm_over_cside"] == pytest.approx(78e6)
    assert found["verdict"] == "pass"


def test_half_the_bandwidth_fails():
    pole = 78.09e6 / (4 * math.pi)
    found = pair.figures(op_with(78e-6), single_pole(0.99, pole), 15.62e-6, 78.09e6, LOAD)
    assert found["measured_over_omega"] == pytest.approx(0.5, rel=0.005)
    assert found["verdict"] == "fail"


def test_a_curve_that_never_falls_3_db_fails():
    with pytest.raises(PairError, match="never falls 3 dB"):
        pair.bandwidth(FREQUENCIES, magnitudes(single_pole(1.0, 5e9)))
    with pytest.raises(PairError, match="never falls 3 dB"):
        pair.bandwidth(FREQUENCIES, [1.0] * len(FREQUENCIES))


def test_an_edge_near_the_sweep_start_fails():
    with pytest.raises(PairError, match="sweep's start"):
        pair.bandwidth(FREQUENCIES, magnitudes(single_pole(1.0, 2e3)))


# PASS BAND
@pytest.mark.parametrize(
    "ratio, expected",
    [
        (1 - PASS_BAND + 0.001, True),
        (1 - PASS_BAND - 0.001, False),
        (1 + PASS_BAND - 0.001, True),
        (1 + PASS_BAND + 0.001, False),
    ],
)
def test_pass_band_edges(ratio, expected):
    omega = 78.09e6
    assert pair.within(ratio * omega, omega) is expected


# AGREEMENT WITH THE OP POINT
@pytest.mark.parametrize(
    "ratio, agrees",
    [
        (1 - HAND_AGREEMENT + 0.002, True),
        (1 - HAND_AGREEMENT - 0.002, False),
        (1 + HAND_AGREEMENT - 0.002, True),
        (1 + HAND_AGREEMENT + 0.002, False),
    ],
)
def test_measured_against_gm_over_cside(ratio, agrees):
    pole = 12.43e6
    gm = 2 * math.pi * pole * LOAD / ratio
    response = single_pole(1.0, pole)
    if agrees:
        found = pair.figures(op_with(gm), response, 31.24e-6, 78.09e6, LOAD)
        assert found["measured_over_hand"] == pytest.approx(ratio, rel=0.001)
    else:
        with pytest.raises(PairError, match="gm/Cside"):
            pair.figures(op_with(gm), response, 31.24e-6, 78.09e6, LOAD)


# BROKEN OUTPUT
def fixture_text():
    return FIXTURE.read_text()


def garbled_value(text):
    lines = text.splitlines()
    words = lines[100].split()
    lines[100] = lines[100].replace(words[1], words[1][:-2] + "x1")
    return "\n".join(lines) + "\n"


def garbled_op(text):
    return text.replace("xpair_n gm 0.000153846", "xpair_n gm nan")


def garbled_header(text):
    return text.replace(" frequency       vod             vod", " frequency       vod")


def short_row(text):
    lines = text.splitlines()
    lines[200] = " ".join(lines[200].split()[:2])
    return "\n".join(lines) + "\n"


def missing_op(text):
    return "\n".join(line for line in text.splitlines() if line != "xload_p id 1.56188E-05") + "\n"


def truncated_on_a_line(text):
    return "\n".join(text.splitlines()[:150]) + "\n"


def truncated_in_a_line(text):
    return text[: len(text) // 2]


def text_after_the_end(text):
    return text + " 1.1e9 0.1 0.1\n"


def no_generator(text):
    return text.split("\n", 1)[1]


@pytest.mark.parametrize(
    "damage",
    [garbled_value, garbled_op, garbled_header, short_row, missing_op,
     truncated_on_a_line, truncated_in_a_line, text_after_the_end, no_generator],
)
def test_broken_output_fails(damage):
    text = fixture_text()
    damaged = damage(text)
    assert damaged != text
    with pytest.raises(PairError):
        pair.parse(damaged)


def test_empty_output_fails():
    with pytest.raises(PairError):
        pair.parse("")


def test_missing_output_fails(tmp_path):
    with pytest.raises(PairError):
        pair.read_result(tmp_path / "pair.out")


# CURRENTS OF THE READINGS
def test_currents_against_the_hand_calculation():
    found = pair.currents(load(ROOT / "designs" / "fdda.toml"))
    omega = 13 * math.log(2) * 6.5e6 / (1 - 0.25)

    assert found["both_sides"]["omega"] == pytest.approx(omega, rel=1e-9)
    assert found["one_side"]["omega"] == found["both_sides"]["omega"]
    assert found["both_sides"]["tail_current"] == pytest.approx(0.2 * 2 * LOAD * omega / 2, rel=1e-9)
    assert found["one_side"]["tail_current"] == pytest.approx(found["both_sides"]["tail_current"] / 2)


# DECK
def test_deck_names_every_ideal_element(monkeypatch):
    monkeypatch.setattr(kit, "header", lambda corner: "* models\n")
    corner = kit.Corner(name="tt", process="tt", vdd=3.3, temp=27)
    text = pair.deck("both_sides", 31.24e-6, 7.69, 0.97, LOAD, corner)
    lines = text.split(".control")[0].splitlines()

    ideal = {line.split()[0] for line in lines[1:] if line and line[0].upper() in "VBIEGFH"}
    named = {name for names in pair.IDEAL_ELEMENTS for name in names.split(", ")}
    assert ideal == named
    assert "set num_threads=1" in text.splitlines()

    # Bodies tied to sources
    for line in lines:
        if line.startswith("XPAIR"):
            assert line.split()[3] == line.split()[4] == "tail"


# RUN WITHOUT NGSPICE
def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(PairError, match="no tables"):
        pair.run(tmp_path / "out", tmp_path / "tables")


def stand_in(failing):
    def simulate(folder, reading, tail, omega, inputs, corner, table):
        ratio = 0.5 if reading in failing else 1.0
        return {"omega": omega, "tail_current": tail, "omega_measured": ratio * omega,
                "measured_over_omega": ratio, "verdict": "fail" if reading in failing else "pass"}
    return simulate


@pytest.mark.parametrize(
    "failing, raises",
    [(("one_side",), False), (("both_sides",), True), (("both_sides", "one_side"), True)],
)
def test_only_the_tools_reading_raises(tmp_path, monkeypatch, failing, raises):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(pair.Table, "load", classmethod(lambda cls, root, device, corner: None))
    monkeypatch.setattr(pair, "simulate", stand_in(failing))

    if raises:
        with pytest.raises(PairError, match="tool's reading"):
            pair.run(tmp_path, tmp_path / "tables")
    else:
        pair.run(tmp_path, tmp_path / "tables")
    report = json.loads((tmp_path / "pair" / "report.json").read_text())
    assert {name for name, found in report["readings"].items() if found["verdict"] == "fail"} == set(failing)
