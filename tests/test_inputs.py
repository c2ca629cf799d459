import copy
import tomllib
from pathlib import Path

import pytest

from nil_settle.inputs import InputError, load, parse

DESIGN = Path(__file__).parents[1] / "designs" / "fdda.toml"
PROOF = tomllib.loads(DESIGN.read_text())


def changed(section, key, value):
    document = copy.deepcopy(PROOF)
    document[section][key] = value
    if key == "resolution" and isinstance(value, int) and value < PROOF["converter"]["capacitive_bits"]:
        document["converter"]["capacitive_bits"] = 1
    return document


def test_proof_block_inputs_load():
    inputs = load(DESIGN)
    assert (inputs.resolution, inputs.capacitive_bits, inputs.scheme) == (12, 7, "dual")
    assert inputs.load == 2e-12


# RANGE CHECKS
# Each row: the input, a value just past its limit, and the limit or a value just inside.
LIMITS = [
    ("converter", "resolution", 1, 2),
    ("converter", "resolution", 21, 20),
    ("converter", "capacitive_bits", 0, 1),
    ("converter", "capacitive_bits", 13, 12),
    ("converter", "conversion_rate", 0.0, 1e-9),
    ("converter", "conversion_rate", -6.5e6, 6.5e6),
    ("converter", "full_scale", 0.0, 1e-9),
    ("converter", "load", 0.0, 1e-18),
    ("converter", "load", -2e-12, 2e-12),
    ("driver", "effective_voltage", 0.0, 1e-6),
    ("driver", "effective_voltage", -0.2, 0.2),
    ("driver", "effective_voltage", 1.0 + 1e-9, 1.0),
    ("driver", "slew_budget", 0.0, 1e-6),
    ("driver", "slew_budget", 1.0, 1 - 1e-6),
    ("driver", "slew_budget", -0.25, 0.25),
    ("capacitor", "mismatch", 0.0, 1e-9),
    ("capacitor", "mismatch", 1.0, 1 - 1e-9),
    ("capacitor", "reference_unit", 0.0, 1e-18),
    ("capacitor", "bottom_plate", -1e-9, 0.0),
    ("capacitor", "bottom_plate", 1.0, 1 - 1e-9),
]


@pytest.mark.parametrize("section,key,past,inside", LIMITS)
def test_value_just_past_each_limit_stops_the_tool(section, key, past, inside):
    with pytest.raises(InputError, match=rf"{section}\.{key}"):
        parse(changed(section, key, past))
    parse(changed(section, key, inside))


@pytest.mark.parametrize(
    "section,key",
    [(section, key) for section in PROOF for key in PROOF[section]],
)
def test_each_missing_input_is_named(section, key):
    document = copy.deepcopy(PROOF)
    del document[section][key]
    with pytest.raises(InputError, match=rf"{section}\.{key} is missing"):
        parse(document)


def test_missing_mismatch_is_not_defaulted():
    document = copy.deepcopy(PROOF)
    del document["capacitor"]["mismatch"]
    with pytest.raises(InputError, match=r"capacitor\.mismatch is missing"):
        parse(document)


# GARBLED INPUTS
@pytest.mark.parametrize(
    "section,key,value,message",
    [
        ("converter", "resolution", "12", "must be a number"),
        ("converter", "resolution", 12.5, "whole number"),
        ("converter", "capacitive_bits", True, "must be a number"),
        ("converter", "load", "2p", "must be a number"),
        ("converter", "scheme", "single", "must be one of"),
        ("driver", "slew_budget", float("nan"), "finite"),
        ("capacitor", "mismatch", float("inf"), "finite"),
    ],
)
def test_garbled_value_is_named(section, key, value, message):
    with pytest.raises(InputError, match=rf"{section}\.{key}.*{message}"):
        parse(changed(section, key, value))


def test_unknown_input_and_section_stop_the_tool():
    with pytest.raises(InputError, match=r"unknown input driver\.veff"):
        parse(changed("driver", "veff", 0.2))
    document = copy.deepcopy(PROOF)
    document["dac"] = {"unit": 1e-15}
    with pytest.raises(InputError, match=r"unknown section \[dac\]"):
        parse(document)


def test_unreadable_files_stop_the_tool(tmp_path):
    with pytest.raises(InputError, match="No such file"):
        load(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text(DESIGN.read_text().replace("resolution = 12", "resolution = = 12"))
    with pytest.raises(InputError, match="not valid TOML"):
        load(broken)
