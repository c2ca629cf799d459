import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nil_settle import kit

STUDY = Path("study/second_cut")
PORTS = "VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS"

# The long forms of the project's benches, with which the study's table was
# made, and the study's own supply deck
BENCHES = {
    "cmfb": "build/benches/cmfb_long.spice",
    "loop": "build/benches/loop_long.spice",
    "settle": "build/benches/settle_long.spice",
    "powerup": "build/benches/powerup_long.spice",
    "supply": str(STUDY / "supply.sp"),
}

# STUDY ROWS
# Each figure of the table is a stretch row of the study's configuration, so
# that signoff writes it to values.csv at every corner and gates nothing. The
# sense says which end of a figure is its worst.
@dataclass(frozen=True)
class Figure:
    key: str
    figure: str
    unit: str
    sense: str
    limit: float
    corners: tuple = ()


FIGURES = (
    Figure("cm_margin", "cmfb.pm_deg", "deg", "least", 55),
    Figure("inner", "cmfb.inner_db", "dB", "greatest", 0),
    Figure("margin", "loop.pm_deg", "deg", "least", 55),
    Figure("supply", "supply.idd_ua", "uA", "greatest", 380, ("tt",)),
    Figure("cm_error", "supply.cm_err_mv", "mV", "farthest", 20),
    Figure("settle_tt", "settle.error_uv", "uV", "greatest", 244, ("tt",)),
    Figure("settle_ss_hot", "settle.error_uv", "uV", "greatest", 244, ("ss_hot",)),
    Figure("settle_ff_cold", "settle.error_uv", "uV", "greatest", 244, ("ff_cold",)),
    Figure("powerup", "powerup.cm_err_mv", "mV", "farthest", 20),
)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    netlist: Path
    vcm: float
    about: str
    chosen: bool = False


# CANDIDATES
def candidates(path=STUDY / "candidates.toml"):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    found = []
    for entry in data.get("candidate", []):
        try:
            candidate = Candidate(
                name=entry["name"],
                netlist=Path(path).parent / entry["netlist"],
                vcm=float(entry["vcm"]),
                about=entry["about"],
                chosen=bool(entry.get("chosen", False)),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"candidate {entry} in {path} is incomplete: {error}") from error
        if not re.fullmatch(r"[a-z0-9_]+", candidate.name):
            raise StudyError(f"candidate name {candidate.name!r} is not a plain lower-case name")
        found.append(candidate)
    if not found:
        raise StudyError(f"{path} lists no candidates")
    if sum(candidate.chosen for candidate in found) != 1:
        raise StudyError(f"{path} must mark exactly one candidate as chosen")
    return found


# DECKS
def netlist_nets(netlist_text):
    """Every net that an instance line of the candidate's netlist names."""
    nets = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "XxRrCcMm":
            continue
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_fd_pr__"):
                break
            nets.add(word.lower())
    return nets


def fit_deck(deck_text, nets):
    """The deck with what it asks of block nets that the candidate lacks left out.

    The benches steer the second cut's inner nodes by name. A nodeset on a net
    that a candidate does not have stops ngspice, so it is dropped, and a value
    read from such a net in the control code reads 0 instead.
    """
    def absent(node):
        match = re.fullmatch(r"xdut[0-9]*\.(\S+)", node.lower())
        return bool(match) and match.group(1) not in nets

    lines = []
    for line in deck_text.splitlines():
        if not line.lower().startswith(".nodeset"):
            lines.append(re.sub(r"v\((xdut[0-9]*\.[^)]*)\)", lambda match: "0" if absent(match.group(1)) else match.group(0),
                                line, flags=re.IGNORECASE))
            continue
        terms = re.findall(r"v\(([^)]*)\)\s*=\s*(\{[^}]*\}|\S+)", line, flags=re.IGNORECASE)
        kept = [f"v({node})={value}" for node, value in terms if not absent(node)]
        if kept:
            lines.append(".nodeset " + " ".join(kept))
    return "\n".join(lines) + "\n"


# CONFIGURATION
def configuration(candidate, specification=kit.SPECIFICATION, decks=None):
    """A signoff configuration that runs the candidate's schematic netlist."""
    lines = ['kind = "analog"', 'kit = "sky130"', f'name = "study_{candidate.name}"', ""]
    for corner in kit.corners(specification):
        lines += [
            "[[corner]]",
            f'name = "{corner.name}"',
            f'process = "{corner.process}"',
            f"vdd = {corner.vdd}",
            f"temp = {corner.temp}",
        ]
        if corner.res != "nom":
            lines.append(f'res = "{corner.res}"')
        if corner.cap != "nom":
            lines.append(f'cap = "{corner.cap}"')
        lines.append("")
    lines += [
        "[[cell]]",
        'name = "fdda"',
        f'schematic = "{candidate.netlist}"',
        f'ports = "{PORTS}"',
        "",
    ]
    for bench, deck in (decks or BENCHES).items():
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    for figure in FIGURES:
        lines += ["[[spec]]", f'name = "{figure.key}"', f'figure = "{figure.figure}"']
        if figure.sense == "least":
            lines.append(f"min = {figure.limit}")
        elif figure.sense == "greatest":
            lines.append(f"max = {figure.limit}")
        else:
            lines += [f"min = {-figure.limit}", f"max = {figure.limit}"]
        lines += [f'unit = "{figure.unit}"', "stretch = true"]
        if figure.corners:
            names = ", ".join(f'"{name}"' for name in figure.corners)
            lines += [f"corners = [{names}]", 'reason = "the study reads this figure at these corners"']
        lines.append("")
    return "\n".join(lines)


# RESULTS
def run_folder(output):
    """The folder that signoff sim names on its last line."""
    match = re.search(r"runs in (\S+)\s*$", output.strip())
    if not match:
        raise StudyError("signoff sim did not name its run folder")
    return Path(match.group(1))


def read_values(path):
    """Rows of values.csv as (row, corner, value); an unreadable line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise StudyError(f"{path} has no row, where and value columns")
    values = []
    for number, record in enumerate(reader, start=2):
        try:
            corner = record["where"].split()[0]
            values.append((record["row"], corner, float(record["value"])))
        except (AttributeError, IndexError, TypeError, ValueError) as error:
            raise StudyError(f"{path} line {number} is not a value: {record}") from error
    return values


def worst(figure, values):
    """The worst value of one figure over its corners, with its corner."""
    found = [(corner, value) for row, corner, value in values
             if row == figure.key and (not figure.corners or corner in figure.corners)]
    if not found:
        raise StudyError(f"no value of {figure.key}")
    if figure.sense == "least":
        return min(found, key=lambda item: item[1])
    if figure.sense == "greatest":
        return max(found, key=lambda item: item[1])
    return max(found, key=lambda item: abs(item[1]))


def meets(figure, value):
    if figure.sense == "least":
        return value >= figure.limit
    if figure.sense == "greatest":
        return value <= figure.limit
    return abs(value) <= figure.limit


# RUNS
def simulate(config, bench, candidate):
    command = ["signoff", "sim", str(config), bench, "--schematic", "--samples", "0",
               "--at", f"vcm={candidate.vcm}"]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} failed:\n{log}")
    return run_folder(done.stdout), log


def study_candidate(candidate, output):
    folder = output / candidate.name
    folder.mkdir(parents=True, exist_ok=True)
    nets = netlist_nets(candidate.netlist.read_text())
    decks = {}
    for bench, deck in BENCHES.items():
        try:
            text = Path(deck).read_text()
        except OSError as error:
            raise StudyError(f"cannot read the {bench} deck {deck}: {error}") from error
        decks[bench] = folder / f"{bench}.spice"
        decks[bench].write_text(fit_deck(text, nets))
    config = folder / "study.toml"
    config.write_text(configuration(candidate, decks=decks))

    values = []
    for bench in BENCHES:
        runs, log = simulate(config, bench, candidate)
        (folder / f"{bench}.log").write_text(log)
        values += read_values(runs / "values.csv")

    result = {"name": candidate.name, "vcm": candidate.vcm, "about": candidate.about, "figures": {}}
    for figure in FIGURES:
        try:
            corner, value = worst(figure, values)
        except StudyError as error:
            result["figures"][figure.key] = {"error": str(error)}
            continue
        result["figures"][figure.key] = {
            "value": value, "corner": corner, "unit": figure.unit, "met": meets(figure, value),
        }
    return result


# TABLE
COLUMNS = (
    ("cm_margin", "CM margin (deg)"),
    ("inner", "inner loop (dB)"),
    ("margin", "margin (deg)"),
    ("supply", "supply at tt (uA)"),
    ("cm_error", "CM error (mV)"),
    ("settle_tt", "settle tt (uV)"),
    ("settle_ss_hot", "settle ss_hot (uV)"),
    ("settle_ff_cold", "settle ff_cold (uV)"),
    ("powerup", "power-up (mV)"),
)


def cell(entry):
    if "error" in entry:
        return "no value"
    text = f"{entry['value']:.4g}"
    if entry["corner"] not in ("tt",) or not entry["met"]:
        text += f" {entry['corner']}"
    return text if entry["met"] else text + " (missed)"


def table(results):
    header = ["candidate", "VCM (V)"] + [title for _, title in COLUMNS]
    rows = [[result["name"], f"{result['vcm']:.2f}"] + [cell(result["figures"][key]) for key, _ in COLUMNS]
            for result in results]
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


# NODE-1 HOLD SHARE OF THE OFFSET
# The chosen cut's own decks give the offset per volt of threshold shift in
# one slice and one servo trim, and the offset per ampere into node 1. The
# kit's mismatch parameters turn them into offset sigmas of each matched pair.
CHOSEN_DECKS = {
    "branches": str(STUDY / "branches.sp"),
    "sensitivity": str(STUDY / "sensitivity.sp"),
}
HOLD_PAIRS = (("slices", "XM_TR1", "xm_tr1_per_volt"), ("trims", "XM_TT1", "xm_tt1_per_volt"))
SENSE_RESISTOR = "XR_H1"


def kit_parameter(name, models=None):
    path = Path(models) if models else kit.kit_root() / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    match = re.search(rf"\b{name}\s*=\s*([-0-9.e+]+)", text)
    if not match:
        raise StudyError(f"{path} gives no {name}")
    return float(match.group(1))


def instance_size(netlist_text, name):
    """Model, W and L of one instance line; a resistor's W comes from its model name."""
    match = re.search(rf"(?mi)^{name}\s.*?\bsky130_fd_pr__(\w+)\s+(.*)$", netlist_text)
    if not match:
        raise StudyError(f"the netlist has no instance {name}")
    model, rest = match.group(1), match.group(2)
    sizes = {key.upper(): float(value) for key, value in re.findall(r"\b([WLwl])\s*=\s*([0-9.]+)", rest)}
    if "W" not in sizes:
        width = re.search(r"_([0-9])p([0-9]+)$", model)
        if not width:
            raise StudyError(f"{name} has no width")
        sizes["W"] = float(f"{width.group(1)}.{width.group(2)}")
    if "L" not in sizes:
        raise StudyError(f"{name} has no length")
    return model, sizes["W"], sizes["L"]


def pair_share_mv(per_volt, sigma_mv):
    """Offset sigma of a matched pair whose two devices each see sigma_mv."""
    return math.sqrt(2) * abs(per_volt) * sigma_mv


def hold_shares(figures, netlist_text, models=None):
    """Offset sigma (mV) of the node-1 hold's slices, servo trims and sense resistors."""
    shares = {}
    for label, instance, figure in HOLD_PAIRS:
        model, width, length = instance_size(netlist_text, instance)
        sigma = 1e3 * kit_parameter(f"sw_mm_vth0_sky130_fd_pr__{model}", models) / math.sqrt(width * length)
        shares[label] = pair_share_mv(figures[figure], sigma)

    # Each sense resistor carries half the hold current, and a mismatch of the
    # two splits it unevenly between n1p and n1n.
    model, width, length = instance_size(netlist_text, SENSE_RESISTOR)
    family = re.sub(r"_[0-9]p[0-9]+$", "", model)
    relative = kit_parameter(f"sw_mm_sky130_fd_pr__{family}", models) / math.sqrt(width * length)
    current = 0.5e-6 * figures["hold_ua"]
    shares["resistors"] = 1e3 * math.sqrt(2) * current * relative * abs(figures["node1_ohms"])
    shares["hold"] = math.sqrt(sum(value ** 2 for value in shares.values()))
    return shares


def run_chosen(candidate, output):
    folder = output / candidate.name
    config = folder / "chosen.toml"
    text = configuration(candidate).split("[[bench]]")[0]
    for bench, deck in CHOSEN_DECKS.items():
        text += f'[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n\n'
    config.write_text(text)

    figures = {}
    for bench in CHOSEN_DECKS:
        command = ["signoff", "sim", str(config), bench, "--schematic", "--samples", "0",
                   "--corner", "tt", "--at", f"vcm={candidate.vcm}"]
        done = subprocess.run(command, capture_output=True, text=True)
        (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
        line = re.search(rf"(?m)^{bench} tt\b[^:]*: (.*)$", done.stdout)
        if done.returncode not in (0, 1) or not line or "ngspice" in line.group(1):
            raise StudyError(f"{' '.join(command)} gave no figures:\n{done.stdout}{done.stderr}")
        for name, value in re.findall(r"(\w+)=([-0-9.e+]+)", line.group(1)):
            figures[name] = float(value)
    figures.update(hold_shares(figures, candidate.netlist.read_text()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nil_settle.study")
    parser.add_argument("--candidates", default=str(STUDY / "candidates.toml"))
    parser.add_argument("--output", default="build/study")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print("study: --jobs must be at least 1", file=sys.stderr)
        return 2

    try:
        found = candidates(arguments.candidates)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda candidate: study_candidate(candidate, output), found))
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    chosen_one = next(candidate for candidate in found if candidate.chosen)
    try:
        figures = run_chosen(chosen_one, output)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for result in results:
        if result["name"] == chosen_one.name:
            result["chosen"] = figures

    (output / "study.json").write_text(json.dumps(results, indent=2) + "\n")
    text = table(results)
    (output / "table.rst").write_text(text)
    print(text, end="")
    print("\n".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    missing = [f"{result['name']}.{key}" for result in results
               for key, entry in result["figures"].items() if "error" in entry]
    if missing:
        print("study: no value of " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
