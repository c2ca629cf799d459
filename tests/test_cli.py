import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nil_settle import cli
from nil_settle.inputs import InputError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "fdda.toml"
SEVEN_BIT = Path(__file__).parent / "cases" / "seven_bit.toml"


def nil_settle(*arguments, cwd=ROOT, environment=None):
    # The package is taken from this project, however pip last installed it
    environment = environment or dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "nil_settle", *arguments],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=300,
    )


def changed(tmp_path, old, new, name="converter.toml"):
    text = SEVEN_BIT.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def nothing_left(result, output):
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert not output.exists() or not any(output.iterdir())


# EXIT STATUSES
def test_the_proof_block_stops_on_its_design_limit(tmp_path):
    result = nil_settle("size", str(DESIGN), "--output", str(tmp_path))
    assert result.returncode == cli.STOPPED == 3
    assert "nil-settle: stop: the dual DAC" in result.stderr
    assert (tmp_path / "fdda.json").is_file()


def test_help_lists_the_exit_statuses():
    result = nil_settle("--help")
    assert result.returncode == 0
    statuses = re.findall(r"(?m)^  ([0-9])  \S", result.stdout)
    assert statuses == ["0", "1", "2", "3", "4"]


# OUTPUT FOLDER
def test_an_output_that_is_a_file_fails_before_printing(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    result = nil_settle("size", str(SEVEN_BIT), "--output", str(taken))
    nothing_left(result, tmp_path / "none")
    assert f"--output {taken}" in result.stderr and "not a folder" in result.stderr
    assert taken.read_text() == "a file\n"


def test_an_output_below_a_file_fails_before_printing(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    result = nil_settle("dnl", str(SEVEN_BIT), "--output", str(taken / "reports"))
    nothing_left(result, tmp_path / "none")
    assert f"{taken} is not a folder" in result.stderr


def test_a_read_only_output_fails_before_printing():
    # No user, root included, may make a file in /sys
    result = nil_settle("size", str(SEVEN_BIT), "--output", "/sys/nil-settle")
    nothing_left(result, Path("/sys/nil-settle"))
    assert "--output /sys/nil-settle: cannot write in /sys" in result.stderr


# NON-FINITE FIGURES
def test_an_overflowing_slew_rate_names_its_input(tmp_path):
    inputs = changed(tmp_path, "slew_budget = 0.25", "slew_budget = 1e-310")
    output = tmp_path / "out"
    result = nil_settle("size", str(inputs), "--output", str(output))
    nothing_left(result, output)
    assert "comes out as inf" in result.stderr
    assert re.search(r"follows from driver\.slew_budget = 1e-310", result.stderr)


def test_a_unit_past_the_capacitance_bound_names_its_inputs(tmp_path):
    text = SEVEN_BIT.read_text().replace("resolution = 7", "resolution = 20")
    text = text.replace("capacitive_bits = 7", "capacitive_bits = 20").replace("mismatch = 2.807e-3", "mismatch = 0.5")
    inputs = tmp_path / "huge.toml"
    inputs.write_text(text)
    output = tmp_path / "out"
    result = nil_settle("size", str(inputs), "--output", str(output))
    nothing_left(result, output)
    assert "unit of the" in result.stderr and "above 100 nF" in result.stderr
    assert "capacitor.mismatch = 0.5" in result.stderr and "converter.capacitive_bits = 20" in result.stderr


def test_a_non_finite_figure_in_a_report_is_named():
    with pytest.raises(InputError, match=r"inputs\.toml: the figure schemes\.dual\.dac comes out as nan"):
        cli.finite({"schemes": {"dual": {"dac": float("nan"), "unit": 1.0}}}, "inputs.toml")
    cli.finite({"schemes": {"dual": {"dac": 1e300, "name": "dual"}}}, "inputs.toml")


# MESSAGES NAME THEIR SUBJECT
def test_a_range_error_names_the_file(tmp_path):
    inputs = changed(tmp_path, "conversion_rate = 6.5e6", "conversion_rate = 2e10")
    result = nil_settle("size", str(inputs), "--output", str(tmp_path / "out"))
    nothing_left(result, tmp_path / "out")
    assert f"{inputs}: converter.conversion_rate is 20000000000.0; it must be at most 1e+10" in result.stderr


def test_a_file_that_is_not_utf8_is_named(tmp_path):
    inputs = tmp_path / "latin.toml"
    inputs.write_bytes(SEVEN_BIT.read_bytes() + "# capacité\n".encode("latin-1"))
    result = nil_settle("size", str(inputs), "--output", str(tmp_path / "out"))
    nothing_left(result, tmp_path / "out")
    assert f"{inputs}: not UTF-8 text, byte 0xe9" in result.stderr


# MAKE WITHOUT THE PDK
# Run under make test, a child make would take the parent's flags and print
# the folders it enters, so those go too.
def without_kit():
    dropped = {"PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"}
    return {key: value for key, value in os.environ.items() if key not in dropped}


def test_make_test_runs_without_pdk_root():
    done = subprocess.run(["make", "-n", "test"], cwd=ROOT, env=without_kit(),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "python3 -m pytest -q"


def test_a_kit_target_without_pdk_root_names_it():
    done = subprocess.run(["make", "-n", "netlists"], cwd=ROOT, env=without_kit(),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "PDK_ROOT is not set, and netlists needs it" in done.stderr


# SPECIFICATION FROM ANOTHER FOLDER
def test_tables_from_another_folder_read_the_project_specification(tmp_path):
    output = tmp_path / "tables"
    result = nil_settle("tables", "--corner", "nokit", "--output", str(output), cwd=tmp_path)
    nothing_left(result, output)
    assert f"--corner nokit: {ROOT / 'signoff' / 'fdda.limits.toml'} has no corner" in result.stderr


def test_a_package_outside_its_project_asks_for_the_specification(tmp_path):
    site = tmp_path / "site"
    shutil.copytree(ROOT / "nil_settle", site / "nil_settle", ignore=shutil.ignore_patterns("__pycache__"))
    environment = dict(os.environ, PYTHONPATH=str(site))
    output = tmp_path / "tables"
    result = nil_settle("tables", "--output", str(output), cwd=tmp_path, environment=environment)
    nothing_left(result, output)
    assert "name the file that lists the corners with --specification" in result.stderr

    size = nil_settle("size", str(SEVEN_BIT), "--output", str(tmp_path / "size"), cwd=tmp_path,
                      environment=environment)
    assert size.returncode == 0, size.stderr


def test_a_named_specification_gives_the_corners(tmp_path):
    specification = tmp_path / "converter.limits.toml"
    specification.write_text('[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n')
    output = tmp_path / "tables"
    result = nil_settle("tables", "--specification", str(specification), "--output", str(output),
                        cwd=tmp_path)
    nothing_left(result, output)
    assert f"{specification} has no corner tt" in result.stderr

    result = nil_settle("tables", "--specification", str(tmp_path / "absent.toml"), "--output", str(output),
                        cwd=tmp_path)
    nothing_left(result, output)
    assert "cannot read the corners of" in result.stderr and "absent.toml" in result.stderr


# HELP
@pytest.mark.parametrize("command", ["size", "dnl", "tables", "pair"])
def test_each_command_describes_itself_and_every_option(command):
    parser_help = nil_settle(command, "--help")
    assert parser_help.returncode == 0
    text = parser_help.stdout
    description = text.split("\n\n")[1]
    assert description and not description.startswith(("positional", "options"))
    options = re.findall(r"(?m)^  (--[a-z]+)(?: [A-Z]+)?(.*)$", text)
    assert options
    for name, rest in options:
        assert rest.strip() or re.search(rf"(?m)^  {name}.*\n {{10,}}\S", text), name
    assert "exit statuses:" in text


@pytest.mark.parametrize("command", ["size", "dnl"])
def test_size_and_dnl_help_list_every_input_key(command):
    text = nil_settle(command, "--help").stdout
    for key in ("converter.resolution", "converter.conversion_rate", "driver.slew_budget",
                "capacitor.bottom_plate"):
        assert re.search(rf"(?m)^  {re.escape(key)} +\S", text), key


# SIZE REPORT
def test_the_report_marks_the_chosen_scheme_and_the_bandwidth_row(tmp_path):
    result = nil_settle("size", str(SEVEN_BIT), "--output", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "conventional (chosen)" in next(line for line in lines if line.startswith("Driver  "))
    assert "dual (chosen)" not in result.stdout
    assert "It takes It,GBW with the slew share" in result.stdout
