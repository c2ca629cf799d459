import csv
import io
import math
import numbers
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

GENERATOR = "nil_settle.mismatch"
CORNER = "tt"
SAMPLES = 200

# BIAS AND GEOMETRY
# One channel length and one current per um of W give the same bias at every
# area. L = 12 um and 0.2 uA/um are the length and density of the first cut's
# tails and loads (30 uA in 160/12 and 144/12). Below W = 8 um the narrow-width
# bins lower gm/ID (8 percent for the nfet at W = 1 um), so the smallest width is
# 8 um. The span of 96 to 9,600 um2 holds the plan's tails and loads of 2,000 to
# 2,600 um2.
LENGTH_UM = 12
FIT_WIDTHS_UM = (8, 80, 800)
CHECK_WIDTH_UM = 250
CURRENT_UA_PER_UM = 0.2

# Each deck draws from its own seed, base plus W, so that no two decks share draws.
SEED_BASE = {"nfet_g5v0d10v5": 1000, "pfet_g5v0d10v5": 2000}

# An nfet mirror draws its drain current from its VCVS, a pfet mirror feeds it in
POLARITY = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}

# The direct run's sigma has a 5 percent standard error and the fit's about 3, so
# 20 percent is over three joint standard errors, and a factor of 2 either way fails.
CHECK_TOLERANCE = 0.20

FIELDS = (
    "device", "use", "w_um", "l_um", "area_um2", "samples", "seed", "current_ua_per_um",
    "vgs_v", "gm_id_per_v", "sigma_dvgs_mv", "sigma_di_pct", "mean_dvgs_mv", "mean_di_pct",
)
FIT_FIELDS = (
    "device", "l_um", "area_min_um2", "area_max_um2", "a_vgs_mv_um", "a_i_pct_um",
    "check_area_um2", "check_dvgs_ratio", "check_di_ratio",
)
SAMPLE_FIELDS = ("sample", "dvgs_mv", "di_pct")
USES = ("fit", "check")


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    device: str
    use: str
    width: float
    seed: int
    folder: Path

    @property
    def current(self):
        return CURRENT_UA_PER_UM * self.width * 1e-6


@dataclass(frozen=True)
class Fit:
    device: str
    area_min: float
    area_max: float
    a_vgs: float
    a_i: float


@dataclass(frozen=True)
class Sigma:
    dvgs_mv: float
    di_pct: float


# PLAN
def plan(output):
    runs = []
    for device in kit.DEVICES:
        for use, widths in (("fit", FIT_WIDTHS_UM), ("check", (CHECK_WIDTH_UM,))):
            for width in widths:
                folder = Path(output) / "mismatch" / f"{device}_w{width:g}"
                runs.append(Run(device, use, width, SEED_BASE[device] + width, folder))
    return runs


# DECKS
def model(run):
    return f"sky130_fd_pr__{run.device}"


def rail(run):
    return "0" if POLARITY[run.device] > 0 else "vdd"


def transistor(run, name, drain, gate):
    bulk = rail(run)
    return f"x{name} {drain} {gate} {bulk} {bulk} {model(run)} w={run.width:g} l={LENGTH_UM:g}"


def diode(run, name, node):
    ends = f"0 {node}" if POLARITY[run.device] > 0 else f"{node} 0"
    return [transistor(run, name, node, node), f"i{name} {ends} {run.current:.6e}"]


def opening(run, corner, mismatch, title):
    lines = [
        f"* {GENERATOR}: {run.device} {title}, W={run.width:g} L={LENGTH_UM:g}",
        kit.header(corner, mismatch=mismatch).rstrip("\n"),
    ]
    if rail(run) == "vdd":
        lines.append(f"vdd vdd 0 {corner.vdd:g}")
    return lines


def pairs_deck(run, corner):
    """SAMPLES VGS pairs and SAMPLES mirror pairs, all drawn in one operating point."""
    lines = opening(run, corner, True, f"pairs, seed {run.seed}")
    lines.append(f".option seed={run.seed}")

    # The mirror's drain follows the reference's gate through a unity VCVS, so both
    # have the same VDS, and the VCVS's branch current is the mirror's drain current.
    for k in range(SAMPLES):
        lines += diode(run, f"a{k}", f"ga{k}")
        lines += diode(run, f"b{k}", f"gb{k}")
        lines += diode(run, f"r{k}", f"gr{k}")
        lines.append(transistor(run, f"m{k}", f"dm{k}", f"gr{k}"))
        lines.append(f"em{k} dm{k} 0 gr{k} 0 1")

    lines += [".control", "set num_threads=1", "set filetype=ascii", "op", "write pairs.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_deck(run, corner):
    """The same diode with the mismatch switch off, for gm/ID at the bias."""
    device = f"@m.xnom.m{model(run)}"

    # ngspice writes a bare copy of v(gn) as v(vgs); a difference keeps the name vgs
    source = "0" if rail(run) == "0" else "v(vdd)"
    lines = opening(run, corner, False, "nominal")
    lines += diode(run, "nom", "gn")
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"let gm = {device}[gm]",
        f"let id = {device}[id]",
        f"let vgs = v(gn) - {source}",
        "write nominal.raw gm id vgs",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RAW FILES
def parse_raw(text, source="raw file"):
    """Values of a one-point ASCII raw file, by vector name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise MismatchError(f"{source} has no readable header") from error
    if points != 1:
        raise MismatchError(f"{source} holds {points} points, expected one operating point")

    names = []
    for line in lines[start:end]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MismatchError(f"{source}: unreadable variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[end + 1:]).split()
    if len(names) != count or len(tokens) != count + 1 or tokens[0] != "0":
        raise MismatchError(f"{source} lists {count} variables but holds {len(names)} names "
                            f"and {len(tokens) - 1} values")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError as error:
        raise MismatchError(f"{source}: unreadable value") from error
    if not all(math.isfinite(value) for value in values):
        raise MismatchError(f"{source} holds a value that is not finite")
    return dict(zip(names, values))


def read_raw(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}") from error
    return parse_raw(text, str(path))


def value(values, name, source):
    if name not in values:
        raise MismatchError(f"{source} has no {name}")
    return values[name]


# SAMPLES
def samples(run, values):
    """VGS difference (mV) and mirror current error (percent) of each pair."""
    source = run.folder / "pairs.raw"
    dvgs, di = [], []
    for k in range(SAMPLES):
        dvgs.append(1e3 * (value(values, f"v(ga{k})", source) - value(values, f"v(gb{k})", source)))
        mirror = -POLARITY[run.device] * value(values, f"i(em{k})", source)
        if not 0.5 < mirror / run.current < 1.5:
            raise MismatchError(f"{source}: mirror {k} carries {mirror:.4g} A against "
                                f"{run.current:.4g} A in its reference")
        di.append(100 * (mirror - run.current) / run.current)
    return np.array(dvgs), np.array(di)


def statistics(dvgs, di):
    return {
        "sigma_dvgs_mv": float(np.std(dvgs, ddof=1)),
        "sigma_di_pct": float(np.std(di, ddof=1)),
        "mean_dvgs_mv": float(np.mean(dvgs)),
        "mean_di_pct": float(np.mean(di)),
    }


def nominal(run, values):
    source = run.folder / "nominal" / "nominal.raw"
    gm = value(values, "gm", source)
    current = abs(value(values, "id", source))
    if abs(current / run.current - 1) > 1e-3:
        raise MismatchError(f"{source}: the nominal device carries {current:.4g} A, "
                            f"not its source's {run.current:.4g} A")
    return {"vgs_v": value(values, "vgs", source), "gm_id_per_v": gm / current}


def write_samples(path, run, dvgs, di):
    with open(path, "w", newline="") as stream:
        stream.write(f"# made by {GENERATOR}: {run.device} W={run.width:g} L={LENGTH_UM:g} "
                     f"seed {run.seed}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(SAMPLE_FIELDS)
        for k, (voltage, current) in enumerate(zip(dvgs, di)):
            writer.writerow((k, f"{voltage:.6f}", f"{current:.6f}"))


# ONE RUN
# The pairs deck takes most of a run's time, in ngspice's parsing of its 800
# instances, so the nominal device has its own small deck in a folder below.
def simulate(run, corner):
    below = run.folder / "nominal"
    below.mkdir(parents=True, exist_ok=True)
    for stale in (run.folder / "pairs.raw", run.folder / "samples.csv", below / "nominal.raw"):
        stale.unlink(missing_ok=True)

    deck = run.folder / "pairs.spice"
    deck.write_text(pairs_deck(run, corner))
    kit.run_ngspice(deck, run.folder)
    dvgs, di = samples(run, read_raw(run.folder / "pairs.raw"))
    write_samples(run.folder / "samples.csv", run, dvgs, di)

    deck = below / "nominal.spice"
    deck.write_text(nominal_deck(run, corner))
    kit.run_ngspice(deck, below)
    bias = nominal(run, read_raw(below / "nominal.raw"))

    return {
        "device": run.device,
        "use": run.use,
        "w_um": run.width,
        "l_um": LENGTH_UM,
        "area_um2": run.width * LENGTH_UM,
        "samples": SAMPLES,
        "seed": run.seed,
        "current_ua_per_um": CURRENT_UA_PER_UM,
        **bias,
        **statistics(dvgs, di),
    }


# FIT
# sigma = A/sqrt(area), by least squares weighted by 1/sigma^2: every area has the
# same sample count, so each sigma's standard error is the same share of it.
def fit_coefficient(areas, sigmas):
    x = 1 / np.sqrt(np.asarray(areas, dtype=float))
    y = np.asarray(sigmas, dtype=float)
    if len(x) < 2 or len(x) != len(y) or not np.all(y > 0):
        raise MismatchError(f"cannot fit sigmas {list(y)} over areas {list(areas)}")
    weights = 1 / y**2
    return float(np.sum(weights * x * y) / np.sum(weights * x * x))


def fit(rows, device):
    used = [row for row in rows if row["device"] == device and row["use"] == "fit"]
    areas = [row["area_um2"] for row in used]
    if len(set(areas)) != len(FIT_WIDTHS_UM) or len(used) != len(FIT_WIDTHS_UM):
        raise MismatchError(f"{device} has {len(used)} fit rows over {len(set(areas))} areas, "
                            f"expected {len(FIT_WIDTHS_UM)}")
    return Fit(
        device=device,
        area_min=min(areas),
        area_max=max(areas),
        a_vgs=fit_coefficient(areas, [row["sigma_dvgs_mv"] for row in used]),
        a_i=fit_coefficient(areas, [row["sigma_di_pct"] for row in used]),
    )


def predict(coefficients, area):
    return Sigma(coefficients.a_vgs / math.sqrt(area), coefficients.a_i / math.sqrt(area))


# COMPARISON
def ratios(coefficients, row):
    """The fit's sigmas over the direct run's, at the run's area."""
    if not coefficients.area_min < row["area_um2"] < coefficients.area_max:
        raise MismatchError(f"{row['device']}: the check area {row['area_um2']:g} um2 is not "
                            f"inside the fitted span")
    predicted = predict(coefficients, row["area_um2"])
    return predicted.dvgs_mv / row["sigma_dvgs_mv"], predicted.di_pct / row["sigma_di_pct"]


def compare(coefficients, row):
    found = ratios(coefficients, row)
    for figure, ratio in zip(("sigma(dVGS)", "sigma(dI/I)"), found):
        if not abs(ratio - 1) <= CHECK_TOLERANCE:
            raise MismatchError(f"{row['device']} at {row['area_um2']:g} um2: the fit's {figure} "
                                f"is {ratio:.3f} times the direct run's, outside "
                                f"{CHECK_TOLERANCE:.0%}")
    return found


def check_row(rows, device):
    found = [row for row in rows if row["device"] == device and row["use"] == "check"]
    if len(found) != 1:
        raise MismatchError(f"{device} has {len(found)} check rows, expected one")
    return found[0]


# SUMMARY FILES
def fit_rows(rows):
    found = []
    for device in kit.DEVICES:
        coefficients = fit(rows, device)
        check = check_row(rows, device)
        dvgs, di = ratios(coefficients, check)
        found.append({
            "device": device,
            "l_um": LENGTH_UM,
            "area_min_um2": coefficients.area_min,
            "area_max_um2": coefficients.area_max,
            "a_vgs_mv_um": coefficients.a_vgs,
            "a_i_pct_um": coefficients.a_i,
            "check_area_um2": check["area_um2"],
            "check_dvgs_ratio": dvgs,
            "check_di_ratio": di,
        })
    return found


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# made by {GENERATOR}, {SAMPLES} tt_mm samples a row, corner {CORNER}\n")
        writer = csv.DictWriter(stream, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]
                             for key in fields})


# BUILD
def build(output: Path, jobs: int, specification=None) -> dict:
    if not isinstance(jobs, numbers.Integral) or isinstance(jobs, bool) or jobs < 1:
        raise MismatchError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    output = Path(output)
    corner = kit.corner_named(CORNER, specification)
    runs = plan(output)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, corner) for run in runs]
        rows = [future.result() for future in futures]

    fits = fit_rows(rows)
    summary = output / "mismatch.csv"
    fitted = output / "mismatch_fit.csv"
    write_csv(summary, FIELDS, rows)
    write_csv(fitted, FIT_FIELDS, fits)

    # The files are kept when the comparison fails, for the record; load refuses them.
    for device in kit.DEVICES:
        compare(fit(rows, device), check_row(rows, device))
    return {"rows": rows, "fits": fits, "summary": summary, "fit": fitted}


# LOOKUP
def parse_row(row, line):
    if None in row or any(value is None or value == "" for value in row.values()):
        raise MismatchError(f"line {line} is incomplete")
    if row["device"] not in kit.DEVICES or row["use"] not in USES:
        raise MismatchError(f"line {line} names device {row['device']!r} and use {row['use']!r}")
    parsed = {"device": row["device"], "use": row["use"]}
    try:
        for key in FIELDS[2:]:
            parsed[key] = float(row[key])
    except ValueError as error:
        raise MismatchError(f"line {line}: {error}") from error
    if not all(math.isfinite(parsed[key]) for key in FIELDS[2:]):
        raise MismatchError(f"line {line} holds a value that is not finite")
    positive = ("w_um", "l_um", "area_um2", "sigma_dvgs_mv", "sigma_di_pct", "gm_id_per_v")
    if any(parsed[key] <= 0 for key in positive) or parsed["samples"] < 2:
        raise MismatchError(f"line {line} holds a size, sigma or count that is out of range")
    if abs(parsed["area_um2"] / (parsed["w_um"] * parsed["l_um"]) - 1) > 1e-4:
        raise MismatchError(f"line {line}: area {parsed['area_um2']} is not W x L")
    return parsed


class MismatchTable:
    def __init__(self, rows):
        seeds = [row["seed"] for row in rows]
        if len(set(seeds)) != len(seeds):
            raise MismatchError("two rows of the mismatch table share a seed, so their draws "
                                "are not independent")
        self.rows = rows
        self.fits = {device: fit(rows, device) for device in kit.DEVICES}
        for device in kit.DEVICES:
            compare(self.fits[device], check_row(rows, device))

    def sigma(self, device, area_um2):
        """sigma(dVGS) in mV and sigma(dI/I) in percent of a matched pair of this gate area."""
        if device not in self.fits:
            raise MismatchError(f"the mismatch table has no device {device!r}")
        coefficients = self.fits[device]
        real = isinstance(area_um2, numbers.Real) and not isinstance(area_um2, bool)
        if not real or not coefficients.area_min <= area_um2 <= coefficients.area_max:
            raise MismatchError(f"{device}: area {area_um2!r} um2 lies outside the fitted span "
                                f"{coefficients.area_min:g} to {coefficients.area_max:g} um2")
        return predict(coefficients, area_um2)


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read the mismatch table {path}: {error}") from error
    if not text.endswith("\n"):
        raise MismatchError(f"{path} does not end with a newline, so it was cut short")
    first, _, rest = text.partition("\n")
    if not first.startswith(f"# made by {GENERATOR}"):
        raise MismatchError(f"{path} was not made by {GENERATOR}")
    reader = csv.DictReader(io.StringIO(rest))
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise MismatchError(f"{path} has the columns {reader.fieldnames}, expected {list(FIELDS)}")
    rows = [parse_row(row, reader.line_num + 1) for row in reader]
    return MismatchTable(rows)
