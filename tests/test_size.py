import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nil_settle import sizing
from nil_settle.inputs import load

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "fdda.toml"
SEVEN_BIT = Path(__file__).parent / "cases" / "seven_bit.toml"
PROOF = load(DESIGN)


def nil_settle(*arguments, cwd=ROOT):
    return subprocess.run(
        [sys.executable, "-m", "nil_settle", *arguments],
        cwd=cwd, capture_output=True, text=True, timeout=120,
    )


def near(value, expected, tolerance=1e-3):
    return abs(value / expected - 1) < tolerance


# DRIVER AGAINST A HAND CALCULATION
def test_dual_driver_figures_match_the_hand_calculation():
    window = 1 / 6.5e6
    omega = 13 * math.log(2) / window
    rate = 1.0 / (0.25 * window)
    figures = sizing.driver(PROOF, "dual")

    assert near(figures["window"], 153.846e-9)
    assert near(figures["omega_required"], omega)
    assert near(figures["omega_slew_share"], omega / 0.75)
    assert near(figures["slew_rate"], 26.0e6)
    assert near(figures["tail_current_for_slew"], rate * 2e-12)
    assert near(figures["tail_current_for_bandwidth"], 0.2 * 4e-12 * (omega / 0.75) / 2)
    assert near(figures["tail_current"], 52.0e-6)


def test_conventional_window_is_one_thirteenth():
    conventional = sizing.driver(PROOF, "conventional")
    dual = sizing.driver(PROOF, "dual")
    assert near(dual["window"] / conventional["window"], 13, 1e-12)
    assert near(conventional["gbw_required"] / dual["gbw_required"], 13, 1e-12)


@pytest.mark.parametrize("budget,term", [(0.25, "slew rate"), (0.5, "bandwidth")])
def test_tail_current_is_the_larger_term_from_the_inputs(budget, term):
    figures = sizing.driver(dataclasses.replace(PROOF, slew_budget=budget), "dual")
    larger = max(figures["tail_current_for_bandwidth"], figures["tail_current_for_slew"])
    smaller = min(figures["tail_current_for_bandwidth"], figures["tail_current_for_slew"])
    assert smaller < larger
    assert figures["tail_current"] == larger
    assert figures["tail_current_set_by"] == term


# MIM UNIT
def test_mim_capacitance_matches_the_hand_calculation():
    drawn = 9.975
    assert near(sizing.mim_capacitance(10e-6), (2.00 * drawn**2 + 0.19 * 4 * drawn) * 1e-15, 1e-9)


@pytest.mark.parametrize("target", [3e-15, 206.6e-15, 16.1e-12])
def test_mim_side_is_the_smallest_on_the_grid(target):
    side = sizing.mim_side(target)
    steps = side / sizing.GRID
    assert abs(steps - round(steps)) < 1e-6
    assert sizing.mim_capacitance(side) >= target
    assert sizing.mim_capacitance(side - sizing.GRID) < target


def test_mim_side_keeps_the_minimum_width():
    assert sizing.mim_side(1e-18) == sizing.MIM_MIN_SIDE


def kit_parameter(text, name):
    match = re.search(rf"\b{name}\s*=\s*'?([-0-9.e]+)(u?)", text)
    assert match, f"{name} not found in the kit's models"
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def test_mim_constants_and_reference_match_the_kit():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    typical = (kit / "r+c" / "res_typical__cap_typical__lin.spice").read_text()
    models = (kit / "sky130_fd_pr__model__r+c.model.spice").read_text()
    mim = (kit.parents[1] / "libs.ref" / "sky130_fd_pr" / "spice"
           / "sky130_fd_pr__cap_mim_m3_1.model.spice").read_text()

    assert near(kit_parameter(typical, "camimc") / 1e-12, sizing.MIM_AREA, 1e-9)
    assert near(kit_parameter(typical, "cpmimc") / 1e-6, sizing.MIM_EDGE, 1e-9)
    assert near(kit_parameter(models, "m3_dw"), sizing.MIM_BIAS, 1e-9)

    pelgrom = float(re.search(r"AGAUSS\(0,1\.0,1\)\*0\.01\*([0-9.]+)\*", mim).group(1)) * 0.01
    drawn = (10e-6 + sizing.MIM_BIAS) / 1e-6
    assert near(PROOF.mismatch, pelgrom / drawn, 1e-3)
    assert near(PROOF.reference_unit, sizing.mim_capacitance(10e-6), 1e-3)


# UNIT AND DAC AGAINST A HAND CALCULATION
def test_dual_unit_figures_match_the_hand_calculation():
    weight = 2**5 * math.sqrt(2**8)
    area = sizing.unit_capacitor(PROOF, "dual")
    paper = sizing.unit_capacitor(PROOF, "dual", "constant")

    assert near(area["boundary"], 206.6e-15 * (3 * weight * 2.807e-3 / 0.5) ** 2)
    assert near(paper["boundary"], 206.6e-15 * 3 * weight * 2.807e-3 / 0.5)
    assert near(area["sigma_unit"], 2.807e-3 * math.sqrt(206.6e-15 / area["unit"]))
    assert near(area["three_sigma_lsb"], 3 * weight * area["sigma_unit"])
    assert near(sizing.size(PROOF)["dac"], 128 * area["unit"] * 1.0062)


# DAC AGAINST THE LOAD
def test_proof_block_dac_exceeds_its_load():
    report = sizing.size(PROOF)
    assert report["dac"] > 1000 * PROOF.load
    assert "2.08 nF" in report["stop"] and "2.00 pF" in report["stop"]


def test_stop_just_past_the_load():
    inputs = load(SEVEN_BIT)
    dac = sizing.size(inputs)["dac"]
    assert sizing.size(dataclasses.replace(inputs, load=dac * 1.001))["stop"] is None
    assert sizing.size(dataclasses.replace(inputs, load=dac * 0.999))["stop"]


def test_dac_counts_the_bottom_plate():
    inputs = load(SEVEN_BIT)
    bare = sizing.size(dataclasses.replace(inputs, bottom_plate=0.0))["dac"]
    assert near(sizing.size(inputs)["dac"] / bare, 1 + inputs.bottom_plate, 1e-12)


# COMMAND
def test_size_prints_both_bandwidths_and_stops_on_the_dac(tmp_path):
    result = nil_settle("size", str(DESIGN), "--output", str(tmp_path))
    assert result.returncode == 3
    gbw = next(line for line in result.stdout.splitlines() if line.startswith("GBW, requirement"))
    assert gbw.split()[-4:] == ["121", "MHz", "9.32", "MHz"]
    assert "stop" in result.stderr and "2.08 nF" in result.stderr and "2.00 pF" in result.stderr

    report = json.loads((tmp_path / "fdda.json").read_text())
    assert report["stop"] and report["gbw_load_reading"] == "both sides (2 Ct)"


def test_size_writes_a_report_that_fits(tmp_path):
    result = nil_settle("size", str(SEVEN_BIT), "--output", str(tmp_path))
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "seven_bit.json").read_text())
    assert report["stop"] is None
    assert report["dac"] < report["inputs"]["load"]


def test_size_without_the_mismatch_fails_and_writes_nothing(tmp_path):
    inputs = tmp_path / "fdda.toml"
    inputs.write_text(re.sub(r"(?m)^mismatch = .*\n", "", DESIGN.read_text()))
    output = tmp_path / "out"
    result = nil_settle("size", str(inputs), "--output", str(output))
    assert result.returncode == 2
    assert "capacitor.mismatch is missing" in result.stderr
    assert result.stdout == ""
    assert not output.exists()
