import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nil_settle import study
from nil_settle.study import Figure, StudyError

MODELS = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; note
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ; note
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ; note
"""
NETLIST = """.subckt fdda VDD VSS
XM_TR1 n1p m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4 nf=1 m=1
XM_TT1 n1p vsv VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
XR_H1 n1p m VSS sky130_fd_pr__res_xhigh_po_0p69 L=200 mult=1 m=1
.ends
"""
CANDIDATES = """
[[candidate]]
name = "first"
netlist = "first.spice"
vcm = 1.85
about = "one"

[[candidate]]
name = "second"
netlist = "second.spice"
vcm = 2.0
about = "two"
chosen = true
"""
LEAST = Figure("margin", "loop.pm_deg", "deg", "least", 55)
GREATEST = Figure("inner", "cmfb.inner_db", "dB", "greatest", 0)
FARTHEST = Figure("powerup", "powerup.cm_err_mv", "mV", "farthest", 20)
AT_TT = Figure("supply", "supply.idd_ua", "uA", "greatest", 380, ("tt",))

# The bench's block stands in for a candidate that lacks n1p.
ABSENT_NET = Path(__file__).parent / "cases" / "absent_net.spice"
WITHOUT_N1P = {"vdd", "vss", "outp", "m"}


# CANDIDATES
def test_candidates_are_read_with_their_chosen_one(tmp_path):
    path = tmp_path / "candidates.toml"
    path.write_text(CANDIDATES)
    found = study.candidates(path)
    assert [candidate.name for candidate in found] == ["first", "second"]
    assert [candidate.chosen for candidate in found] == [False, True]
    assert found[1].netlist == tmp_path / "second.spice"
    assert found[0].vcm == 1.85


@pytest.mark.parametrize("text", [
    CANDIDATES.replace("chosen = true", ""),
    CANDIDATES.replace('about = "one"', 'about = "one"\nchosen = true'),
    CANDIDATES.replace('vcm = 2.0', 'vcm = "high"'),
    CANDIDATES.replace('name = "first"', 'name = "First cut"'),
    CANDIDATES.replace('netlist = "first.spice"\n', ""),
    "",
    "[[candidate]\nname =",
])
def test_a_garbled_candidate_list_fails(tmp_path, text):
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.candidates(path)


def test_a_missing_candidate_list_fails(tmp_path):
    with pytest.raises(StudyError):
        study.candidates(tmp_path / "absent.toml")


def test_the_project_study_lists_the_first_cut_and_chooses_one():
    found = study.candidates()
    assert "first_cut" in [candidate.name for candidate in found]
    assert len(found) >= 3
    for candidate in found:
        assert candidate.netlist.is_file()


# CONFIGURATION
def test_configuration_is_valid_for_signoff(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the study's configuration cannot be checked")
    candidate = study.candidates()[0]
    path = tmp_path / "study.toml"
    path.write_text(study.configuration(candidate))
    done = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_configuration_makes_every_figure_a_stretch_row():
    text = study.configuration(study.candidates()[0])
    assert text.count("[[spec]]") == len(study.FIGURES)
    assert text.count("stretch = true") == len(study.FIGURES)
    assert 'figure = "powerup.cm_err_mv"\nmin = -20\nmax = 20' in text


# RESULTS
def test_run_folder_is_read_from_the_last_line():
    output = "loop tt: pm_deg=60\nNot a sign-off. Schematic of fdda; runs in build/signoff/x.sim.loop/spec\n"
    assert str(study.run_folder(output)) == "build/signoff/x.sim.loop/spec"


def test_output_without_a_run_folder_fails():
    with pytest.raises(StudyError):
        study.run_folder("loop tt: pm_deg=60\n")


def test_values_are_read_with_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmargin,tt vcm=2.0,63.5,deg,schematic\n"
                    "margin,ss_hot vcm=2.0,66.6,deg,schematic\n")
    assert study.read_values(path) == [("margin", "tt", 63.5), ("margin", "ss_hot", 66.6)]


@pytest.mark.parametrize("text", [
    "row,where,value\nmargin,tt,sixty\n",
    "row,where,value\nmargin,,60\n",
    "row,corner,value\nmargin,tt,60\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(StudyError):
        study.read_values(tmp_path / "values.csv")


# WORST VALUES
@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_both_orders(order):
    values = [("margin", "tt", 63.5), ("margin", "ff_cold", 58.7)][::order]
    assert study.worst(LEAST, values) == ("ff_cold", 58.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_greatest_inner_loop_in_both_orders(order):
    values = [("inner", "tt", -8.6), ("inner", "ff_cold", -4.5)][::order]
    assert study.worst(GREATEST, values) == ("ff_cold", -4.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_farthest_error_of_either_sign_in_both_orders(order):
    values = [("powerup", "tt", 13.6), ("powerup", "ss_hot", -15.4)][::order]
    assert study.worst(FARTHEST, values) == ("ss_hot", -15.4)


def test_worst_keeps_to_the_figures_corners():
    values = [("supply", "tt", 345.5), ("supply", "ss_hot", 366.7)]
    assert study.worst(AT_TT, values) == ("tt", 345.5)


def test_a_figure_without_a_value_fails():
    with pytest.raises(StudyError):
        study.worst(LEAST, [("inner", "tt", -8.6)])
    with pytest.raises(StudyError):
        study.worst(AT_TT, [("supply", "ss_hot", 366.7)])


@pytest.mark.parametrize("figure, inside, outside", [
    (LEAST, 55.0, 54.99),
    (GREATEST, 0.0, 0.01),
    (FARTHEST, -20.0, -20.01),
    (FARTHEST, 20.0, 20.01),
])
def test_limits_hold_just_inside_and_fail_just_past(figure, inside, outside):
    assert study.meets(figure, inside)
    assert not study.meets(figure, outside)


def test_table_marks_misses_and_missing_values():
    results = [{
        "name": "second", "vcm": 2.0,
        "figures": {key: {"value": 1.0, "corner": "tt", "unit": "", "met": True} for key, _ in study.COLUMNS},
    }]
    results[0]["figures"]["margin"] = {"value": 52.0, "corner": "ff_cold", "unit": "deg", "met": False}
    results[0]["figures"]["powerup"] = {"error": "no value of powerup"}
    text = study.table(results)
    assert "52 ff_cold (missed)" in text
    assert "no value" in text


# NODE-1 HOLD SHARES
def test_instance_sizes_are_read_from_the_netlist():
    assert study.instance_size(NETLIST, "XM_TR1") == ("pfet_g5v0d10v5", 4.0, 20.0)
    assert study.instance_size(NETLIST, "XR_H1") == ("res_xhigh_po_0p69", 0.69, 200.0)
    with pytest.raises(StudyError):
        study.instance_size(NETLIST, "XM_ABSENT")


def test_hold_shares_match_a_hand_calculation(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(MODELS)
    figures = {"xm_tr1_per_volt": -0.17317, "xm_tt1_per_volt": -0.038698,
               "node1_ohms": -29810.0, "hold_ua": 2.7628}
    shares = study.hold_shares(figures, NETLIST, models)

    # Worked out: 12 mV/sqrt(80) = 1.3416 mV, times 0.17317 and sqrt(2).
    assert shares["slices"] == pytest.approx(0.3286, abs=5e-4)
    # 12 mV/sqrt(20) = 2.6833 mV, times 0.038698 and sqrt(2).
    assert shares["trims"] == pytest.approx(0.1468, abs=5e-4)
    # 1.3814 uA times 4.64 %/sqrt(138) = 0.39498 %, times 29.81 kOhm and sqrt(2).
    assert shares["resistors"] == pytest.approx(0.2300, abs=5e-4)
    assert shares["hold"] == pytest.approx(math.sqrt(0.3286 ** 2 + 0.1468 ** 2 + 0.2300 ** 2), abs=5e-4)


def test_hold_shares_fail_without_the_kit_parameter(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(MODELS.replace("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_other"))
    figures = {"xm_tr1_per_volt": -0.17, "xm_tt1_per_volt": -0.04, "node1_ohms": -3e4, "hold_ua": 2.8}
    with pytest.raises(StudyError):
        study.hold_shares(figures, NETLIST, models)


# DECKS
def test_netlist_nets_are_the_instances_terminals():
    nets = study.netlist_nets(NETLIST)
    assert nets == {"n1p", "m", "vdd", "vsv", "vss"}


def test_nodesets_on_absent_block_nets_are_left_out():
    deck = ("* bench\n.nodeset v(outp)={vcm} v(xdut.n1p)={vdd-1.1} v(xdut.vsk)=0.95\n"
            ".nodeset v(xdut.vint)={vdd-1.55}\nop\n")
    fitted = study.fit_deck(deck, {"n1p", "outp"})
    assert ".nodeset v(outp)={vcm} v(xdut.n1p)={vdd-1.1}\n" in fitted
    assert "vsk" not in fitted
    assert "vint" not in fitted
    assert fitted.endswith("op\n")


def test_nodesets_on_present_nets_are_kept_whole():
    deck = ".nodeset v(xdut.m)={vdd-1.95} v(xdut.vsk)=0.95\n"
    assert study.fit_deck(deck, {"m", "vsk"}) == deck


def test_reads_of_absent_block_nets_become_zero():
    deck = ("* bench\n.nodeset v(xdut2.m)=1 v(xdut2.n1p)=2\n.control\n"
            "let m_zero = v(xdut.m)\nlet n1p_zero = v(xdut.n1p)\n.endc\n")
    fitted = study.fit_deck(deck, {"n1p"})
    assert ".nodeset v(xdut2.n1p)=2\n" in fitted
    assert "let m_zero = 0\n" in fitted
    assert "let n1p_zero = v(xdut.n1p)\n" in fitted


def test_figures_that_read_an_absent_net_have_no_value():
    fitted = study.fitted(ABSENT_NET.read_text(), WITHOUT_N1P)
    assert fitted.lost == {name: ["xdut.n1p"] for name in ("direct_v", "through_let", "through_if", "n1p_mid")}
    assert 'echo "no value of through_let, it reads xdut.n1p, which the candidate lacks"\n' in fitted.text
    assert "let n1p_mid = 0\n" in fitted.text
    assert "let n1p_zero = 0\n" in fitted.text


def test_figures_that_do_not_read_an_absent_net_keep_their_lines():
    fitted = study.fitted(ABSENT_NET.read_text(), WITHOUT_N1P)
    assert 'echo "kept_v = $&kept_v"\n' in fitted.text
    assert "meas dc outp_mid find v(outp) at=3.1\n" in fitted.text
    assert "print kept_v\n" in fitted.text


def test_a_candidate_with_every_net_keeps_the_deck_whole():
    text = ABSENT_NET.read_text()
    fitted = study.fitted(text, WITHOUT_N1P | {"n1p"})
    assert fitted.text == text
    assert fitted.lost == {}


def test_a_fitted_deck_runs_and_prints_no_lost_figure(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the fitted deck cannot be run")
    deck = tmp_path / "fitted.spice"
    deck.write_text(study.fit_deck(ABSENT_NET.read_text(), WITHOUT_N1P))
    # An empty HOME keeps a user's .spiceinit away from ngspice.
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path,
                          env={**os.environ, "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout))
    assert set(printed) == {"kept_v", "outp_mid"}, done.stdout
    assert float(printed["kept_v"]) == pytest.approx(0.66)


def test_a_parameter_that_only_steers_a_dropped_nodeset_loses_nothing():
    deck = ("* bench\n.param start=1\n.nodeset v(xdut.n1p)={start}\nR1 a 0 1k\n.control\nop\n"
            "let zero = v(xdut.n1p)\nalterparam start = $&zero\nreset\nop\nlet kept = v(a)\n"
            'echo "kept = $&kept"\n.endc\n')
    assert study.fitted(deck, {"m"}).lost == {}
    used = deck.replace("R1 a 0 1k", "R1 a 0 {start}")
    assert study.fitted(used, {"m"}).lost == {"kept": ["xdut.n1p"]}


def test_a_variable_named_through_another_carries_the_absent_net():
    deck = ("* bench\nR1 a 0 1k\n.control\nop\nlet zero = v(xdut.n1p)\nset case = n1p\n"
            'set {$case}_zero = "$&zero"\nlet start = $n1p_zero\necho "start = $&start"\n.endc\n')
    assert study.fitted(deck, {"m"}).lost == {"start": ["xdut.n1p"]}


def bench(control):
    return f"* bench\nR1 a 0 1k\n.control\nop\n{control}\n.endc\n"


@pytest.mark.parametrize("deck", [
    bench("wrdata out.txt v(outp)"),
    bench("if 1\nlet a = 1"),
    bench("let a = 1\nend"),
    bench("else\nlet a = 1"),
    bench("print a+b"),
    bench("let a 1"),
    bench("foreach node $nodes\nlet a = v(xdut.$node)\nend"),
    bench("+ let a = 1"),
    "* bench\n.control\nop\n",
])
def test_a_deck_that_the_study_cannot_follow_fails(deck):
    with pytest.raises(StudyError):
        study.fitted(deck, {"m"})


@pytest.mark.parametrize("line", ["IINJECT 0 xdut.n1p DC 0", "E1 copy 0 vol='v(xdut.n1p)'"])
def test_a_deck_that_reaches_an_absent_net_outside_its_control_code_fails(line):
    with pytest.raises(StudyError, match="outside the control code"):
        study.fitted(f"* bench\n{line}\n", {"m"})


def test_a_lost_figure_is_recorded_with_its_reason():
    candidate = study.Candidate("narrow", Path("narrow.spice"), 2.0, "no node 1")
    values = [("margin", "tt", 63.5), ("inner", "tt", -8.6)]
    result = study.summary(candidate, values, {"loop.pm_deg": ["xdut.n1p", "xdut2.n1p"]})
    assert result["figures"]["margin"] == {
        "error": "no value: it reads xdut.n1p and xdut2.n1p, which candidate narrow lacks", "lacks": ["n1p"]}
    assert result["figures"]["inner"]["value"] == -8.6


def test_table_names_the_net_that_a_candidate_lacks():
    results = [{
        "name": "narrow", "vcm": 2.0,
        "figures": {key: {"value": 1.0, "corner": "tt", "unit": "", "met": True} for key, _ in study.COLUMNS},
    }]
    results[0]["figures"]["margin"] = {"error": "no value: it reads xdut.n1p, which candidate narrow lacks",
                                       "lacks": ["n1p"]}
    assert "no value (lacks n1p)" in study.table(results)
