import json
import subprocess
import sys
from pathlib import Path

import pytest

from nil_settle import dnl, sizing
from nil_settle.inputs import load

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "fdda.toml"
PROOF = load(DESIGN)
LIMIT = 0.5


def sigma_at(unit):
    return PROOF.mismatch * (PROOF.reference_unit / unit) ** 0.5


def monte_carlo(scheme, unit):
    return dnl.worst_case_dnl(PROOF.resolution, PROOF.capacitive_bits, scheme, sigma_at(unit))


# DESIGN REVIEW R6
@pytest.mark.parametrize("scheme", ["conventional", "dual"])
def test_sized_unit_passes_with_its_upper_bound(scheme):
    sized = sizing.unit_capacitor(PROOF, scheme)
    result = monte_carlo(scheme, sized["unit"])
    assert result.samples == 20000
    assert result.upper_three_sigma_lsb < LIMIT
    assert result.three_sigma_lsb == pytest.approx(sized["three_sigma_lsb"], rel=0.03)


@pytest.mark.parametrize("scheme", ["conventional", "dual"])
def test_unit_five_percent_below_the_boundary_fails(scheme):
    boundary = sizing.unit_capacitor(PROOF, scheme)["boundary"]
    assert monte_carlo(scheme, 0.95 * boundary).upper_three_sigma_lsb > LIMIT


def test_closed_form_tells_the_schemes_apart():
    sized = sizing.unit_capacitor(PROOF, "conventional")
    dual = monte_carlo("dual", sized["unit"])
    assert dual.three_sigma_lsb == pytest.approx(2**0.5 * sized["three_sigma_lsb"], rel=0.03)
    assert dual.three_sigma_lsb != pytest.approx(sized["three_sigma_lsb"], rel=0.1)


# DESIGN REVIEW R5
def test_unit_sized_in_capacitive_dac_lsbs_misses_by_the_step():
    slip = sizing.unit_capacitor(PROOF, "dual")["boundary_in_dac_lsbs"]
    result = monte_carlo("dual", slip)
    step = 2 ** (PROOF.resolution - PROOF.capacitive_bits)
    assert result.three_sigma_cdac_lsb == pytest.approx(LIMIT, rel=0.03)
    assert result.three_sigma_lsb == pytest.approx(LIMIT * step, rel=0.03)


# COMMAND
def dnl_command(tmp_path, *options):
    return subprocess.run(
        [sys.executable, "-m", "nil_settle", "dnl", str(DESIGN), "--output", str(tmp_path), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def test_dnl_command_reports_both_schemes(tmp_path):
    result = dnl_command(tmp_path)
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "fdda.json").read_text())
    for scheme in ("conventional", "dual"):
        figures = report["schemes"][scheme]
        assert figures["passed"]
        assert figures["monte_carlo"]["upper_three_sigma_lsb"] < LIMIT


@pytest.mark.parametrize("factor,status", [(0.95, 3), (1.05, 0)])
def test_dnl_command_at_a_given_unit(tmp_path, factor, status):
    boundary = sizing.unit_capacitor(PROOF, "dual")["boundary"]
    result = dnl_command(tmp_path, "--unit", str(factor * boundary))
    assert result.returncode == status, result.stderr
    report = json.loads((tmp_path / "fdda.json").read_text())
    assert report["schemes"]["dual"]["passed"] is (status == 0)
    assert report["schemes"]["conventional"]["passed"]


@pytest.mark.parametrize("option,value", [
    ("--unit", "0"), ("--unit", "inf"), ("--unit", "nan"), ("--unit", "1.01e-7"),
    ("--unit", "1e-30"), ("--samples", "1"), ("--samples", "1000001"),
])
def test_dnl_command_rejects_a_bad_option(tmp_path, option, value):
    result = dnl_command(tmp_path, option, value)
    assert result.returncode == 2
    assert option in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "fdda.json").exists()
