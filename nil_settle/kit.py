import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The proof block's specification, where the package runs from its own project
PROJECT = Path(__file__).resolve().parents[1]
SPECIFICATION = PROJECT / "signoff" / "fdda.limits.toml"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
PROCESSES = ("tt", "ss", "ff")
LEVELS = ("low", "nom", "high")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not models.is_dir():
        raise KitError(f"{models} does not exist")
    return models


# CORNERS
def corners(specification=None):
    if specification is None:
        if not SPECIFICATION.is_file():
            raise KitError(
                "the package is not in its own project, so there is no default specification; "
                "name the file that lists the corners with --specification"
            )
        specification = SPECIFICATION
    try:
        data = tomllib.loads(Path(specification).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the corners of {specification}: {error}") from error

    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "nom"),
                cap=entry.get("cap", "nom"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"corner {entry} in {specification} is incomplete: {error}") from error
        if corner.process not in PROCESSES or corner.res not in LEVELS or corner.cap not in LEVELS:
            raise KitError(f"corner {corner.name} names a process or level the kit lacks")
        found.append(corner)
    if not found:
        raise KitError(f"{specification} lists no corners")
    return found


def corner_named(name, specification=None):
    for corner in corners(specification):
        if corner.name == name:
            return corner
    raise KitError(f"{specification or SPECIFICATION} has no corner named {name}")


# MODEL HEADER
def header(corner, mismatch=False):
    """Model lines for the FET decks of one corner, as the kit's library sections set them."""
    models = kit_root()
    switches = {
        "MC_MM_SWITCH": int(mismatch),
        "MC_PR_SWITCH": 0,
        "corner_factor": 1,
        "process_mc_factor": 1,
        "mismatch_factor": 1,
    }
    lines = [f".param {name}={value}" for name, value in switches.items()]
    for name in (
        f"parameters_fet_{corner.process}.spice",
        f"parameters_res_{corner.res}.spice",
        f"parameters_cap_{corner.cap}.spice",
        "models_global.spice",
        "models_fet.spice",
    ):
        path = models / name
        if not path.is_file():
            raise KitError(f"the kit has no {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


# NGSPICE
def run_ngspice(deck, folder):
    """Run one deck in batch mode in its own folder, on one thread, and return its log."""
    folder = Path(folder)
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", Path(deck).name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError as error:
        raise KitError("ngspice is not on PATH") from error
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    log.write_text(output)
    if result.returncode != 0 or errors:
        raise KitError(f"ngspice failed on {folder / Path(deck).name}, see {log}")
    return result.stdout
