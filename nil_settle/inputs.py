import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .equations import SCHEMES

# Largest resolution the tool accepts. Past it the DAC's unit count and the
# Monte Carlo's arrays grow beyond any converter this tool is meant for.
MAX_RESOLUTION = 20

# UPPER BOUNDS
# No SAR converter has run above 10 GS/s in one channel. Each side of a
# differential full scale swings within the 5 V of the kit's thick-oxide
# devices. 100 nF of the kit's MIM at 2 fF/um2 would cover 50 mm2 of die.
MAX_CONVERSION_RATE = 10e9
MAX_FULL_SCALE = 10.0
MAX_CAPACITANCE = 100e-9


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Inputs:
    resolution: int
    capacitive_bits: int
    conversion_rate: float
    full_scale: float
    load: float
    scheme: str
    effective_voltage: float
    slew_budget: float
    mismatch: float
    reference_unit: float
    bottom_plate: float


# TABLE OF INPUTS
# Each entry: section, key, kind, lower bound, upper bound, and whether each
# bound is itself allowed.
TABLE = {
    "resolution": ("converter", "resolution", int, 2, MAX_RESOLUTION, True, True),
    "capacitive_bits": ("converter", "capacitive_bits", int, 1, None, True, True),
    "conversion_rate": ("converter", "conversion_rate", float, 0, MAX_CONVERSION_RATE, False, True),
    "full_scale": ("converter", "full_scale", float, 0, MAX_FULL_SCALE, False, True),
    "load": ("converter", "load", float, 0, MAX_CAPACITANCE, False, True),
    "scheme": ("converter", "scheme", str, None, None, False, False),
    "effective_voltage": ("driver", "effective_voltage", float, 0, 1, False, True),
    "slew_budget": ("driver", "slew_budget", float, 0, 1, False, False),
    "mismatch": ("capacitor", "mismatch", float, 0, 1, False, False),
    "reference_unit": ("capacitor", "reference_unit", float, 0, MAX_CAPACITANCE, False, True),
    "bottom_plate": ("capacitor", "bottom_plate", float, 0, 1, True, False),
}

MEANINGS = {
    "resolution": "bits of the converter",
    "capacitive_bits": "bits resolved by the capacitive DAC",
    "conversion_rate": "conversions a second, S/s",
    "full_scale": "differential full scale, Vpp",
    "load": "DAC load on each side, F",
    "scheme": "DAC scheme",
    "effective_voltage": "overdrive of the input pair, V",
    "slew_budget": "share of the window spent slewing",
    "mismatch": "relative sigma of the reference unit",
    "reference_unit": "capacitance of the reference unit, F",
    "bottom_plate": "bottom-plate parasitic over the unit",
}


def bounds(name):
    """The range of one input in words, as the messages give it."""
    section, key, kind, low, high, low_allowed, high_allowed = TABLE[name]
    if kind is str:
        return " or ".join(SCHEMES)
    if name == "capacitive_bits":
        return "whole, 1 to converter.resolution"
    words = ["whole" if kind is int else ""]
    if low is not None:
        words.append(f"{'at least' if low_allowed else 'above'} {low:g}")
    if high is not None:
        words.append(f"{'at most' if high_allowed else 'below'} {high:g}")
    return ", ".join(word for word in words if word)


def described():
    """Every input key with its meaning and range, for the commands' help."""
    lines = []
    for name in TABLE:
        label = ".".join(TABLE[name][:2])
        lines.append(f"  {label:27} {MEANINGS[name]}; {bounds(name)}")
    return "\n".join(lines)


def value_of(name, raw, source="inputs"):
    section, key, kind, low, high, low_allowed, high_allowed = TABLE[name]
    label = f"{source}: {section}.{key}"

    if kind is str:
        if raw not in SCHEMES:
            raise InputError(f"{label} is {raw!r}; it must be one of {', '.join(SCHEMES)}")
        return raw

    # TOML gives true and false as bool, which Python would take as 1 and 0
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise InputError(f"{label} is {raw!r}; it must be a number")
    if kind is int and raw != int(raw):
        raise InputError(f"{label} is {raw!r}; it must be a whole number")
    value = kind(raw)
    if not math.isfinite(value):
        raise InputError(f"{label} is {raw!r}; it must be finite")

    if low is not None and (value < low or (value == low and not low_allowed)):
        bound = "at least" if low_allowed else "above"
        raise InputError(f"{label} is {raw!r}; it must be {bound} {low:g}")
    if high is not None and (value > high or (value == high and not high_allowed)):
        bound = "at most" if high_allowed else "below"
        raise InputError(f"{label} is {raw!r}; it must be {bound} {high:g}")
    return value


def parse(document, source="inputs"):
    sections = {section for section, *_ in TABLE.values()}
    for section in document:
        if section not in sections:
            raise InputError(f"{source}: unknown section [{section}]")
        if not isinstance(document[section], dict):
            raise InputError(f"{source}: {section} must be a table")
        known = {key for owner, key, *_ in TABLE.values() if owner == section}
        for key in document[section]:
            if key not in known:
                raise InputError(f"{source}: unknown input {section}.{key}")

    values = {}
    for field in fields(Inputs):
        section, key, *_ = TABLE[field.name]
        if key not in document.get(section, {}):
            raise InputError(f"{source}: input {section}.{key} is missing")
        values[field.name] = value_of(field.name, document[section][key], source)

    if values["capacitive_bits"] > values["resolution"]:
        raise InputError(
            f"{source}: converter.capacitive_bits is {values['capacitive_bits']}; "
            f"it must be at most converter.resolution ({values['resolution']})"
        )
    return Inputs(**values)


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not UTF-8 text, byte {error.object[error.start]:#04x} at offset {error.start}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None
    return parse(document, str(path))
