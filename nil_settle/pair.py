import json
import math
from pathlib import Path

from . import kit, sizing
from .equations import GBW_LOAD_READING
from .inputs import InputError, load
from .tables import Table, TableError

DESIGN = Path("designs/fdda.toml")
SCHEME = "dual"
CORNER = "tt"
DEVICE = "nfet_g5v0d10v5"
LOAD_DEVICE = "pfet_g5v0d10v5"

# Ct in the paper's It,GBW, counted in sides of the load. The tool reads it as
# both sides; the one-side reading gives half the current and must fail.
READINGS = {"both_sides": 2, "one_side": 1}
TOOL_READING = "both_sides"

# 2 pi f-3dB must lie within this fraction of the tool's omega, either way
PASS_BAND = 0.30

# The measured bandwidth must follow the op point's gm/Cside this closely,
# or the bench itself is wrong and its verdict means nothing.
HAND_AGREEMENT = 0.10

# BENCH
# The pair devices' bodies are tied to their sources, so the table is read at
# VSB = 0. The output common mode is set VDS above the pair's sources.
PAIR_LENGTH_UM = 1.0
PAIR_VDS = 1.0
PAIR_VSB = 0.0
GATE_LEVEL = 1.65

# The load width follows the current, so that both readings see the same load
# gds/ID. The common-mode loop's gain holds the output level within a few mV.
LOAD_LENGTH_UM = 2.0
LOAD_DENSITY_UA_UM = 1.0
LOAD_GATE_GUESS = 2.0
COMMON_MODE_GAIN = 1000
SWEEP = "dec 50 1k 1g"

# Ideal elements of the bench, by instance name
IDEAL_ELEMENTS = {
    "VDD": "supply",
    "VIN": "differential input source",
    "BGATE_P, BGATE_N": "gate summing sources, the unity-gain differential feedback",
    "ITAIL": "tail current source at It",
    "BLOAD": "common-mode loop driving the PMOS load gates",
}

DECK = "pair.spice"
RESULT = "pair.out"
END = "# end"
AC_HEADER = ["frequency", "vod", "vod"]
OP_FIGURES = {
    "xpair_p": ("gm", "gds", "id", "vgs", "vds"),
    "xpair_n": ("gm", "gds", "id", "vgs", "vds"),
    "xload_p": ("gds", "id"),
    "xload_n": ("gds", "id"),
}
MODELS = {DEVICE: "sky130_fd_pr__nfet_g5v0d10v5", LOAD_DEVICE: "sky130_fd_pr__pfet_g5v0d10v5"}

# The sweep must start this far below the edge to give the passband gain
PASSBAND_SPAN = 10


class PairError(Exception):
    pass


# CURRENTS OF THE TWO READINGS
def currents(inputs):
    """Tail current and omega of each reading, the tool's reading from the tool itself."""
    driver = sizing.size(inputs)["schemes"][SCHEME]["driver"]
    omega = driver["omega_slew_share"]
    found = {}
    for reading, sides in READINGS.items():
        if reading == TOOL_READING:
            tail = driver["tail_current_for_bandwidth"]
        else:
            tail = inputs.effective_voltage * sides * inputs.load * omega / 2
        found[reading] = {"sides": sides, "tail_current": tail, "omega": omega}
    return found


# DECK
def op_lines():
    lines = []
    for device, names in OP_FIGURES.items():
        model = MODELS[DEVICE if device.startswith("xpair") else LOAD_DEVICE]
        for figure in names:
            lines.append(f"let value = @m.{device}.m{model}[{figure}]")
            lines.append(f'echo "{device} {figure} $&value" >> {RESULT}')
    return lines


def deck(reading, tail, width, vgs, cside, corner):
    output_level = GATE_LEVEL - vgs + PAIR_VDS
    load_width = tail / 2 / (LOAD_DENSITY_UA_UM * 1e-6)
    pair = f"{MODELS[DEVICE]} w={width:.4f} l={PAIR_LENGTH_UM:g}"
    loads = f"{MODELS[LOAD_DEVICE]} w={load_width:.4f} l={LOAD_LENGTH_UM:g}"
    lines = [
        f"* nil_settle.pair: one {DEVICE} pair in unity gain, Ct read as {reading}",
        kit.header(corner).rstrip("\n"),
        "",
        "* SUPPLY AND INPUT",
        f"VDD vdd 0 {corner.vdd:g}",
        "VIN in 0 dc 0 ac 1",
        "",
        "* UNITY-GAIN FEEDBACK",
        f"BGATE_P gate_p 0 V = {GATE_LEVEL:g} + v(in)/2 - (v(outp) - v(outn))/2",
        f"BGATE_N gate_n 0 V = {GATE_LEVEL:g} - v(in)/2 + (v(outp) - v(outn))/2",
        "",
        "* PAIR",
        f"XPAIR_P outn gate_p tail tail {pair}",
        f"XPAIR_N outp gate_n tail tail {pair}",
        f"ITAIL tail 0 {tail:.6e}",
        "",
        "* LOADS AND COMMON-MODE LOOP",
        f"XLOAD_P outp load vdd vdd {loads}",
        f"XLOAD_N outn load vdd vdd {loads}",
        f"BLOAD load 0 V = {LOAD_GATE_GUESS:g} + {COMMON_MODE_GAIN:g} * "
        f"((v(outp) + v(outn))/2 - {output_level:.6f})",
        f"CLOAD_P outp 0 {cside:.6e}",
        f"CLOAD_N outn 0 {cside:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f'echo "# made by nil_settle.pair, reading {reading}, corner {corner.name}" > {RESULT}',
        *op_lines(),
        f"ac {SWEEP}",
        "let vod = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"wrdata {RESULT} vod",
        f'echo "{END}" >> {RESULT}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RESULT FILE
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PairError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PairError(f"{where}: {text!r} is not finite")
    return value


def parse(text, source="output"):
    """Op figures and the AC response (frequency, real, imaginary) of one run."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# made by"):
        raise PairError(f"{source}: the first line does not name its generator")
    if END not in lines:
        raise PairError(f"{source}: no end line, the output is truncated")
    end = lines.index(END)
    if any(line.strip() for line in lines[end + 1 :]):
        raise PairError(f"{source}: text after the end line")

    # Op figures
    op = {}
    row = 1
    while row < end and lines[row].split()[:1] != AC_HEADER[:1]:
        words = lines[row].split()
        where = f"{source} line {row + 1}"
        if len(words) != 3 or words[0] not in OP_FIGURES or words[1] not in OP_FIGURES[words[0]]:
            raise PairError(f"{where}: {lines[row]!r} is not an op figure")
        device, figure = words[:2]
        if figure in op.setdefault(device, {}):
            raise PairError(f"{where}: {device} {figure} is given twice")
        op[device][figure] = number(words[2], where)
        row += 1
    for device, names in OP_FIGURES.items():
        for figure in names:
            if figure not in op.get(device, {}):
                raise PairError(f"{source}: op figure {device} {figure} is missing")

    # AC response
    if row == end or lines[row].split() != AC_HEADER:
        raise PairError(f"{source}: no AC header {' '.join(AC_HEADER)!r}")
    response = []
    for index in range(row + 1, end):
        words = lines[index].split()
        where = f"{source} line {index + 1}"
        if len(words) != 3:
            raise PairError(f"{where}: {lines[index]!r} is not an AC point")
        response.append(tuple(number(word, where) for word in words))
    if len(response) < 2:
        raise PairError(f"{source}: the AC response has fewer than two points")
    frequencies = [point[0] for point in response]
    if any(low <= 0 or high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise PairError(f"{source}: the AC frequencies do not rise")
    return op, response


def read_result(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PairError(f"{path}: {error.strerror}") from None
    return parse(text, str(path))


# -3 DB EDGE
def bandwidth(frequencies, magnitudes):
    """First frequency where the gain falls 3 dB below the gain at the lowest frequency."""
    passband = magnitudes[0]
    if not passband > 0:
        raise PairError(f"the gain at {frequencies[0]:g} Hz is {passband:g}")
    target = 20 * math.log10(passband) - 10 * math.log10(2)
    for index in range(1, len(frequencies)):
        if magnitudes[index] <= 0:
            raise PairError(f"the gain at {frequencies[index]:g} Hz is {magnitudes[index]:g}")
        if 20 * math.log10(magnitudes[index]) < target:
            break
    else:
        raise PairError(
            f"the gain never falls 3 dB between {frequencies[0]:g} and {frequencies[-1]:g} Hz"
        )

    # Straight line in dB against log frequency between the two points
    low, high = frequencies[index - 1], frequencies[index]
    above = 20 * math.log10(magnitudes[index - 1])
    below = 20 * math.log10(magnitudes[index])
    share = (above - target) / (above - below)
    edge = low * (high / low) ** share
    if edge < PASSBAND_SPAN * frequencies[0]:
        raise PairError(
            f"the edge at {edge:g} Hz is within a factor {PASSBAND_SPAN} of the sweep's start"
        )
    return edge


# VERDICT
def within(measured, omega, band=PASS_BAND):
    return abs(measured / omega - 1) <= band


# ONE READING
def figures(op, response, tail, omega, cside):
    frequencies = [point[0] for point in response]
    magnitudes = [math.hypot(point[1], point[2]) for point in response]
    edge = bandwidth(frequencies, magnitudes)
    measured = 2 * math.pi * edge
    gm = (op["xpair_p"]["gm"] + op["xpair_n"]["gm"]) / 2
    current = (op["xpair_p"]["id"] + op["xpair_n"]["id"]) / 2
    hand = gm / cside
    found = {
        "tail_current": tail,
        "omega": omega,
        "f3db": edge,
        "omega_measured": measured,
        "measured_over_omega": measured / omega,
        "gm": gm,
        "gm_id": gm / current,
        "vgs": (op["xpair_p"]["vgs"] + op["xpair_n"]["vgs"]) / 2,
        "vds": (op["xpair_p"]["vds"] + op["xpair_n"]["vds"]) / 2,
        "gm_over_cside": hand,
        "measured_over_hand": measured / hand,
        "passband_gain": magnitudes[0],
        "verdict": "pass" if within(measured, omega) else "fail",
    }
    if not within(measured, hand, HAND_AGREEMENT):
        raise PairError(
            f"measured 2 pi f-3dB {measured:.4g} rad/s is not within {HAND_AGREEMENT:.0%} "
            f"of gm/Cside {hand:.4g} rad/s from the op point"
        )
    return found


def simulate(folder, reading, tail, omega, inputs, corner, table):
    try:
        point = table.size(
            gm_id=2 / inputs.effective_voltage,
            length=PAIR_LENGTH_UM,
            current=tail / 2,
            vds=PAIR_VDS,
            vsb=PAIR_VSB,
        )
    except TableError as error:
        raise PairError(f"{reading}: {error}") from error

    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    try:
        text = deck(reading, tail, point.width_um, point.vgs, inputs.load, corner)
        (folder / DECK).write_text(text)
        kit.run_ngspice(folder / DECK, folder)
    except kit.KitError as error:
        raise PairError(f"{reading}: {error}") from error

    op, response = read_result(folder / RESULT)
    try:
        found = figures(op, response, tail, omega, inputs.load)
    except PairError as error:
        raise PairError(f"{reading}: {error}") from error
    found["width_um"] = point.width_um
    found["length_um"] = PAIR_LENGTH_UM
    found["table_vgs"] = point.vgs
    found["folder"] = str(folder)
    return found


# RUN
def run(output: Path, table_root: Path, design: Path = DESIGN, specification=None) -> dict:
    try:
        inputs = load(design)
        corner = kit.corner_named(CORNER, specification)
        table = Table.load(table_root, device=DEVICE, corner=CORNER)
    except (InputError, kit.KitError, TableError) as error:
        raise PairError(str(error)) from error

    base = Path(output) / "pair"
    readings = {}
    for reading, plan in currents(inputs).items():
        found = simulate(
            base / reading, reading, plan["tail_current"], plan["omega"], inputs, corner, table
        )
        readings[reading] = {"sides": plan["sides"], **found}

    report = {
        "design": str(design),
        "scheme": SCHEME,
        "corner": CORNER,
        "device": DEVICE,
        "load_per_side": inputs.load,
        "effective_voltage": inputs.effective_voltage,
        "gbw_load_reading": GBW_LOAD_READING,
        "tool_reading": TOOL_READING,
        "pass_band": PASS_BAND,
        "hand_agreement": HAND_AGREEMENT,
        "body": "tied to source, table read at VSB = 0",
        "ideal_elements": IDEAL_ELEMENTS,
        "readings": readings,
    }
    base.mkdir(parents=True, exist_ok=True)
    (base / "report.json").write_text(json.dumps(report, indent=2) + "\n")

    tool = readings[TOOL_READING]
    if tool["verdict"] != "pass":
        raise PairError(
            f"the tool's reading ({TOOL_READING}) measures 2 pi f-3dB "
            f"{tool['omega_measured']:.4g} rad/s, {tool['measured_over_omega']:.3f} times the "
            f"tool's omega {tool['omega']:.4g} rad/s, outside {PASS_BAND:.0%}"
        )
    return report
