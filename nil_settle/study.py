import argparse
import csv
import itertools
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


# A name in control code may hold variables, as in crossing_{$case}_hz.
NAME = r"(?:[a-z_]|\{\$\w+\})(?:\w|\{\$\w+\})*"
VARIABLE = r"\{\$(\w+)\}|\$\??(\w+)"
NODE_READ = r"\b(?:v|vm|vp|vr|vi|vdb)\(([^)]*)\)"
CIRCUIT = ("circuit", "")
ANALYSES = {"op", "ac", "dc", "tran", "noise", "pz", "tf", "sens", "run"}
QUIET = {"reset", "destroy", "unlet", "unset", "setplot", "save", "option", "options", "quit", "exit", "rusage"}
BLOCKS = {"if", "while", "dowhile", "repeat", "foreach"}
LOOPS = {"while", "dowhile", "repeat", "foreach"}


@dataclass(frozen=True)
class Step:
    line: int
    command: str
    reads: frozenset = frozenset()
    targets: tuple = ()
    figures: tuple = ()


@dataclass(frozen=True)
class Fitted:
    text: str
    lost: dict


def variables_in(text):
    return {braced or plain for braced, plain in re.findall(VARIABLE, text)}


def may_alias(first, second):
    """Whether two names, either of which may hold variables, can name the same thing."""
    if first == second:
        return True
    if "{$" not in first + second:
        return False
    for pattern, name in ((first, second), (second, first)):
        if re.fullmatch(re.sub(r"\\\{\\\$\w+\\\}", ".+", re.escape(pattern)), re.sub(r"\{\$\w+\}", "x", name)):
            return True
    return False


@dataclass(frozen=True)
class Scope:
    """The candidate's nets, and the words that the control code sets its variables to."""
    nets: frozenset
    assigned: tuple

    @classmethod
    def of(cls, nets, lines):
        assigned = []
        for line in lines:
            match = (re.fullmatch(rf"\s*set\s+({NAME})\s*=\s*(.*?)\s*", line, flags=re.IGNORECASE)
                     or re.fullmatch(r"\s*foreach\s+(\w+)\s+(.*?)\s*", line, flags=re.IGNORECASE))
            if match:
                assigned.append((match.group(1).lower(), tuple(match.group(2).strip('()"').split())))
        return cls(frozenset(nets), tuple(assigned))

    def words(self, name, seen=frozenset()):
        """Every word that a variable can hold, or None where one is computed."""
        found = []
        for target, values in self.assigned:
            if not may_alias(name, target):
                continue
            for value in values:
                if re.fullmatch(VARIABLE, value):
                    (inner,) = variables_in(value)
                    words = None if inner in seen else self.words(inner, seen | {name})
                    if words is None:
                        return None
                    found += words
                elif "$" in value:
                    return None
                else:
                    found.append(value.lower())
        return found or None

    def nodes(self, node):
        """Every node that a node read can reach, once its variables are filled in."""
        node = node.strip().lower()
        names = [braced or plain for braced, plain in re.findall(VARIABLE, node)]
        choices = []
        for name in names:
            words = self.words(name)
            if not words:
                raise StudyError(f"the deck reads v({node}), and the study cannot tell which nets ${name} names")
            choices.append(words)
        return [re.sub(VARIABLE, lambda match, values=iter(combination): next(values), node)
                for combination in itertools.product(*choices)]

    def absent(self, node):
        """The block nets that a node read reaches and the candidate lacks."""
        found = []
        for each in self.nodes(node):
            match = re.fullmatch(r"xdut[0-9]*\.(\S+)", each)
            if match and match.group(1) not in self.nets:
                found.append(each)
        return found


def references(text, scope, bare="vector"):
    """What a piece of a deck reads, as (kind, name) keys.

    Bare words are vectors in expressions, parameters in netlist values and
    alterparam, and plain text in echo and set (bare=None). Every node, branch
    and device read also reads the circuit.
    """
    found = set()
    text = text.lower()

    def node_read(match):
        found.add(CIRCUIT)
        found.update(("variable", name) for name in variables_in(match.group(1)))
        for node in match.group(1).split(","):
            found.update(("net", absent) for absent in scope.absent(node))
        return " "

    def circuit_read(match):
        found.add(CIRCUIT)
        found.update(("variable", name) for name in variables_in(match.group(0)))
        return " "

    text = re.sub(NODE_READ, node_read, text)
    text = re.sub(r"\bi\([^)]*\)|@[^\s\[]+\[[^\]]*\]", circuit_read, text)
    found.update(("vector", name) for name in re.findall(rf"\$&({NAME})", text))
    text = re.sub(rf"\$&{NAME}", " ", text)
    found.update(("variable", name) for name in variables_in(text))
    if bare:
        text = re.sub(r"(?<![\w$}])\.?[0-9][\w.]*", " ", text)
        text = re.sub(rf"{NAME}\.(?=[a-z_])", " ", text)
        for name in re.findall(rf"(?<![\w$&]){NAME}", text):
            found.add(CIRCUIT if bare == "vector" and name in ("time", "frequency") else (bare, name))
    return frozenset(found)


def netlist_steps(number, line, scope):
    """A netlist line's parameter definitions, or its use of parameters in the circuit."""
    command = line.split()[0].lower()
    if command in (".param", ".csparam"):
        kind = "parameter" if command == ".param" else "vector"
        return [Step(number, command, references(value, scope, bare="parameter"), ((kind, name.lower()),))
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)]
    values = re.findall(r"\{([^}]*)\}", line) + re.findall(r"=\s*([a-z_]\w*)", line, flags=re.IGNORECASE)
    return [Step(number, command, references(" ".join(values), scope, bare="parameter"), (CIRCUIT,))]


def control_step(number, line, scope):
    words = line.split()
    command = words[0].lower()
    rest = line.strip()[len(words[0]):].strip()

    def fail(why):
        raise StudyError(f"deck line {number + 1}, {line.strip()!r}: {why}")

    if command == "let":
        match = re.fullmatch(rf"({NAME})\s*(\[[^\]]*\])?\s*=(.+)", rest, flags=re.IGNORECASE)
        if not match:
            fail("not an assignment")
        name = match.group(1).lower()
        reads = references(f"{match.group(3)} {match.group(2) or ''}", scope) | references(name, scope, bare=None)
        return Step(number, command, reads, (("vector", name),))
    if command == "set":
        match = re.fullmatch(rf"({NAME})\s*(?:=(.*))?", rest, flags=re.IGNORECASE)
        if not match:
            fail("not an assignment")
        name = match.group(1).lower()
        reads = references(match.group(2) or "", scope, bare=None) | references(name, scope, bare=None)
        return Step(number, command, reads, (("variable", name),))
    if command in ("meas", "measure"):
        if len(words) < 4:
            fail("a measure needs an analysis, a name and what it measures")
        reads = references(" ".join(words[3:]), scope) | references(words[2], scope, bare=None) | {CIRCUIT}
        return Step(number, command, reads, (("vector", words[2].lower()),), ((words[2], reads),))
    if command == "alterparam":
        match = re.fullmatch(r"(?:\w+\s+)?(\w+)\s*=(.+)", rest)
        if not match:
            fail("not an assignment")
        reads = references(match.group(2), scope, bare="parameter")
        return Step(number, command, reads, (("parameter", match.group(1).lower()),))
    if command == "alter" or command in ANALYSES:
        return Step(number, command, references(rest, scope, bare=None), (CIRCUIT,))
    if command == "echo":
        text = rest[1:-1] if len(rest) > 1 and rest[0] == rest[-1] == '"' else rest
        match = re.fullmatch(r"\s*([^\s=]+)\s*=(.*)", text)
        if not match:
            return Step(number, command)
        reads = references(match.group(2), scope, bare=None) | references(match.group(1), scope, bare=None)
        return Step(number, command, reads, figures=((match.group(1), reads),))
    if command == "print":
        if len(words) < 2 or words[1].lower() in ("col", "line"):
            fail("the study follows a print of one value to a line only")
        for word in words[1:]:
            if not re.fullmatch(rf"{NAME}(\[[^\]]*\])?|[vi]\([^)]*\)", word, flags=re.IGNORECASE):
                fail(f"the study follows a print of plain vectors only, not {word!r}")
        return Step(number, command, figures=tuple((word, references(word, scope)) for word in words[1:]))
    if command == "foreach":
        if len(words) < 2:
            fail("a foreach needs a variable")
        reads = references(" ".join(words[2:]), scope, bare=None)
        return Step(number, command, reads, (("variable", words[1].lower()),))
    if command in BLOCKS:
        return Step(number, command, references(rest, scope))
    if command in ("else", "end", "break", "continue") or command in QUIET:
        return Step(number, command)
    fail("the study cannot follow this command, so it cannot tell which figures depend on it")


def deck_steps(lines, scope):
    """The steps of the deck's netlist lines and of its control code.

    The first line is the title, and a line left out is None. A continuation
    line joins the netlist line above it, while in the control code it fails
    as an unknown command.
    """
    logical, control = [], []
    inside = False
    for number, line in enumerate(lines[1:], start=1):
        words = (line or "").split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command in (".control", ".endc"):
            inside = command == ".control"
        elif inside:
            control.append(control_step(number, line, scope))
        elif command.startswith("+"):
            if not logical:
                raise StudyError(f"deck line {number + 1} continues no line")
            logical[-1][1] += " " + line.strip()[1:]
        else:
            logical.append([number, line])
    if inside:
        raise StudyError("the deck's control code has no .endc")
    netlist = [step for number, line in logical for step in netlist_steps(number, line, scope)]
    return netlist, control


def spread(steps):
    """The absent nets behind each figure that a step prints, by step.

    A value takes the absent nets of all that it reads and of the conditions
    of the blocks around it. Passes repeat until nothing grows, so the order
    of the lines does not matter. A break or continue under a condition that
    reads an absent net taints its whole loop.
    """
    taint, jumps = {}, {}

    def behind(reads):
        nodes = set()
        for kind, name in reads:
            if kind == "net":
                nodes.add(name)
                continue
            for (other, target), more in taint.items():
                if other == kind and may_alias(name, target):
                    nodes |= more
        return nodes

    while True:
        grown = False
        stack, printed = [], {}
        for number, step in enumerate(steps):
            context = set()
            for at, nodes in stack:
                context |= nodes | jumps.get(at, set())
            if step.command == "end":
                if not stack:
                    raise StudyError(f"deck line {step.line + 1}: an end closes no block")
                stack.pop()
                continue
            if step.command == "else":
                if not stack or steps[stack[-1][0]].command != "if":
                    raise StudyError(f"deck line {step.line + 1}: an else follows no if")
                continue
            nodes = behind(step.reads) | context
            if step.command in ("break", "continue"):
                loops = [at for at, _ in stack if steps[at].command in LOOPS]
                if not loops:
                    raise StudyError(f"deck line {step.line + 1}: a {step.command} outside a loop")
                if context - jumps.get(loops[-1], set()):
                    jumps[loops[-1]] = jumps.get(loops[-1], set()) | context
                    grown = True
            for target in step.targets:
                if nodes - taint.get(target, set()):
                    taint[target] = taint.get(target, set()) | nodes
                    grown = True
            if step.command in BLOCKS:
                stack.append((number, behind(step.reads)))
            printed[number] = [(name, behind(reads) | context) for name, reads in step.figures]
        if stack:
            opened = steps[stack[-1][0]]
            raise StudyError(f"deck line {opened.line + 1}: the {opened.command} block has no end")
        if not grown:
            return printed


def zeroed(line, number, scope):
    """The line with each read of a net that the candidate lacks as 0."""
    def zero(match):
        nodes = match.group(1).split(",")
        absent = [each for node in nodes for each in scope.absent(node)]
        if absent and len(absent) < sum(len(scope.nodes(node)) for node in nodes):
            raise StudyError(f"deck line {number + 1} reads {match.group(0)}, which reaches a net that the "
                             "candidate lacks only for some values of its variables")
        return "0" if absent else match.group(0)

    return re.sub(NODE_READ, zero, line, flags=re.IGNORECASE)


def fitted(deck_text, nets):
    """The deck fitted to the candidate's nets, and the figures that it can no longer give.

    The benches steer the second cut's inner nodes by name. A nodeset on a net
    that a candidate does not have stops ngspice, so it is dropped. A read of
    such a net in the control code reads 0 instead, and each figure that
    depends on it is printed as a note without a value, so that signoff
    records none. lost maps each such figure to the absent nets it reads.
    """
    lines = deck_text.splitlines()
    scope = Scope.of(nets, lines)
    inside = False
    for number, line in enumerate(lines[1:], start=1):
        command = line.split()[0].lower() if line.split() else ""
        if command in (".control", ".endc"):
            inside = command == ".control"
        elif command == ".nodeset":
            terms = re.findall(r"v\(([^)]*)\)\s*=\s*(\{[^}]*\}|\S+)", line, flags=re.IGNORECASE)
            kept = [f"v({node})={value}" for node, value in terms if not scope.absent(node)]
            lines[number] = ".nodeset " + " ".join(kept) if kept else None
        elif not inside and not command.startswith("*"):
            # A bare inner net on an element line would make a new node, so
            # we stop rather than guess.
            for match in re.finditer(r"(?<![\w@.])xdut[0-9]*\.\w+", line, flags=re.IGNORECASE):
                if scope.absent(match.group(0)):
                    raise StudyError(f"deck line {number + 1} reaches {match.group(0)}, which the candidate "
                                     "lacks, outside the control code")
    netlist, control = deck_steps(lines, scope)

    lost = {}
    printed = spread(netlist + control)
    for number, step in enumerate(control, start=len(netlist)):
        line = lines[step.line]
        indent = line[:len(line) - len(line.lstrip())]
        gone = [(name, nodes) for name, nodes in printed.get(number, ()) if nodes]
        if not gone:
            lines[step.line] = zeroed(line, step.line, scope)
            continue
        notes = []
        for name, nodes in gone:
            lost[name] = sorted(set(lost.get(name, ())) | nodes)
            notes.append(f'{indent}echo "no value of {name}, it reads {" and ".join(sorted(nodes))}, '
                         'which the candidate lacks"')
        if step.command in ("meas", "measure"):
            notes.insert(0, f"{indent}let {step.figures[0][0]} = 0")
        elif step.command == "print":
            names = {name for name, _ in gone}
            words = [word for word in line.split()[1:] if word not in names]
            if words:
                notes.insert(0, f"{indent}print {' '.join(words)}")
        lines[step.line] = "\n".join(notes)
    return Fitted("\n".join(line for line in lines if line is not None) + "\n", lost)


def fit_deck(deck_text, nets):
    """The deck fitted to the candidate's nets (see fitted)."""
    return fitted(deck_text, nets).text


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


def summary(candidate, values, lost):
    """The candidate's worst value of each figure, or the reason it has none."""
    result = {"name": candidate.name, "vcm": candidate.vcm, "about": candidate.about, "figures": {}}
    for figure in FIGURES:
        if figure.figure in lost:
            nodes = lost[figure.figure]
            result["figures"][figure.key] = {
                "error": f"no value: it reads {' and '.join(nodes)}, which candidate {candidate.name} lacks",
                "lacks": sorted({node.split(".", 1)[1] for node in nodes}),
            }
            continue
        try:
            corner, value = worst(figure, values)
        except StudyError as error:
            result["figures"][figure.key] = {"error": str(error)}
            continue
        result["figures"][figure.key] = {
            "value": value, "corner": corner, "unit": figure.unit, "met": meets(figure, value),
        }
    return result


def study_candidate(candidate, output):
    folder = output / candidate.name
    folder.mkdir(parents=True, exist_ok=True)
    nets = netlist_nets(candidate.netlist.read_text())
    decks, lost = {}, {}
    for bench, deck in BENCHES.items():
        try:
            text = Path(deck).read_text()
        except OSError as error:
            raise StudyError(f"cannot read the {bench} deck {deck}: {error}") from error
        try:
            fit = fitted(text, nets)
        except StudyError as error:
            raise StudyError(f"cannot fit the {bench} deck {deck} to {candidate.name}: {error}") from error
        decks[bench] = folder / f"{bench}.spice"
        decks[bench].write_text(fit.text)
        lost.update({f"{bench}.{name}": nodes for name, nodes in fit.lost.items()})
    config = folder / "study.toml"
    config.write_text(configuration(candidate, decks=decks))

    values = []
    for bench in BENCHES:
        runs, log = simulate(config, bench, candidate)
        (folder / f"{bench}.log").write_text(log)
        values += read_values(runs / "values.csv")
    return summary(candidate, values, lost)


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
        return f"no value (lacks {', '.join(entry['lacks'])})" if entry.get("lacks") else "no value"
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
    missing = [f"{result['name']}.{key}" + (f" (lacks {', '.join(entry['lacks'])})" if entry.get("lacks") else "")
               for result in results for key, entry in result["figures"].items() if "error" in entry]
    if missing:
        print("study: no value of " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
