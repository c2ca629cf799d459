import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCHEMATICS = ROOT / "xschem"
MACROMODEL = Path(__file__).parent / "cases" / "two_pole.spice"
PORTS = "VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS"

# Hand figures of tests/cases/two_pole.spice, by bench and c1
MARGIN_DEG = {
    ("loop", "15p"): 60.07,
    ("loop", "10p"): 51.90,
    ("cmfb", "15p"): 72.50,
    ("cmfb", "10p"): 65.66,
}
CROSSING_MHZ = {
    ("loop", "15p"): 9.19,
    ("loop", "10p"): 12.51,
    ("cmfb", "15p"): 5.06,
    ("cmfb", "10p"): 7.24,
}
TOLERANCE_DEG = 2.0

# The benches' VCM, which the macromodel's outputs settle to
VCM = 2.0

# Inner loop gains of the stand-in by inner_gain and inner_slope, in dB, at zero,
# plus and minus 1 V
INNER_DB = {
    (0.001, 0): (-60, -60, -60),
    (0.5, 0): (-6.02, -6.02, -6.02),
    (0.95, 0): (-0.45, -0.45, -0.45),
    (1.05, 0): (0.42, 0.42, 0.42),
    (2, 0): (6.02, 6.02, 6.02),
    (0.5, 0.5): (-6.02, -2.50, -12.04),
    (0.5, -0.5): (-6.02, -12.04, -2.50),
}
TOLERANCE_DB = 0.2
CASES = ("zero", "plus", "minus")


def inner_row():
    rows = tomllib.loads((ROOT / "signoff" / "fdda.toml").read_text())["spec"]
    [row] = [row for row in rows if row["name"] == "inner_loop"]
    assert row["figure"] == "cmfb.inner_db" and "min" not in row
    return row["max"]


def program(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the loop benches cannot be checked")
    return path


@pytest.fixture(scope="module")
def home(tmp_path_factory):
    # xschem writes no netlist where HOME has no .xschem folder. An empty HOME
    # also keeps a user's .spiceinit away from ngspice.
    folder = tmp_path_factory.mktemp("home")
    (folder / ".xschem").mkdir()
    return folder


@pytest.fixture(scope="module")
def decks(tmp_path_factory, home):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so xschem cannot find the kit's symbols")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    folder = tmp_path_factory.mktemp("benches")
    setup = (
        "set undo_type memory; set spiceprefix 0; "
        f"set XSCHEM_LIBRARY_PATH $XSCHEM_LIBRARY_PATH:[file normalize {{{SCHEMATICS}}}]"
    )
    found = {}
    for bench in ("loop", "cmfb"):
        deck = folder / f"{bench}.spice"
        done = subprocess.run(
            [program("xschem"), "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", setup,
             "--command", "xschem netlist", "-o", str(folder), "-N", deck.name,
             str(SCHEMATICS / f"tb_{bench}.sch")],
            cwd=ROOT, env={**os.environ, "HOME": str(home)},
            capture_output=True, text=True, timeout=120,
        )
        if not deck.is_file() or not deck.stat().st_size:
            pytest.fail(f"xschem wrote no netlist of tb_{bench}.sch:\n{done.stdout}{done.stderr}")
        found[bench] = deck.read_text()
    return found


# The benches set nodesets on the block's inner loop and bias nodes. The
# macromodel has none of them, so the stand-in ties each to VSS through 1 GOhm,
# where a nodeset pulls on nothing that the hand figures depend on.
STEERED_NETS = "".join(f"R_{net} {net} VSS 1g\n" for net in
                       ("m", "vsv", "vint", "vsk", "vbp", "vcn", "vref", "vrd", "su"))


def run(decks, home, tmp_path, bench, c1, sense_offset=0, inner_gain=0.001, inner_slope=0, edit=None):
    # The block's own subcircuit gives way to the macromodel, as signoff puts
    # the extracted block in its place.
    body, count = re.subn(r"(?ms)^\.subckt fdda .*?^\.ends\n", "", decks[bench])
    assert count == 1, f"the {bench} deck should hold one copy of fdda"
    title, rest = body.split("\n", 1)
    if edit:
        old, new = edit
        assert rest.count(old) == 1, f"the {bench} deck should hold one {old!r}"
        rest = rest.replace(old, new)
    stand_in = (
        f'.param vdd=3.3\n.include "{MACROMODEL}"\n'
        f".subckt fdda {PORTS}\n"
        f"x1 {PORTS} n1p n1n two_pole c1={c1} sense_offset={sense_offset}"
        f" inner_gain={inner_gain} inner_slope={inner_slope}\n"
        f"{STEERED_NETS}"
        ".ends\n"
    )
    deck = tmp_path / f"{bench}_{c1}.spice"
    deck.write_text(f"{title}\n{stand_in}{rest}")

    done = subprocess.run(
        [program("ngspice"), "-b", deck.name], cwd=tmp_path,
        env={**os.environ, "HOME": str(home)},
        capture_output=True, text=True, timeout=300,
    )
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    figures = {}
    # A measure of a peak also prints where it lies, as at= and the frequency.
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$", done.stdout):
        figures[name] = float(value)
    return figures, log


# HAND FIGURES
@pytest.mark.parametrize("bench", ["loop", "cmfb"])
def test_margin_matches_the_hand_figure(decks, home, tmp_path, bench):
    figures, log = run(decks, home, tmp_path, bench, "15p")
    assert "failed" not in log
    assert figures["pm_deg"] == pytest.approx(MARGIN_DEG[bench, "15p"], abs=TOLERANCE_DEG)
    assert figures["ugf_mhz"] == pytest.approx(CROSSING_MHZ[bench, "15p"], rel=0.02)
    for case in ("zero", "plus", "minus"):
        assert figures[f"output_cm_{case}_v"] == pytest.approx(VCM, abs=1e-3)


def test_low_frequency_gain_matches_the_hand_figure(decks, home, tmp_path):
    figures, _ = run(decks, home, tmp_path, "loop", "15p")
    assert figures["gain_db"] == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("bench", ["loop", "cmfb"])
def test_margin_about_ten_degrees_lower_does_not_pass(decks, home, tmp_path, bench):
    figures, _ = run(decks, home, tmp_path, bench, "10p")
    assert abs(figures["pm_deg"] - MARGIN_DEG[bench, "15p"]) > TOLERANCE_DEG
    assert figures["pm_deg"] == pytest.approx(MARGIN_DEG[bench, "10p"], abs=TOLERANCE_DEG)
    assert figures["ugf_mhz"] == pytest.approx(CROSSING_MHZ[bench, "10p"], rel=0.02)


# WRONG OPERATING POINT
@pytest.mark.parametrize("bench", ["loop", "cmfb"])
def test_output_common_mode_off_vcm_voids_the_run(decks, home, tmp_path, bench):
    figures, log = run(decks, home, tmp_path, bench, "15p", sense_offset=0.2)
    assert figures["output_cm_zero_v"] == pytest.approx(VCM - 0.2, abs=1e-3)
    assert re.search(r"(?m)^\s*meas ac crossing_zero_hz .*failed!", log)
    assert figures["pm_deg"] == -1000


# INNER COMMON-MODE LOOP
@pytest.mark.parametrize(
    "inner_gain, passes", [(0.001, True), (0.5, True), (0.95, True), (1.05, False), (2, False)]
)
def test_inner_loop_matches_the_hand_figure(decks, home, tmp_path, inner_gain, passes):
    figures, log = run(decks, home, tmp_path, "cmfb", "15p", inner_gain=inner_gain)
    assert "failed" not in log
    hand = INNER_DB[inner_gain, 0]
    for case, figure in zip(CASES, hand):
        assert figures[f"inner_{case}_db"] == pytest.approx(figure, abs=TOLERANCE_DB)
    assert figures["inner_db"] == pytest.approx(hand[0], abs=TOLERANCE_DB)
    assert (figures["inner_db"] <= inner_row()) == passes


@pytest.mark.parametrize("inner_slope, worst", [(0.5, "plus"), (-0.5, "minus")])
def test_inner_loop_takes_the_largest_case(decks, home, tmp_path, inner_slope, worst):
    figures, log = run(decks, home, tmp_path, "cmfb", "15p", inner_gain=0.5, inner_slope=inner_slope)
    assert "failed" not in log
    for case, figure in zip(CASES, INNER_DB[0.5, inner_slope]):
        assert figures[f"inner_{case}_db"] == pytest.approx(figure, abs=TOLERANCE_DB)
    assert figures["inner_db"] == pytest.approx(figures[f"inner_{worst}_db"], abs=1e-4)
    assert figures["inner_db"] == pytest.approx(-2.50, abs=TOLERANCE_DB)


def test_output_common_mode_off_vcm_voids_the_inner_loop(decks, home, tmp_path):
    figures, log = run(decks, home, tmp_path, "cmfb", "15p", sense_offset=0.2, inner_gain=0.5)
    assert "of the held block at 0 V input is not the unity-gain state" in log
    for case in CASES:
        assert re.search(rf"(?m)^\s*meas ac inner_{case}_db .*failed!", log)
    assert figures["inner_db"] == 1000
    assert figures["inner_db"] > inner_row()


def test_inner_loop_of_nothing_voids_the_figure(decks, home, tmp_path):
    figures, log = run(decks, home, tmp_path, "cmfb", "15p", inner_gain=0)
    for case in CASES:
        assert re.search(rf"(?m)^\s*meas ac inner_{case}_db .*failed!", log)
    assert figures["inner_db"] == 1000


def test_held_block_off_vcm_voids_the_inner_loop_alone(decks, home, tmp_path):
    # CMX of the held block tied to a source 50 mV above VCM drives its outputs
    # far below VCM, while the first block stays in the unity-gain state.
    stuck = ("LHOLD CMS2 CMX2 1e9 m=1\n", f"VSTUCK CMX2 GND {VCM + 0.05}\n")
    figures, log = run(decks, home, tmp_path, "cmfb", "15p", inner_gain=0.5, edit=stuck)
    assert "The operating point at" not in log
    assert "of the held block at 0 V input is not the unity-gain state" in log
    assert figures["pm_deg"] == pytest.approx(MARGIN_DEG["cmfb", "15p"], abs=TOLERANCE_DEG)
    assert figures["inner_db"] == 1000
