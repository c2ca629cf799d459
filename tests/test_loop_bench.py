import os
import re
import shutil
import subprocess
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


def run(decks, home, tmp_path, bench, c1, sense_offset=0):
    # The block's own subcircuit gives way to the macromodel, as signoff puts
    # the extracted block in its place.
    body, count = re.subn(r"(?ms)^\.subckt fdda .*?^\.ends\n", "", decks[bench])
    assert count == 1, f"the {bench} deck should hold one copy of fdda"
    title, rest = body.split("\n", 1)
    stand_in = (
        f'.param vdd=3.3\n.include "{MACROMODEL}"\n'
        f".subckt fdda {PORTS}\n"
        f"x1 {PORTS} n1p n1n two_pole c1={c1} sense_offset={sense_offset}\n"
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
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout):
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
        assert figures[f"output_cm_{case}_v"] == pytest.approx(1.85, abs=1e-3)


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
    assert figures["output_cm_zero_v"] == pytest.approx(1.65, abs=1e-3)
    assert re.search(r"(?m)^\s*meas ac crossing_zero_hz .*failed!", log)
    assert figures["pm_deg"] == -1000
