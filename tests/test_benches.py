import pytest

from nil_settle import benches
from nil_settle.benches import PAIRS, Agreement, BenchError, compare, figures

SETTLE = next(pair for pair in PAIRS if pair.short == "settle")
LOOP = next(pair for pair in PAIRS if pair.short == "loop")

PRINTED = """settle tt: dev_window=-0.0056717..0.0086722, error_uv=880.72, settled=0, t_settle_ns=285.89, sr_fall_vus=35.516
row settling, missed: 880.72 uV (at most 244) at tt
settle ss_hot: error_uv=912.5, settled=0, t_settle_ns=290.1, sr_fall_vus=30.2
"""


# PRINTED FIGURES
def test_figures_of_each_corner_are_read():
    assert figures(PRINTED, "settle", "tt")["error_uv"] == 880.72
    assert figures(PRINTED, "settle", "ss_hot")["error_uv"] == 912.5


def test_a_figure_printed_twice_is_a_range():
    assert figures(PRINTED, "settle", "tt")["dev_window"] == (-0.0056717, 0.0086722)


def test_a_corner_with_no_figures_fails():
    with pytest.raises(BenchError, match="no figures of settle at ff_cold"):
        figures(PRINTED, "settle", "ff_cold")


@pytest.mark.parametrize("garbled", ["error_uv=nan-ish", "error_uv", "error_uv=1..x"])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(BenchError, match="cannot read the figure"):
        figures(f"settle tt: {garbled}, settled=0\n", "settle", "tt")


# AGREEMENT
# The settle error may differ by 5 percent of the long form's figure or by 5 uV,
# whichever is more, and a margin by 0.5 degree.
@pytest.mark.parametrize("short, long, agrees", [
    (1049.9, 1000.0, True),
    (1050.1, 1000.0, False),
    (950.1, 1000.0, True),
    (949.9, 1000.0, False),
    (44.9, 40.0, True),
    (45.1, 40.0, False),
    (35.1, 40.0, True),
    (34.9, 40.0, False),
])
def test_settle_error_agreement_just_inside_and_past_its_limit(short, long, agrees):
    [agreement] = SETTLE.agreements
    assert agreement.agrees(short, long) is agrees


@pytest.mark.parametrize("short, long, agrees", [
    (60.49, 60.0, True),
    (60.51, 60.0, False),
    (59.51, 60.0, True),
    (59.49, 60.0, False),
])
def test_margin_agreement_just_inside_and_past_its_limit(short, long, agrees):
    [agreement] = LOOP.agreements
    assert agreement.agrees(short, long) is agrees


def test_a_figure_that_is_not_finite_never_agrees():
    agreement = Agreement("pm_deg", "deg", absolute=0.5)
    assert not agreement.agrees(float("nan"), 60.0)
    assert not agreement.agrees(60.0, float("inf"))


def test_compare_rows_and_verdicts():
    rows = compare(SETTLE, {"error_uv": 880.72, "t_settle_ns": 285.9, "sr_fall_vus": 35.5},
                   {"error_uv": 1000.0, "t_settle_ns": 290.0, "sr_fall_vus": 35.1})
    assert rows[0] == ("error_uv", "uV", 880.72, 1000.0, 50.0, False)
    assert [row[0] for row in rows[1:]] == ["t_settle_ns", "sr_fall_vus"]
    assert all(row[5] is None for row in rows[1:])


@pytest.mark.parametrize("short, long", [({}, {"error_uv": 1.0}), ({"error_uv": 1.0}, {})])
def test_compare_fails_on_a_missing_figure_in_either_form(short, long):
    with pytest.raises(BenchError, match="printed no error_uv"):
        compare(SETTLE, short, long)


def test_compare_fails_on_a_figure_printed_twice():
    with pytest.raises(BenchError, match="more than once"):
        compare(SETTLE, {"error_uv": (1.0, 2.0)}, {"error_uv": 1.0})


# CONFIGURATION
def test_configuration_adds_every_long_form(tmp_path):
    base = tmp_path / "fdda.toml"
    base.write_text('include = "signoff/fdda.limits.toml"\n')
    text = benches.configuration(PAIRS, base)
    for pair in PAIRS:
        assert f'name = "{pair.long}"\ndeck = "build/benches/{pair.long}.spice"' in text


def test_configuration_without_its_base_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        benches.configuration(PAIRS, tmp_path / "absent.toml")


def test_an_unknown_bench_is_refused(capsys):
    assert benches.main(["--bench", "noise"]) == 2
    assert "no short bench noise" in capsys.readouterr().err


def test_table_names_the_long_form_and_the_verdict():
    rows = compare(SETTLE, {"error_uv": 880.72}, {"error_uv": 954.88})
    text = benches.table([("settle", "settle_long", "tt", rows)])
    assert "settle   settle_long   tt       error_uv" in text
    assert text.splitlines()[1].endswith("DIFFERS uV")
