import math
import re

import pytest

from nil_settle import dnl
from nil_settle.dnl import SEED, worst_case_dnl

N = 12
NC = 7
SIGMA_UNIT = 1e-3
CONVENTIONAL_SIGMA = 2 ** (N - NC) * math.sqrt(2**NC) * SIGMA_UNIT
DUAL_SIGMA = 2 ** (N - NC) * math.sqrt(2 ** (NC + 1)) * SIGMA_UNIT


@pytest.fixture(scope="module")
def conventional():
    return worst_case_dnl(N, NC, "conventional", SIGMA_UNIT)


@pytest.fixture(scope="module")
def dual():
    return worst_case_dnl(N, NC, "dual", SIGMA_UNIT)


# CLOSED FORMS
def test_conventional_sigma(conventional):
    assert conventional.sigma_lsb == pytest.approx(CONVENTIONAL_SIGMA, rel=0.03)
    assert conventional.three_sigma_lsb == pytest.approx(3 * conventional.sigma_lsb)
    assert conventional.three_sigma_cdac_lsb == pytest.approx(conventional.three_sigma_lsb / 2 ** (N - NC))


def test_dual_sigma(dual):
    assert dual.sigma_lsb == pytest.approx(DUAL_SIGMA, rel=0.03)
    assert dual.sigma_lsb != pytest.approx(CONVENTIONAL_SIGMA, rel=0.03)


# WORST TRANSITIONS
def test_conventional_worst_at_mid_scale(conventional):
    assert conventional.transition == f"conventional, code {2 ** (NC - 1) - 1} to code {2 ** (NC - 1)}"


def test_dual_worst_across_dacs_near_full_scale(dual):
    found = re.match(r"dual, DAC(\d) code (\d+) to DAC(\d) code (\d+)", dual.transition)
    assert found, dual.transition
    low_dac, low_code, high_dac, high_code = found.groups()
    assert low_dac != high_dac
    assert int(low_code) >= 2**NC - 8
    assert int(high_code) >= 2**NC - 8


# SEED AND BOUND
def test_same_seed_same_figures(conventional):
    assert worst_case_dnl(N, NC, "conventional", SIGMA_UNIT, seed=SEED) == conventional
    other = worst_case_dnl(N, NC, "conventional", SIGMA_UNIT, seed=SEED + 1)
    assert other.sigma_lsb != conventional.sigma_lsb


def test_upper_bound(conventional, dual):
    for result in (conventional, dual):
        excess = result.upper_three_sigma_lsb / result.three_sigma_lsb - 1
        assert excess == pytest.approx(1.645 / math.sqrt(2 * result.samples), rel=0.05)


# BAD INPUT
@pytest.mark.parametrize(
    "arguments, name",
    [
        ((N, N + 1, "dual", SIGMA_UNIT, 100), "Nc"),
        ((N, NC, "dual", 0.0, 100), "sigma_unit"),
        ((N, NC, "dual", 1.0, 100), "sigma_unit"),
        ((N, NC, "dual", SIGMA_UNIT, 1), "samples"),
        ((N, NC, "single", SIGMA_UNIT, 100), "scheme"),
        (("12", NC, "dual", SIGMA_UNIT, 100), r"\bN\b"),
        ((N, 7.5, "dual", SIGMA_UNIT, 100), "Nc"),
    ],
)
def test_bad_input(arguments, name):
    with pytest.raises(ValueError, match=name):
        worst_case_dnl(*arguments)


# NORMALISED DACS
def test_normalised_dual_dac_loses_the_root_two():
    normalised = worst_case_dnl(N, NC, "dual", SIGMA_UNIT, normalised=True)
    assert normalised.normalised
    assert normalised.sigma_lsb == pytest.approx(CONVENTIONAL_SIGMA, rel=0.03)
    assert normalised.sigma_lsb != pytest.approx(DUAL_SIGMA, rel=0.03)


# SEGMENT ENDS
def test_segment_ends_hold_the_worst_of_every_step(monkeypatch):
    ends = worst_case_dnl(8, 4, "dual", SIGMA_UNIT, samples=2000)
    monkeypatch.setattr(dnl, "segment_ends", lambda M: list(range((1 << M) - 1)))
    every = worst_case_dnl(8, 4, "dual", SIGMA_UNIT, samples=2000)
    assert every.sigma_lsb == pytest.approx(ends.sigma_lsb, rel=1e-12)
