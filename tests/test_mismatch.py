import csv
import math
import re
import statistics
from pathlib import Path

import pytest

from nil_settle import kit, mismatch
from nil_settle.mismatch import CHECK_TOLERANCE, Fit, MismatchError

FIXTURES = Path(__file__).parent / "fixtures" / "mismatch"
SUMMARY = FIXTURES / "mismatch.csv"
FITTED = FIXTURES / "mismatch_fit.csv"
SAMPLES = FIXTURES / "nfet_g5v0d10v5_w80_samples.csv"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# At a fixed current the pfet's VGS moves 5 percent more than its delvto (a fit
# over 40 diodes at W = 16 um), so the kit's figure is held within 15 percent,
# which still fails a factor of sqrt(2).
KIT_TOLERANCE = 0.15

# Two independent 200-sample sigmas differ by about 7 percent (one standard error)
GM_ID_TOLERANCE = 0.20


def read_csv(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by nil_settle.mismatch")
    return list(csv.DictReader(lines[1:]))


@pytest.fixture(scope="module")
def table():
    return mismatch.load(SUMMARY)


@pytest.fixture(scope="module")
def fitted():
    return {row["device"]: row for row in read_csv(FITTED)}


# FIT AGAINST A HAND CALCULATION
def test_fit_weights_each_area_by_its_own_sigma():
    # Per-area coefficients r = sigma sqrt(area) of 10, 12 and 8; weights 1/sigma^2
    # give A = sum(1/r)/sum(1/r^2) = (37/120)/(30016/921600).
    found = mismatch.fit_coefficient([4, 16, 64], [5.0, 3.0, 1.0])
    assert found == pytest.approx(284160 / 30016)
    unweighted = (0.5 * 5 + 0.25 * 3 + 0.125 * 1) / (0.25 + 0.0625 + 0.015625)
    assert found != pytest.approx(unweighted, rel=0.01)


def test_fit_recovers_an_exact_area_law():
    areas = [96, 960, 9600]
    sigmas = [11.6 / math.sqrt(area) for area in areas]
    assert mismatch.fit_coefficient(areas, sigmas) == pytest.approx(11.6)


def made_up_rows(device, areas, sigmas):
    return [{"device": device, "use": "fit", "area_um2": area, "sigma_dvgs_mv": sigma,
             "sigma_di_pct": sigma / 2} for area, sigma in zip(areas, sigmas)]


def test_fit_span_is_the_same_in_either_order():
    rows = made_up_rows(NFET, [96, 960, 9600], [1.2, 0.37, 0.12])
    forward = mismatch.fit(rows, NFET)
    backward = mismatch.fit(rows[::-1], NFET)
    assert (forward.area_min, forward.area_max) == (96, 9600)
    assert backward == forward
    assert forward.a_i == pytest.approx(forward.a_vgs / 2)


def test_fit_needs_three_areas():
    rows = made_up_rows(NFET, [96, 960, 960], [1.2, 0.37, 0.38])
    with pytest.raises(MismatchError):
        mismatch.fit(rows, NFET)


def test_fixture_fit_matches_its_fit_file(table, fitted):
    for device in kit.DEVICES:
        row = fitted[device]
        assert table.fits[device].a_vgs == pytest.approx(float(row["a_vgs_mv_um"]), rel=1e-5)
        assert table.fits[device].a_i == pytest.approx(float(row["a_i_pct_um"]), rel=1e-5)
        assert table.fits[device].area_min == float(row["area_min_um2"])
        assert table.fits[device].area_max == float(row["area_max_um2"])


# AGAINST THE KIT
def kit_mismatch(device):
    text = (kit.kit_root() / "models_global.spice").read_text()
    match = re.search(rf"\bsw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-0-9.e+]+)", text)
    assert match, f"sw_mm_vth0 of {device} not found in the kit's models"
    return float(match.group(1))


def test_kit_pair_coefficients_are_11_6_and_17_0():
    assert math.sqrt(2) * 1e3 * kit_mismatch(NFET) == pytest.approx(11.6, abs=0.05)
    assert math.sqrt(2) * 1e3 * kit_mismatch(PFET) == pytest.approx(17.0, abs=0.05)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_vgs_coefficient_matches_the_kit(table, device):
    expected = math.sqrt(2) * 1e3 * kit_mismatch(device)
    assert table.fits[device].a_vgs == pytest.approx(expected, rel=KIT_TOLERANCE)
    assert not table.fits[device].a_vgs == pytest.approx(math.sqrt(2) * expected, rel=KIT_TOLERANCE)
    assert not table.fits[device].a_vgs == pytest.approx(expected / math.sqrt(2), rel=KIT_TOLERANCE)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_current_mismatch_is_gm_over_id_times_vgs_mismatch(table, device):
    row = max((r for r in table.rows if r["device"] == device), key=lambda r: r["area_um2"])
    expected_pct = row["gm_id_per_v"] * row["sigma_dvgs_mv"] * 1e-3 * 100
    assert row["sigma_di_pct"] == pytest.approx(expected_pct, rel=GM_ID_TOLERANCE)


# ONE DECK'S SAMPLES
def test_summary_row_is_the_statistics_of_its_samples(table):
    lines = SAMPLES.read_text().splitlines()
    assert lines[0].startswith("# made by nil_settle.mismatch: nfet_g5v0d10v5 W=80")
    rows = list(csv.DictReader(lines[1:]))
    dvgs = [float(r["dvgs_mv"]) for r in rows]
    di = [float(r["di_pct"]) for r in rows]
    assert len(rows) == mismatch.SAMPLES

    row = next(r for r in table.rows if r["device"] == NFET and r["w_um"] == 80)
    assert row["sigma_dvgs_mv"] == pytest.approx(statistics.stdev(dvgs), rel=1e-4)
    assert row["sigma_di_pct"] == pytest.approx(statistics.stdev(di), rel=1e-4)
    assert row["mean_dvgs_mv"] == pytest.approx(statistics.mean(dvgs), abs=1e-5)
    assert row["mean_di_pct"] == pytest.approx(statistics.mean(di), abs=1e-5)
    assert mismatch.statistics(dvgs, di)["sigma_dvgs_mv"] == pytest.approx(statistics.stdev(dvgs))


# COMPARISON WITH THE DIRECT RUN
MADE_UP_FIT = Fit(device=NFET, area_min=100, area_max=10000, a_vgs=10.0, a_i=8.0)


def check_against(ratio_dvgs, ratio_di):
    area = 1000
    row = {"device": NFET, "area_um2": area,
           "sigma_dvgs_mv": 10.0 / math.sqrt(area) / ratio_dvgs,
           "sigma_di_pct": 8.0 / math.sqrt(area) / ratio_di}
    return mismatch.compare(MADE_UP_FIT, row)


@pytest.mark.parametrize("ratio", [1 + CHECK_TOLERANCE - 1e-6, 1 - CHECK_TOLERANCE + 1e-6, 1.0])
def test_comparison_passes_just_inside(ratio):
    assert check_against(ratio, 1.0)[0] == pytest.approx(ratio)
    assert check_against(1.0, ratio)[1] == pytest.approx(ratio)


OUTSIDE = [1 + CHECK_TOLERANCE + 1e-6, 1 - CHECK_TOLERANCE - 1e-6, 2.0, 0.5]


@pytest.mark.parametrize("ratio", OUTSIDE)
def test_comparison_fails_just_outside(ratio):
    with pytest.raises(MismatchError, match="sigma\\(dVGS\\)"):
        check_against(ratio, 1.0)
    with pytest.raises(MismatchError, match="sigma\\(dI/I\\)"):
        check_against(1.0, ratio)


def test_comparison_needs_its_area_inside_the_span():
    row = {"device": NFET, "area_um2": 20000, "sigma_dvgs_mv": 0.07, "sigma_di_pct": 0.06}
    with pytest.raises(MismatchError, match="span"):
        mismatch.compare(MADE_UP_FIT, row)


def test_fixture_comparison_is_the_fit_file_ratio(table, fitted):
    for device in kit.DEVICES:
        check = next(r for r in table.rows if r["device"] == device and r["use"] == "check")
        ratios = mismatch.compare(table.fits[device], check)
        assert ratios[0] == pytest.approx(float(fitted[device]["check_dvgs_ratio"]), rel=1e-5)
        assert ratios[1] == pytest.approx(float(fitted[device]["check_di_ratio"]), rel=1e-5)


# LOOKUP
def test_lookup_matches_the_area_law(table, fitted):
    sigma = table.sigma(PFET, 2500)
    assert sigma.dvgs_mv == pytest.approx(float(fitted[PFET]["a_vgs_mv_um"]) / 50, rel=1e-5)
    assert sigma.di_pct == pytest.approx(float(fitted[PFET]["a_i_pct_um"]) / 50, rel=1e-5)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_lookup_holds_at_both_ends_and_fails_just_outside(table, device):
    low, high = table.fits[device].area_min, table.fits[device].area_max
    assert table.sigma(device, low).dvgs_mv > table.sigma(device, high).dvgs_mv
    for area in (low * (1 - 1e-9), high * (1 + 1e-9), 0, -low, math.nan):
        with pytest.raises(MismatchError):
            table.sigma(device, area)


@pytest.mark.parametrize("device", ["nokit", "sky130_fd_pr__nfet_g5v0d10v5", ""])
def test_unknown_device_fails(table, device):
    with pytest.raises(MismatchError, match="no device"):
        table.sigma(device, 1000)


# BROKEN SUMMARIES
def write(tmp_path, text):
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    return path


def test_missing_summary_fails(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.load(tmp_path / "mismatch.csv")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0.388504", "0.38x504"),
    lambda text: text.replace("0.388504", "nan"),
    lambda text: text.replace("0.388504", "-0.388504"),
    lambda text: text.replace("sigma_dvgs_mv", "sigma_vt_mv"),
    lambda text: text.replace("nfet_g5v0d10v5,fit,80,12,960", "nokit,fit,80,12,960"),
    lambda text: text.replace("nfet_g5v0d10v5,fit,80,12,960", "nfet_g5v0d10v5,fit,80,12,9600"),
    lambda text: text.replace("nfet_g5v0d10v5,check", "nfet_g5v0d10v5,fit"),
    lambda text: text.replace(",0.2,", ",0.2,,", 1),
    lambda text: text.split("\n", 1)[1],
    lambda text: "",
])
def test_garbled_summary_fails(tmp_path, change):
    text = SUMMARY.read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(MismatchError):
        mismatch.load(write(tmp_path, changed))


@pytest.mark.parametrize("keep", [0.97, 0.6, 0.3])
def test_truncated_summary_fails(tmp_path, keep):
    text = SUMMARY.read_text()
    with pytest.raises(MismatchError):
        mismatch.load(write(tmp_path, text[:int(keep * len(text))]))


def test_summary_without_its_last_row_fails(tmp_path):
    lines = SUMMARY.read_text().splitlines(keepends=True)
    with pytest.raises(MismatchError, match="check rows"):
        mismatch.load(write(tmp_path, "".join(lines[:-1])))


def test_summary_whose_check_misses_fails(tmp_path):
    text = SUMMARY.read_text().replace("0.199519", "0.399519")
    with pytest.raises(MismatchError, match="direct run"):
        mismatch.load(write(tmp_path, text))


def test_summary_cut_inside_its_last_value_fails(tmp_path):
    text = SUMMARY.read_text()
    with pytest.raises(MismatchError, match="cut short"):
        mismatch.load(write(tmp_path, text[:-3]))


def test_summary_whose_rows_share_a_seed_fails(tmp_path):
    text = SUMMARY.read_text().replace(",200,1080,", ",200,1008,")
    with pytest.raises(MismatchError, match="seed"):
        mismatch.load(write(tmp_path, text))


# RAW FILES AND SAMPLES
RAW = """Title: * made up
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(ga0)\tvoltage
\t1\tv(gb0)\tvoltage
\t2\ti(em0)\tcurrent
Values:
 0\t1.001e+00
\t1.002e+00
\t-1.6e-05
"""


def test_raw_file_is_read_by_name():
    values = mismatch.parse_raw(RAW)
    assert values == {"v(ga0)": 1.001, "v(gb0)": 1.002, "i(em0)": -1.6e-05}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Variables: 3", "No. Variables: 4"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("\t-1.6e-05\n", ""),
    lambda text: text.replace("1.002e+00", "1.0O2e+00"),
    lambda text: text.replace("Values:", "Value:"),
])
def test_garbled_raw_file_fails(change):
    with pytest.raises(MismatchError):
        mismatch.parse_raw(change(RAW))


def made_up_values(run, mirror_sign):
    values = {}
    for k in range(mismatch.SAMPLES):
        values[f"v(ga{k})"] = 1.0 + 1e-3 * (k % 2)
        values[f"v(gb{k})"] = 1.0
        values[f"i(em{k})"] = mirror_sign * 1.01 * run.current
    return values


@pytest.mark.parametrize("device, sign", [(NFET, -1), (PFET, 1)])
def test_samples_follow_each_device_polarity(device, sign):
    run = mismatch.Run(device, "fit", 80, 1080, Path("nowhere"))
    dvgs, di = mismatch.samples(run, made_up_values(run, sign))
    assert dvgs[:2] == pytest.approx([0.0, 1.0])
    assert di == pytest.approx([1.0] * mismatch.SAMPLES)
    with pytest.raises(MismatchError, match="mirror 0"):
        mismatch.samples(run, made_up_values(run, -sign))


def test_samples_need_every_pair():
    run = mismatch.Run(NFET, "fit", 80, 1080, Path("nowhere"))
    values = made_up_values(run, -1)
    del values[f"v(gb{mismatch.SAMPLES - 1})"]
    with pytest.raises(MismatchError, match="has no"):
        mismatch.samples(run, values)


def test_nominal_device_must_carry_its_source_current():
    run = mismatch.Run(PFET, "fit", 80, 2080, Path("nowhere"))
    values = {"gm": 8.2e-5, "id": 1.6e-5, "vgs": -1.39}
    assert mismatch.nominal(run, values)["gm_id_per_v"] == pytest.approx(5.125)
    with pytest.raises(MismatchError, match="nominal"):
        mismatch.nominal(run, dict(values, id=1.62e-5))


# DECKS AND PLAN
def test_every_deck_has_its_own_seed_and_folder(tmp_path):
    runs = mismatch.plan(tmp_path)
    assert len({run.seed for run in runs}) == len(runs) == 8
    assert len({run.folder for run in runs}) == len(runs)
    assert tmp_path / "mismatch" / "pfet_g5v0d10v5_w250" in {run.folder for run in runs}
    for device in kit.DEVICES:
        used = [run for run in runs if run.device == device]
        fit_areas = [run.width * mismatch.LENGTH_UM for run in used if run.use == "fit"]
        check = [run for run in used if run.use == "check"]
        assert len(check) == 1
        assert min(fit_areas) < check[0].width * mismatch.LENGTH_UM < max(fit_areas)


def test_pairs_deck_holds_independent_pairs_and_one_op():
    run = mismatch.Run(PFET, "fit", 80, 2080, Path("nowhere"))
    deck = mismatch.pairs_deck(run, kit.Corner("tt", "tt", 3.3, 27))
    lines = deck.splitlines()
    transistors = [line for line in lines if line.startswith("x")]
    assert len(transistors) == 4 * mismatch.SAMPLES
    assert len({line.split()[0] for line in transistors}) == len(transistors)
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=2080" in lines
    assert "set num_threads=1" in lines
    assert lines.count("op") == 1
    assert "em0 dm0 0 gr0 0 1" in lines
    assert "xm0 dm0 gr0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=12" in lines
    assert "ia0 ga0 0 1.600000e-05" in lines


def test_build_needs_a_whole_number_of_jobs(tmp_path):
    for jobs in (0, 1.5, True):
        with pytest.raises(MismatchError, match="jobs"):
            mismatch.build(tmp_path, jobs)
    assert not (tmp_path / "mismatch").exists()
