import math
import shutil
from pathlib import Path

import pytest

from nil_settle import kit, tables
from nil_settle.tables import Table, TableError

FIXTURE = Path(__file__).parent / "fixtures" / "tables"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


@pytest.fixture(scope="module", params=DEVICES)
def table(request):
    return Table.load(FIXTURE, request.param, "tt")


def copy_fixture(tmp_path):
    root = tmp_path / "tables"
    shutil.copytree(FIXTURE, root)
    return root


def synthetic_rows(curve):
    """A one-length table whose gm/ID follows curve over VGS = 0, 0.1, ..."""
    rows = []
    for length in (1.0, 2.0):
        for index, gm_id in enumerate(curve):
            for vds in (0.5, 1.0):
                for vsb in (0.0, 0.5):
                    rows.append([length, 0.1 * index, vds, vsb, 1.0 + index, gm_id, 0.1, 2.0, 1e9])
    return rows


# FIXTURE AGAINST THE DIRECT OPERATING POINT
@pytest.mark.parametrize("device", DEVICES)
def test_one_point_of_each_table_matches_the_direct_operating_point(device):
    table = Table.load(FIXTURE, device, "tt")
    log = (FIXTURE / device / "tt" / "point" / "ngspice.log").read_text()
    differences = tables.compare_point(table.at(**tables.CHECK_POINT), tables.point_figures(log))
    assert all(abs(value) <= tables.CHECK_TOLERANCE for value in differences.values())


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("name", tables.QUANTITIES)
@pytest.mark.parametrize("factor", (2.0, 0.5, -1.0))
def test_a_factor_of_two_or_a_swapped_sign_fails_the_point_check(device, name, factor):
    table = Table.load(FIXTURE, device, "tt")
    log = (FIXTURE / device / "tt" / "point" / "ngspice.log").read_text()
    figures = table.at(**tables.CHECK_POINT)
    figures[name] *= factor
    with pytest.raises(TableError, match=name):
        tables.compare_point(figures, tables.point_figures(log))


@pytest.mark.parametrize("sign", (1, -1))
def test_the_point_check_fails_just_past_its_tolerance_in_both_directions(sign):
    direct = {name: 1.0 for name in tables.QUANTITIES}
    inside = {name: 1.0 + sign * 0.99 * tables.CHECK_TOLERANCE for name in tables.QUANTITIES}
    outside = dict(inside, gds_id_per_v=1.0 + sign * 1.01 * tables.CHECK_TOLERANCE)
    tables.compare_point(inside, direct)
    with pytest.raises(TableError, match="gds_id_per_v"):
        tables.compare_point(outside, direct)


def test_the_pmos_operating_point_is_read_as_magnitudes():
    log = (FIXTURE / "pfet_g5v0d10v5" / "tt" / "point" / "ngspice.log").read_text()
    figures = tables.point_figures(log)
    assert all(value > 0 for value in figures.values())


@pytest.mark.parametrize("missing", ("id", "gm", "gds", "cgg"))
def test_an_operating_point_without_a_figure_fails(missing):
    log = (FIXTURE / "nfet_g5v0d10v5" / "tt" / "point" / "ngspice.log").read_text()
    kept = "\n".join(line for line in log.splitlines() if f"[{missing}] =" not in line)
    with pytest.raises(TableError, match=missing):
        tables.point_figures(kept)


def test_a_garbled_operating_point_fails():
    log = (FIXTURE / "nfet_g5v0d10v5" / "tt" / "point" / "ngspice.log").read_text()
    garbled = log.replace("[gm] = ", "[gm] = x")
    with pytest.raises(TableError, match="gm"):
        tables.point_figures(garbled)


# HAND CALCULATIONS
def test_fixture_figures_agree_with_each_other(table):
    figures = table.at(length=1.0, vgs=1.5, vds=1.6, vsb=0.0)
    transit = figures["gm_id_per_v"] * figures["id_w_ua_per_um"] * 1e-6 / (figures["cgg_w_ff_per_um"] * 1e-15)
    assert figures["ft_hz"] == pytest.approx(transit / (2 * math.pi), rel=1e-3)


def test_nmos_carries_more_current_than_pmos_at_the_same_bias():
    nmos = Table.load(FIXTURE, "nfet_g5v0d10v5", "tt").at(length=1.0, vgs=1.5, vds=1.6, vsb=0.0)
    pmos = Table.load(FIXTURE, "pfet_g5v0d10v5", "tt").at(length=1.0, vgs=1.5, vds=1.6, vsb=0.0)
    assert 1.5 < nmos["id_w_ua_per_um"] / pmos["id_w_ua_per_um"] < 6


def test_body_bias_lowers_the_current(table):
    at_zero = table.at(length=1.0, vgs=1.2, vds=1.6, vsb=0.0)["id_w_ua_per_um"]
    at_body = table.at(length=1.0, vgs=1.2, vds=1.6, vsb=0.4)["id_w_ua_per_um"]
    assert at_body < at_zero


def test_square_law_gives_gm_over_id_near_two_over_overdrive():
    table = Table.load(FIXTURE, "nfet_g5v0d10v5", "tt")
    point = table.size(gm_id=5.0, length=2.0, current=10e-6, vds=1.6, vsb=0.0)
    threshold_side = table.size(gm_id=10.0, length=2.0, current=10e-6, vds=1.6, vsb=0.0)
    overdrive = point.vgs - threshold_side.vgs
    # From gm/ID = 10 (Veff 0.2 V) to gm/ID = 5 (Veff 0.4 V) the square law adds 0.2 V.
    assert overdrive == pytest.approx(0.2, rel=0.35)


def test_size_gives_the_width_that_carries_the_current(table):
    point = table.size(gm_id=10.0, length=1.0, current=11.7e-6, vds=1.0, vsb=0.0)
    assert point.gm_id == pytest.approx(10.0, rel=0.02)
    assert point.width_um == pytest.approx(11.7 / point.id_w)
    doubled = table.size(gm_id=10.0, length=1.0, current=23.4e-6, vds=1.0, vsb=0.0)
    assert doubled.width_um == pytest.approx(2 * point.width_um)


def test_lower_gm_over_id_needs_more_overdrive(table):
    strong = table.size(gm_id=6.0, length=1.0, current=10e-6, vds=1.0, vsb=0.0)
    moderate = table.size(gm_id=12.0, length=1.0, current=10e-6, vds=1.0, vsb=0.0)
    assert strong.vgs > moderate.vgs
    assert strong.width_um < moderate.width_um


# CROSSING ON THE STRONG-INVERSION SIDE
@pytest.mark.parametrize(
    "curve, expected",
    (
        ((20, 25, 30, 25, 20, 15, 10), 0.4),
        ((10, 15, 20, 25, 30, 25, 20), 0.6),
    ),
)
def test_the_crossing_above_the_peak_is_taken_whichever_side_comes_first(curve, expected):
    table = Table("synthetic", "tt", synthetic_rows(curve))
    assert table.vgs_for(20.0, length=1.0, vds=0.5, vsb=0.0) == pytest.approx(expected)


def test_a_curve_peaking_at_the_top_of_the_sweep_refuses_a_lower_target():
    table = Table("synthetic", "tt", synthetic_rows((10, 15, 20, 25, 30)))
    with pytest.raises(TableError, match="outside"):
        table.vgs_for(20.0, length=1.0, vds=0.5, vsb=0.0)


# INTERPOLATION RANGES
@pytest.mark.parametrize(
    "name, value",
    (
        ("length", 0.49),
        ("length", 2.01),
        ("vgs", -0.01),
        ("vgs", 2.01),
        ("vds", 0.09),
        ("vds", 3.61),
        ("vsb", -0.01),
        ("vsb", 0.41),
    ),
)
def test_a_point_just_past_each_range_fails(table, name, value):
    point = {"length": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.0, name: value}
    with pytest.raises(TableError, match=name):
        table.at(**point)


def test_gm_over_id_just_above_the_peak_fails(table):
    vgs = table.axes[1]
    peak = max(table.at(length=1.0, vgs=float(value), vds=1.0, vsb=0.0)["gm_id_per_v"] for value in vgs)
    table.size(gm_id=0.999 * peak, length=1.0, current=1e-6, vds=1.0, vsb=0.0)
    with pytest.raises(TableError, match="outside"):
        table.size(gm_id=1.001 * peak, length=1.0, current=1e-6, vds=1.0, vsb=0.0)


def test_gm_over_id_just_below_the_top_of_the_sweep_fails(table):
    lowest = table.at(length=1.0, vgs=float(table.axes[1][-1]), vds=1.0, vsb=0.0)["gm_id_per_v"]
    table.size(gm_id=1.001 * lowest, length=1.0, current=1e-6, vds=1.0, vsb=0.0)
    with pytest.raises(TableError, match="outside"):
        table.size(gm_id=0.999 * lowest, length=1.0, current=1e-6, vds=1.0, vsb=0.0)


def test_size_outside_the_lengths_fails(table):
    with pytest.raises(TableError, match="length"):
        table.size(gm_id=10.0, length=2.01, current=1e-6, vds=1.0, vsb=0.0)


def test_a_current_of_zero_fails(table):
    with pytest.raises(TableError, match="current"):
        table.size(gm_id=10.0, length=1.0, current=0.0, vds=1.0, vsb=0.0)


# MISSING AND GARBLED TABLES
def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no tables"):
        Table.load(tmp_path, "nfet_g5v0d10v5", "tt")


def test_an_unknown_corner_fails():
    with pytest.raises(TableError, match="no tables"):
        Table.load(FIXTURE, "nfet_g5v0d10v5", "ss_hot")


def edit_table(root, edit):
    path = root / "nfet_g5v0d10v5" / "tt" / "l_1" / "table.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize(
    "edit, message",
    (
        (lambda lines: lines[:-40], "fill a grid"),
        (lambda lines: lines[:100] + [lines[100].replace(",", ";")] + lines[101:], "garbled"),
        (lambda lines: lines[:100] + [lines[100] + ",7"] + lines[101:], "garbled"),
        (lambda lines: lines[:100] + [lines[100].rsplit(",", 1)[0] + ",nan"] + lines[101:], "finite"),
        (lambda lines: lines[1:], "generator"),
        (lambda lines: [lines[0], lines[1].replace("gm_id_per_v", "gm_per_v")] + lines[2:], "columns"),
        (lambda lines: lines[:2], "no rows"),
    ),
)
def test_a_garbled_or_truncated_table_fails(tmp_path, edit, message):
    root = copy_fixture(tmp_path)
    edit_table(root, edit)
    with pytest.raises(TableError, match=message):
        Table.load(root, "nfet_g5v0d10v5", "tt")


# SWEEP OUTPUT AND DECKS
SWEEP_HEADER = " v-sweep v(g) v(d) vsb_v id gm gds cgg"


def test_sweep_output_becomes_table_rows():
    text = f"{SWEEP_HEADER}\n -1.2 -1.2 -1.6 0.4 2e-5 1e-4 2e-7 3e-14\n"
    (row,) = tables.sweep_rows(text, 1.0)
    assert row[:4] == (1.0, 1.2, 1.6, 0.4)
    assert row[4] == pytest.approx(2.0)
    assert row[5] == pytest.approx(5.0)
    assert row[6] == pytest.approx(0.01)
    assert row[7] == pytest.approx(3.0)
    assert row[8] == pytest.approx(1e-4 / (2 * math.pi * 3e-14))


@pytest.mark.parametrize(
    "line, message",
    (
        (" 1.2 1.2 1.6 0.4 2e-5 1e-4 2e-7", "eight numbers"),
        (" 1.2 1.2 1.6 0.4 2e-5 1e-4 2e-7 x", "eight numbers"),
        (" 1.2 1.2 1.6 0.4 -2e-5 1e-4 2e-7 3e-14", "not positive"),
        (" 1.2 1.2 1.6 0.4 2e-5 1e-4 2e-7 0", "not positive"),
    ),
)
def test_garbled_sweep_output_fails(line, message):
    with pytest.raises(TableError, match=message):
        tables.sweep_rows(f"{SWEEP_HEADER}\n{line}\n", 1.0)


def test_empty_sweep_output_fails():
    with pytest.raises(TableError, match="no rows"):
        tables.sweep_rows(f"{SWEEP_HEADER}\n", 1.0)


@pytest.mark.parametrize("device, sign", (("nfet_g5v0d10v5", ""), ("pfet_g5v0d10v5", "-")))
def test_the_sweep_deck_drives_each_device_in_its_own_sense(device, sign):
    corner = kit.Corner("tt", "tt", 3.3, 27)
    deck = tables.sweep_deck(device, corner, 1.0, tables.GRIDS["fixture"])
    assert f"dc vg 0 {sign}2 {sign}0.05 vd {sign}0.1 {sign}3.6 {sign}0.5" in deck
    body = "-0.4" if sign == "" else "0.4"
    assert f"alter vb dc = {body}" in deck
    assert "set num_threads=1" in deck
    assert f"sky130_fd_pr__{device} w=10 l=1" in deck


def test_the_committed_fixture_came_from_the_fixture_grid():
    grid = tables.GRIDS["fixture"]
    for device in DEVICES:
        for length in grid.lengths:
            folder = FIXTURE / device / "tt" / tables.length_folder(length)
            deck = tables.sweep_deck(device, kit.corner_named("tt"), length, grid)
            committed = (folder / "sweep.sp").read_text()
            assert committed.split("\n.control")[1] == deck.split("\n.control")[1]
            assert (folder / "table.csv").read_text().startswith(tables.MADE_BY + ", fixture grid")
