import json
import subprocess
import sys
from pathlib import Path

import pytest

from nil_settle import writer

CASES = Path(__file__).parent / "cases"
AMP = CASES / "amp.sch"
TB = CASES / "tb.sch"
SIZES = CASES / "amp_sizes.json"


def sizes_file(tmp_path, change):
    sizes = json.loads(SIZES.read_text())
    change(sizes)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


def schematic_file(tmp_path, old, new, source=AMP):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def refused(capsys, output, schematic, sizes, *options):
    assert writer.main([str(schematic), str(sizes), str(output), *options]) == 1
    assert not output.exists()
    assert not output.with_name(output.name + ".partial").exists()
    return capsys.readouterr().err


# GOOD CASES
def test_sizes_every_device(tmp_path):
    output = tmp_path / "amp.sch"
    assert writer.main([str(AMP), str(SIZES), str(output)]) == 0
    assert output.read_text() == (CASES / "amp_sized.sch").read_text()


def test_subset_sizes_replicas_in_a_testbench(tmp_path):
    output = tmp_path / "tb.sch"
    assert writer.main([str(TB), str(SIZES), str(output), "--subset"]) == 0
    assert output.read_text() == (CASES / "tb_sized.sch").read_text()


def test_keys_not_given_are_left_alone(tmp_path):
    output = tmp_path / "amp.sch"
    writer.main([str(AMP), str(SIZES), str(output)])
    body = output.read_text().split("name=XM_LD1")[1].split("}")[0]
    assert "\nmult=2\n" in body


def test_command_line(tmp_path):
    output = tmp_path / "out" / "amp.sch"
    run = subprocess.run(
        [sys.executable, "-m", "nil_settle.writer", str(AMP), str(SIZES), str(output)],
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    assert output.exists()


# SCHEMATIC AGAINST SIZES
def test_instance_without_entry(tmp_path, capsys):
    sizes = sizes_file(tmp_path, lambda s: s.pop("XM_IN2"))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XM_IN2: nfet_g5v0d10v5 instance has no entry" in message


def test_instance_without_entry_under_subset(tmp_path, capsys):
    schematic = schematic_file(tmp_path, "name=XM_IN1", "name=XM_IN9", source=TB)
    message = refused(capsys, tmp_path / "out.sch", schematic, SIZES, "--subset")
    assert "XM_IN9: nfet_g5v0d10v5 instance has no entry" in message


def test_entry_without_instance(tmp_path, capsys):
    sizes = sizes_file(tmp_path, lambda s: s.update(XM_OUT1={"W": 40, "L": 0.5}))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XM_OUT1: entry in" in message
    assert "has no instance" in message


def test_entry_of_a_device_from_another_kit(tmp_path, capsys):
    schematic = schematic_file(
        tmp_path,
        "C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140",
        "C {nokit_pr/nfet_5v.sym} 140",
    )
    message = refused(capsys, tmp_path / "out.sch", schematic, SIZES)
    assert "XM_IN2: sized in" in message
    assert "nokit_pr/nfet_5v.sym" in message


def test_key_that_the_device_does_not_take(tmp_path, capsys):
    sizes = sizes_file(tmp_path, lambda s: s["XR_DI"].update(nf=2))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XR_DI: a res_xhigh_po_1p41 takes no nf" in message


def test_kit_device_without_size_rule(tmp_path, capsys):
    schematic = schematic_file(
        tmp_path,
        "sky130_fd_pr/res_xhigh_po_1p41.sym",
        "sky130_fd_pr/res_generic_po.sym",
    )
    message = refused(capsys, tmp_path / "out.sch", schematic, SIZES)
    assert "XR_DI: the writer has no size rule for res_generic_po" in message


def test_two_instances_of_one_name(tmp_path, capsys):
    schematic = schematic_file(tmp_path, "name=XM_IN2", "name=XM_IN1")
    sizes = sizes_file(tmp_path, lambda s: s.pop("XM_IN2"))
    message = refused(capsys, tmp_path / "out.sch", schematic, sizes)
    assert "XM_IN1: more than one instance has this name" in message


def test_unclosed_brace(tmp_path, capsys):
    schematic = schematic_file(tmp_path, "spiceprefix=X}", "spiceprefix=X")
    message = refused(capsys, tmp_path / "out.sch", schematic, SIZES)
    assert "brace never closed" in message


def test_missing_schematic(tmp_path, capsys):
    message = refused(capsys, tmp_path / "out.sch", tmp_path / "none.sch", SIZES)
    assert "no such schematic" in message


# SIZES FILE
def test_missing_sizes_file(tmp_path, capsys):
    message = refused(capsys, tmp_path / "out.sch", AMP, tmp_path / "none.json")
    assert "no such sizes file" in message


@pytest.mark.parametrize(
    "text, expected",
    [
        ('{"XM_IN1": {"W": 100, "L": 5', "not valid JSON"),
        ("", "not valid JSON"),
        ('["XM_IN1"]', "expected an object"),
        ('{"XM_IN1": [100, 5]}', "XM_IN1: the entry is not an object"),
        ('{"XM_IN1": {"W": 100}, "XM_IN1": {"W": 50}}', "XM_IN1 is given twice"),
    ],
)
def test_garbled_sizes_file(tmp_path, capsys, text, expected):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(text)
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert expected in message


@pytest.mark.parametrize(
    "value, expected",
    [
        (0, "is not a positive number"),
        (-100, "is not a positive number"),
        (float("nan"), "is not a positive number"),
        ("100u", "is not a number"),
        (True, "is not a number"),
        (None, "is not a number"),
    ],
)
def test_bad_width(tmp_path, capsys, value, expected):
    sizes = sizes_file(tmp_path, lambda s: s["XM_IN1"].update(W=value))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XM_IN1: W = " in message
    assert expected in message


def test_fractional_finger_count(tmp_path, capsys):
    sizes = sizes_file(tmp_path, lambda s: s["XM_IN1"].update(nf=2.5))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XM_IN1: nf = 2.5 is not a whole number" in message


def test_unknown_key(tmp_path, capsys):
    sizes = sizes_file(tmp_path, lambda s: s["XM_IN1"].update(ad=29))
    message = refused(capsys, tmp_path / "out.sch", AMP, sizes)
    assert "XM_IN1: unknown key 'ad'" in message


def test_failure_leaves_an_old_output_alone(tmp_path, capsys):
    output = tmp_path / "amp.sch"
    output.write_text("previous")
    sizes = sizes_file(tmp_path, lambda s: s["XM_IN1"].update(L=-1))
    assert writer.main([str(AMP), str(sizes), str(output)]) == 1
    assert output.read_text() == "previous"
