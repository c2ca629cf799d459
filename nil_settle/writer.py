import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_LIBRARY = "sky130_fd_pr"

# SIZE ATTRIBUTES OF THE KIT DEVICES
# Each sizes key maps to the attribute that the kit symbol reads. The MIM
# symbol takes its multiplier as MF, and the others take it as mult.
TRANSISTOR = {"W": "W", "L": "L", "nf": "nf", "mult": "mult"}
RESISTOR = {"L": "L", "mult": "mult"}
MIM_CAPACITOR = {"W": "W", "L": "L", "mult": "MF"}

DEVICES = {
    "nfet_g5v0d10v5": TRANSISTOR,
    "pfet_g5v0d10v5": TRANSISTOR,
    "res_xhigh_po_0p69": RESISTOR,
    "res_xhigh_po_1p41": RESISTOR,
    "res_high_po_0p69": RESISTOR,
    "res_high_po_1p41": RESISTOR,
    "cap_mim_m3_1": MIM_CAPACITOR,
}

# Kit symbols that place no device
NOT_DEVICES = {"corner"}

SIZE_KEYS = ("W", "L", "nf", "mult")
WHOLE_KEYS = {"nf", "mult"}


class WriterError(Exception):
    pass


@dataclass
class Instance:
    symbol: str
    line: int
    body_start: int
    body_end: int
    name: str | None

    @property
    def kit_device(self):
        path = self.symbol.replace("\\", "/").split("/")
        if len(path) < 2 or path[-2] != KIT_LIBRARY:
            return None
        stem = path[-1].removesuffix(".sym")
        return None if stem in NOT_DEVICES else stem


# SCHEMATIC PARSING
def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def block_end(text, start):
    depth = 0
    i = start
    while i < len(text):
        char = text[i]
        if char == "\\":
            i += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise WriterError(f"line {line_of(text, start)}: brace never closed")


def attributes(body):
    i = 0
    while i < len(body):
        if body[i].isspace():
            i += 1
            continue
        key_start = i
        while i < len(body) and not body[i].isspace() and body[i] != "=":
            i += 1
        key = body[key_start:i]
        if i == len(body) or body[i] != "=":
            continue
        i += 1
        value_start = i
        if i < len(body) and body[i] == '"':
            i += 1
            while i < len(body) and body[i] != '"':
                i += 2 if body[i] == "\\" else 1
            i = min(i + 1, len(body))
        else:
            while i < len(body) and not body[i].isspace():
                i += 1
        yield key, value_start, i


def unquoted(value):
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


def instances(text):
    found = []
    embedded = 0
    i = 0
    while i < len(text):
        if text[i].isspace():
            i += 1
            continue

        # one record: a tag, then words and brace blocks up to the end of the line
        start = i
        tag = text[i]
        i += 1
        fields = []
        while i < len(text) and text[i] != "\n":
            if text[i].isspace():
                i += 1
            elif text[i] == "{":
                end = block_end(text, i)
                fields.append(("block", i, end))
                i = end
            else:
                end = i
                while end < len(text) and not text[end].isspace() and text[end] != "{":
                    end += 1
                fields.append(("word", i, end))
                i = end

        if tag == "[":
            embedded += 1
        elif tag == "]":
            embedded -= 1
        elif tag == "C" and not embedded:
            found.append(component(text, start, fields))
    return found


def component(text, start, fields):
    kinds = [kind for kind, _, _ in fields]
    if kinds != ["block", "word", "word", "word", "word", "block"]:
        raise WriterError(f"line {line_of(text, start)}: instance record not understood")
    _, symbol_start, symbol_end = fields[0]
    _, body_start, body_end = fields[5]
    body_start, body_end = body_start + 1, body_end - 1
    body = text[body_start:body_end]
    names = [unquoted(body[v:e]) for key, v, e in attributes(body) if key == "name"]
    return Instance(
        symbol=text[symbol_start + 1:symbol_end - 1].strip(),
        line=line_of(text, start),
        body_start=body_start,
        body_end=body_end,
        name=names[0] if names else None,
    )


# SIZES FILE
def unique_pairs(pairs):
    seen = {}
    for key, value in pairs:
        if key in seen:
            raise WriterError(f"{key} is given twice")
        seen[key] = value
    return seen


def load_sizes(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WriterError(f"{path}: no such sizes file") from None
    except OSError as error:
        raise WriterError(f"{path}: {error.strerror}") from None

    try:
        sizes = json.loads(text, object_pairs_hook=unique_pairs)
    except json.JSONDecodeError as error:
        raise WriterError(
            f"{path}: not valid JSON ({error.msg} at line {error.lineno}, column {error.colno})"
        ) from None
    except WriterError as error:
        raise WriterError(f"{path}: {error}") from None

    if not isinstance(sizes, dict) or not sizes:
        raise WriterError(f"{path}: expected an object with one entry per instance")

    problems = []
    for name, entry in sizes.items():
        if not isinstance(entry, dict):
            problems.append(f"{name}: the entry is not an object of sizes")
            continue
        for key, value in entry.items():
            if key not in SIZE_KEYS:
                problems.append(f"{name}: unknown key {key!r} (keys are {', '.join(SIZE_KEYS)})")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                problems.append(f"{name}: {key} = {json.dumps(value)} is not a number")
            elif not math.isfinite(value) or value <= 0:
                problems.append(f"{name}: {key} = {value} is not a positive number")
            elif key in WHOLE_KEYS and value != int(value):
                problems.append(f"{name}: {key} = {value} is not a whole number")
    if problems:
        raise WriterError("\n".join(f"{path}: {problem}" for problem in problems))
    return sizes


# SIZING
def size_text(value):
    if isinstance(value, float):
        return str(int(value)) if value.is_integer() else repr(value)
    return str(value)


def sized_body(instance, body, entry, attribute_of):
    edits = []
    problems = []
    for key, value in entry.items():
        if key not in attribute_of:
            problems.append(f"{instance.name}: a {instance.kit_device} takes no {key}")
            continue
        attribute = attribute_of[key]
        spans = [(start, end) for name, start, end in attributes(body) if name == attribute]
        if len(spans) > 1:
            problems.append(f"{instance.name}: attribute {attribute} is given twice")
        elif spans:
            edits.append((*spans[0], size_text(value)))
        else:
            separator = "" if body.endswith("\n") or not body else "\n"
            tail = "\n" if body.endswith("\n") else ""
            edits.append((len(body), len(body), f"{separator}{attribute}={size_text(value)}{tail}"))
    if problems:
        return None, problems

    for start, end, replacement in sorted(edits, reverse=True):
        body = body[:start] + replacement + body[end:]
    return body, []


def size_schematic(text, sizes, subset=False, schematic="schematic", sizes_name="sizes"):
    problems = []
    edits = []
    placed = {}
    for instance in instances(text):
        device = instance.kit_device
        if device is None:
            if instance.name in sizes:
                problems.append(
                    f"{instance.name}: sized in {sizes_name}, but an instance of "
                    f"{instance.symbol}, not of a {KIT_LIBRARY} device"
                )
                placed[instance.name] = instance
            continue

        if instance.name is None:
            problems.append(f"{schematic} line {instance.line}: {device} instance has no name")
            continue
        if instance.name in placed:
            problems.append(f"{instance.name}: more than one instance has this name")
            continue
        placed[instance.name] = instance

        if device not in DEVICES:
            problems.append(f"{instance.name}: the writer has no size rule for {device}")
            continue
        if instance.name not in sizes:
            problems.append(f"{instance.name}: {device} instance has no entry in {sizes_name}")
            continue

        body = text[instance.body_start:instance.body_end]
        new_body, body_problems = sized_body(instance, body, sizes[instance.name], DEVICES[device])
        problems.extend(body_problems)
        if new_body is not None:
            edits.append((instance.body_start, instance.body_end, new_body))

    if not subset:
        for name in sizes:
            if name not in placed:
                problems.append(f"{name}: entry in {sizes_name} has no instance in {schematic}")

    if problems:
        raise WriterError("\n".join(problems))

    for start, end, body in sorted(edits, reverse=True):
        text = text[:start] + body + text[end:]
    return text


def write(schematic, sizes_path, output, subset=False):
    try:
        with open(schematic, newline="") as source:
            text = source.read()
    except FileNotFoundError:
        raise WriterError(f"{schematic}: no such schematic") from None
    except OSError as error:
        raise WriterError(f"{schematic}: {error.strerror}") from None

    sizes = load_sizes(sizes_path)
    sized = size_schematic(text, sizes, subset, str(schematic), str(sizes_path))

    # Write beside the target and rename, so that a failed run leaves no partial file.
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    with open(partial, "w", newline="") as target:
        target.write(sized)
    partial.replace(output)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nil_settle.writer",
        description="Set W, L, nf and mult of the kit devices in an xschem schematic.",
    )
    parser.add_argument("schematic", help="xschem schematic to read")
    parser.add_argument("sizes", help="JSON file with one entry per instance name")
    parser.add_argument("output", help="sized schematic to write")
    parser.add_argument(
        "--subset",
        action="store_true",
        help="allow entries with no instance (testbenches with replicas of some devices)",
    )
    args = parser.parse_args(argv)

    try:
        write(args.schematic, args.sizes, args.output, args.subset)
    except WriterError as error:
        for line in str(error).splitlines():
            print(f"writer: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
