import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "fdda" / "fdda.spice"
DECK = ROOT / "study" / "crossings" / "ranges.sp"

# The kit's sheet resistance of res_xhigh_po, in ohm per square
XHIGH_SHEET = 2000
IBIAS_UA = 10
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(folder, bench):
    log = folder / "spec" / bench / "tt" / "run.log"
    if not log.exists():
        pytest.fail(f"the {bench} bench wrote no log at {log}")
    values = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if not values:
        pytest.fail(f"the {bench} bench printed no figures in {log}")
    return values


def simulate(configuration, benches, folder):
    return subprocess.run(
        ["signoff", "sim", str(configuration), *benches, "--schematic", "--corner", "tt",
         "--samples", "0", "-j", "2", "--out", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=600)


def configuration(folder, netlist):
    path = folder / "ranges.toml"
    path.write_text(f"""kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[cell]]
name = "fdda"
schematic = "{netlist}"
ports = "VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS"

[[bench]]
name = "ranges"
deck = "{DECK}"

[spice]
options = "klu gmin=1e-10"
""")
    return path


def size(name):
    return json.loads((ROOT / "designs" / "fdda_sizes.json").read_text())[name]


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make netlists writes it")
    folder = tmp_path_factory.mktemp("ranges")
    run = simulate(ROOT / "signoff" / "crossings.toml", ["ranges", "offset"], folder)
    if run.returncode > 1:
        pytest.fail(f"signoff sim stopped with status {run.returncode}: {run.stdout[-2000:]}{run.stderr[-2000:]}")
    return figures(folder, "ranges"), figures(folder, "offset")


# SECOND SIMULATION
def test_output_current_is_the_offset_bench_sink_current(tt):
    ranges, offset = tt
    assert ranges["output_ua"] == pytest.approx(offset["isink_ua"], rel=0.01)


def test_supply_current_is_the_offset_bench_figure(tt):
    ranges, offset = tt
    assert ranges["idd_ua"] == pytest.approx(offset["idd_ua"], rel=0.001)


# HAND CALCULATIONS
def test_shift_is_half_the_hold_current_times_one_hold_resistor(tt):
    ranges, _ = tt
    resistor = XHIGH_SHEET * size("XR_H1")["L"] / 0.69
    by_hand = ranges["hold_ua"] / 2 * 1e-6 * resistor
    assert ranges["shift_v"] == pytest.approx(by_hand, rel=0.15)


def test_reference_is_the_generator_current_plus_the_fixed_mirror(tt):
    ranges, _ = tt
    fixed = IBIAS_UA * size("XM_RK")["W"] / size("XM_BN")["W"]
    assert ranges["reference_ua"] - ranges["generator_ua"] == pytest.approx(fixed, rel=0.03)


def test_servo_ends_add_up_to_the_span_between_them(tt):
    ranges, _ = tt
    span = ranges["vsv_to_top_mv"] + ranges["vsv_to_bottom_mv"]
    assert 0 < ranges["vsv_to_top_mv"] < span
    assert 0 < ranges["integrator_share"] < 1


# The deck takes XM_CL's limit as XM_BP's current times their width ratio,
# written as a number, so a resized device must be carried into the deck.
def test_integrator_limit_ratio_is_the_sizes():
    match = re.search(r"xm_bp\S*\[id\]\) \* ([\d.]+)/([\d.]+)", DECK.read_text())
    if match is None:
        pytest.fail(f"{DECK} no longer writes the integrator's limit as XM_BP's current times a ratio")
    assert float(match[1]) == size("XM_CL")["W"]
    assert float(match[2]) == size("XM_BP")["W"]
    assert size("XM_CL")["L"] == size("XM_BP")["L"]


# GARBLED INPUT
def test_a_netlist_without_the_shift_generator_gives_no_figures(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make netlists writes it")
    netlist = tmp_path / "fdda.spice"
    lines = NETLIST.read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XM_SHD ")) + "\n")
    run = simulate(configuration(tmp_path, netlist), ["ranges"], tmp_path / "out")
    assert run.returncode != 0
    assert "ranges tt" in run.stdout and "Error" in run.stdout
