import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "layout_netlist.spice"

FLOORPLAN = """
    {| XM_TAIL |}
    {XM_IN1 | XM_IN2}
    {XR_B XM_LD1 | XC_L | XM_LD2}
"""
MATCHED_PAIRS = "{XM_IN1 XM_IN2} {XM_LD1 XM_LD2}"

# XR_DF's length is written 178.50, which equals XR_DI's 178.5.
ARRAY_NETLIST = CASES / "layout_netlist_array.spice"
ARRAY_FLOORPLAN = """
    {XM_TAIL1 | {XR_DI XR_DF} | XM_TAIL2}
    {XM_IN1 | XR_SH | XM_IN2}
"""
ARRAY_MATCHED_PAIRS = "{XM_IN1 XM_IN2} {XM_TAIL1 XM_TAIL2}"

# The layout script catches its errors in the same way, and exits with 1.
DRIVER = r"""
source [lindex $argv 0]
lassign [lrange $argv 1 end] path subckt floorplan matched_pairs
if {[catch {
    set devices [read_netlist $path $subckt]
    check_floorplan $devices $floorplan $matched_pairs
} message]} {
    puts stderr $message
    exit 1
}
dict for {instance device} $devices {
    set parameters [lmap {key value} [dict get $device parameters] {string cat $key = $value}]
    puts [join [list $instance [dict get $device kind] [dict get $device nets] $parameters] \t]
}
"""


def check(tmp_path, netlist=NETLIST, subckt="fdda", floorplan=FLOORPLAN, matched_pairs=MATCHED_PAIRS):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH, and the layout's netlist checks run on it")
    driver = tmp_path / "check.tcl"
    driver.write_text(DRIVER)
    command = [tclsh, str(driver), str(ROOT / "layout" / "netlist.tcl"), str(netlist), subckt, floorplan, matched_pairs]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def devices(stdout):
    read = {}
    for line in stdout.splitlines():
        instance, kind, nets, parameters = line.split("\t")
        read[instance] = (kind, nets.split(), parameters.split())
    return read


def assert_fails(result, *phrases):
    assert result.returncode == 1, result.stdout + result.stderr
    for phrase in phrases:
        assert phrase in result.stderr


# GOOD CASE
def test_stand_in_reads_every_device_in_netlist_order(tmp_path):
    result = check(tmp_path)
    assert result.returncode == 0, result.stderr
    read = devices(result.stdout)
    assert list(read) == ["XM_IN1", "XM_IN2", "XM_TAIL", "XM_LD1", "XM_LD2", "XR_B", "XC_L"]
    assert read["XM_IN1"] == ("nfet_g5v0d10v5", ["OUTN", "INP", "tail", "VSS"], ["L=5", "W=100", "nf=10", "m=1"])
    assert read["XR_B"] == ("res_xhigh_po_0p69", ["vbp", "VSS", "VSS"], ["L=150", "mult=1", "m=1"])


def test_continuation_line_joins_its_device(tmp_path):
    read = devices(check(tmp_path).stdout)
    assert read["XC_L"] == ("cap_mim_m3_1", ["OUTP", "OUTN"], ["W=10", "L=10", "m=1"])


# FLOORPLAN AGAINST NETLIST
def test_netlist_device_missing_from_floorplan_fails(tmp_path):
    result = check(tmp_path, floorplan=FLOORPLAN.replace("XR_B ", ""))
    assert_fails(result, "XR_B is in the netlist but has no place in the floorplan")


def test_floorplan_device_absent_from_netlist_fails(tmp_path):
    result = check(tmp_path, floorplan=FLOORPLAN.replace("XR_B ", "XR_B XM_SPARE "))
    assert_fails(result, "XM_SPARE is in the floorplan but not in the netlist")


def test_matched_pair_device_absent_from_netlist_fails(tmp_path):
    result = check(tmp_path, matched_pairs="{XM_IN1 XM_IN2} {XM_LD1 XM_LD3}")
    assert_fails(result, "XM_LD3 is in matched pair {XM_LD1 XM_LD3} but not in the netlist")


def test_device_placed_twice_fails(tmp_path):
    result = check(tmp_path, floorplan=FLOORPLAN.replace("{| XM_TAIL |}", "{XR_B | XM_TAIL |}"))
    assert_fails(result, "XR_B appears more than once in the floorplan")


def test_every_fault_is_reported(tmp_path):
    result = check(tmp_path, floorplan=FLOORPLAN.replace("XR_B ", "XM_SPARE "))
    assert_fails(result, "XM_SPARE is in the floorplan", "XR_B is in the netlist")


# RESISTOR ARRAYS
def check_array(tmp_path, floorplan=ARRAY_FLOORPLAN, matched_pairs=ARRAY_MATCHED_PAIRS):
    return check(tmp_path, netlist=ARRAY_NETLIST, floorplan=floorplan, matched_pairs=matched_pairs)


def test_array_places_both_resistors(tmp_path):
    result = check_array(tmp_path)
    assert result.returncode == 0, result.stderr
    assert {"XR_DI", "XR_DF"} <= set(devices(result.stdout))


def test_array_device_absent_from_netlist_fails(tmp_path):
    result = check_array(tmp_path, floorplan=ARRAY_FLOORPLAN.replace("XR_DF}", "XR_DX}"))
    assert_fails(result)
    assert result.stderr.splitlines() == [
        "XR_DX is in the floorplan but not in the netlist",
        "XR_DF is in the netlist but has no place in the floorplan",
    ]


def test_array_device_placed_again_fails(tmp_path):
    result = check_array(tmp_path, floorplan=ARRAY_FLOORPLAN.replace("| XR_SH |", "| XR_SH XR_DF |"))
    assert_fails(result, "XR_DF appears more than once in the floorplan")


@pytest.mark.parametrize(
    "array, rest, phrase",
    [
        ("{XR_DI XR_DF XR_SH}", "", "array {XR_DI XR_DF XR_SH} does not name two devices"),
        (
            "{XR_DI XR_SH}",
            "XR_DF",
            "array {XR_DI XR_SH} joins resistors that differ: "
            "res_high_po_1p41 L=178.5 on VSS and res_high_po_1p41 L=150.0 on VSS",
        ),
        ("{XR_DI XM_IN1}", "XR_DF XR_SH", "XM_IN1 in array {XR_DI XM_IN1} is a nfet_g5v0d10v5, not a resistor"),
    ],
)
def test_array_of_unlike_devices_fails(tmp_path, array, rest, phrase):
    floorplan = f"""
        {{XM_TAIL1 | {array} | XM_TAIL2}}
        {{| {rest} |}}
        {{XM_IN2}}
    """
    assert_fails(check_array(tmp_path, floorplan=floorplan, matched_pairs=""), phrase)


def test_array_device_in_matched_pair_fails(tmp_path):
    result = check_array(tmp_path, matched_pairs=ARRAY_MATCHED_PAIRS + " {XR_DI XR_DF}")
    assert_fails(result, "XR_DI is in matched pair {XR_DI XR_DF} but drawn in array {XR_DI XR_DF}")


# NETLIST FILE
@pytest.mark.parametrize(
    "case, phrase",
    [
        ("layout_netlist_truncated.spice", "has a parameter that is not name=value (W=)"),
        ("layout_netlist_missing_net.spice", "has 3 nets, not the 4 that nfet_g5v0d10v5 takes"),
    ],
)
def test_garbled_line_fails_naming_its_device_and_line(tmp_path, case, phrase):
    result = check(tmp_path, netlist=CASES / case)
    assert_fails(result, f"XM_IN2 on line 4 of {CASES / case}", phrase)


def test_missing_netlist_fails(tmp_path):
    absent = tmp_path / "fdda.spice"
    assert_fails(check(tmp_path, netlist=absent), f"netlist {absent} is missing")


def test_missing_subckt_fails(tmp_path):
    assert_fails(check(tmp_path, subckt="amplifier"), f"netlist {NETLIST} has no .subckt amplifier")
