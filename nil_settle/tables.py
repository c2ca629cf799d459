import csv
import io
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit

TABLE_WIDTH = 10.0
COLUMNS = (
    "l_um",
    "vgs_v",
    "vds_v",
    "vsb_v",
    "id_w_ua_per_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "cgg_w_ff_per_um",
    "ft_hz",
)
QUANTITIES = COLUMNS[4:]
MADE_BY = "# made by nil_settle.tables"

# The direct operating point sits between grid points in VGS and VDS, so that
# it tests the interpolation as well as the parsing. VSB stays on both grids,
# because the body effect's curvature makes a linear step of 0.4 V err by
# about 6 percent in current.
CHECK_POINT = {"length": 1.0, "vgs": 1.2125, "vds": 1.65, "vsb": 0.4}
CHECK_TOLERANCE = 0.05


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs_step: float
    vgs_stop: float
    vds_start: float
    vds_step: float
    vds_stop: float
    vsb: tuple

    def vgs_values(self):
        return _steps(0.0, self.vgs_stop, self.vgs_step)

    def vds_values(self):
        return _steps(self.vds_start, self.vds_stop, self.vds_step)


def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


GRIDS = {
    "full": Grid(
        lengths=(0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
        vgs_step=0.025,
        vgs_stop=3.6,
        vds_start=0.1,
        vds_step=0.1,
        vds_stop=3.6,
        vsb=(0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0),
    ),
    "fixture": Grid(
        lengths=(0.5, 1.0, 2.0),
        vgs_step=0.05,
        vgs_stop=2.0,
        vds_start=0.1,
        vds_step=0.5,
        vds_stop=3.6,
        vsb=(0.0, 0.4),
    ),
}


def length_folder(length):
    return f"l_{length:g}".replace(".", "p")


def instance(device):
    return f"@m.xdevice.msky130_fd_pr__{device}"


# SWEEP DECK
def sweep_deck(device, corner, length, grid):
    # A PMOS is swept with its source at ground and negative gate and drain, so
    # that every figure of the table is a magnitude.
    sign = -1 if device.startswith("pfet") else 1
    device_name = instance(device)
    vectors = " ".join(f"{device_name}[{name}]" for name in ("id", "gm", "gds", "cgg"))
    vds = grid.vds_values()
    sweeps = "".join(
        f"alter vb dc = {-sign * vsb:g}\n"
        + f"dc vg 0 {sign * grid.vgs_stop:g} {sign * grid.vgs_step:g}"
        + f" vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * grid.vds_step:g}\n"
        + f"let vsb_v = v(g) * 0 + {vsb:g}\n"
        + f"wrdata sweep.txt v(g) v(d) vsb_v {vectors}\n"
        + "destroy all\n"
        for vsb in grid.vsb
    )
    return (
        f"* {device} at {corner.name}, L = {length:g} um, W = {TABLE_WIDTH:g} um\n"
        + kit.header(corner)
        + "vd d 0 0\n"
        + "vg g 0 0\n"
        + "vb b 0 0\n"
        + f"xdevice d g 0 b sky130_fd_pr__{device} w={TABLE_WIDTH:g} l={length:g}\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "set wr_singlescale\n"
        + "set wr_vecnames\n"
        + "set appendwrite\n"
        + f"save v(g) v(d) {vectors}\n"
        + sweeps
        + ".endc\n"
        + ".end\n"
    )


def sweep_rows(text, length):
    """Table rows from the wrdata output of one sweep deck."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "v-sweep":
            continue
        try:
            _, vg, vd, vsb, current, gm, gds, cgg = (float(field) for field in fields)
        except ValueError as error:
            raise TableError(f"sweep line {number} is not eight numbers: {line!r}") from error
        if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            raise TableError(f"sweep line {number} has a figure that is not positive: {line!r}")
        rows.append(
            (
                length,
                round(abs(vg), 6),
                round(abs(vd), 6),
                vsb,
                current / TABLE_WIDTH * 1e6,
                gm / current,
                gds / current,
                cgg / TABLE_WIDTH * 1e15,
                gm / (2 * math.pi * cgg),
            )
        )
    if not rows:
        raise TableError("the sweep wrote no rows")
    return rows


def write_table(path, rows, grid_name):
    with open(path, "w", newline="") as handle:
        handle.write(f"{MADE_BY}, {grid_name} grid, from the deck beside it\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def run_sweep(device, corner, length, grid_name, root):
    grid = GRIDS[grid_name]
    folder = Path(root) / device / corner.name / length_folder(length)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(device, corner, length, grid))
    kit.run_ngspice(deck, folder)

    output = folder / "sweep.txt"
    if not output.is_file():
        raise TableError(f"{deck} wrote no sweep.txt")
    rows = sweep_rows(output.read_text(), length)
    expected = len(grid.vgs_values()) * len(grid.vds_values()) * len(grid.vsb)
    if len(rows) != expected:
        raise TableError(f"{deck} gave {len(rows)} points, not {expected}")
    write_table(folder / "table.csv", rows, grid_name)
    output.unlink()
    return folder


# TABLE
@dataclass(frozen=True)
class Point:
    width_um: float
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float
    cgg_w: float
    ft: float


class Table:
    def __init__(self, device, corner, rows):
        self.device = device
        self.corner = corner
        data = np.asarray(rows, dtype=float)
        axes = [np.unique(data[:, column]) for column in range(4)]
        shape = tuple(len(axis) for axis in axes)
        if len(data) != math.prod(shape):
            raise TableError(
                f"{device} at {corner}: {len(data)} rows do not fill a grid of {shape}"
            )
        if not np.all(np.isfinite(data)):
            raise TableError(f"{device} at {corner}: the table holds a value that is not finite")

        order = np.lexsort((data[:, 3], data[:, 2], data[:, 1], data[:, 0]))
        data = data[order]
        self.axes = axes
        self.values = {
            name: data[:, 4 + index].reshape(shape) for index, name in enumerate(QUANTITIES)
        }
        self._interpolators = {
            name: RegularGridInterpolator(axes, values, bounds_error=True)
            for name, values in self.values.items()
        }

    @classmethod
    def load(cls, root, device, corner):
        folder = Path(root) / device / corner
        paths = sorted(folder.glob("l_*/table.csv"))
        if not paths:
            raise TableError(f"no tables for {device} at {corner} under {folder}")
        return cls(device, corner, np.vstack([read_table(path) for path in paths]))

    def ranges(self):
        return {name: (axis[0], axis[-1]) for name, axis in zip(("length", "vgs", "vds", "vsb"), self.axes)}

    def _check_range(self, **values):
        for name, value in values.items():
            low, high = self.ranges()[name]
            if not low <= value <= high:
                raise TableError(
                    f"{name} = {value:g} is outside the table of {self.device} at {self.corner}"
                    f" ({low:g} to {high:g})"
                )

    def at(self, length, vgs, vds, vsb):
        self._check_range(length=length, vgs=vgs, vds=vds, vsb=vsb)
        point = (length, vgs, vds, vsb)
        return {name: float(lookup(point)) for name, lookup in self._interpolators.items()}

    def sweep(self, length, vds, vsb):
        """Every figure over the table's VGS axis at one length, VDS and VSB."""
        self._check_range(length=length, vds=vds, vsb=vsb)
        vgs = self.axes[1]
        points = np.column_stack(
            [np.full_like(vgs, length), vgs, np.full_like(vgs, vds), np.full_like(vgs, vsb)]
        )
        return {name: lookup(points) for name, lookup in self._interpolators.items()}

    def vgs_for(self, gm_id, length, vds, vsb):
        """VGS on the strong-inversion side of the gm/ID peak that gives gm_id."""
        vgs = self.axes[1]
        curve = self.sweep(length, vds, vsb)["gm_id_per_v"]
        peak = int(np.argmax(curve))
        if not curve[-1] <= gm_id <= curve[peak]:
            raise TableError(
                f"gm/ID = {gm_id:g} /V is outside {curve[-1]:.3g} to {curve[peak]:.3g} /V"
                f" for {self.device} at {self.corner}, L = {length:g} um"
            )

        # Walk down from the top of the sweep, so that the crossing found is the
        # one above the peak even where weak inversion is not monotonic.
        for index in range(len(vgs) - 1, peak, -1):
            low, high = curve[index], curve[index - 1]
            if low <= gm_id <= high:
                share = 0.0 if high == low else (high - gm_id) / (high - low)
                return float(vgs[index - 1] + share * (vgs[index] - vgs[index - 1]))
        return float(vgs[peak])

    def size(self, gm_id, length, current, vds, vsb):
        if current <= 0:
            raise TableError(f"the current must be positive, not {current:g} A")
        vgs = self.vgs_for(gm_id, length, vds, vsb)
        figures = self.at(length, vgs, vds, vsb)
        return Point(
            width_um=current * 1e6 / figures["id_w_ua_per_um"],
            vgs=vgs,
            id_w=figures["id_w_ua_per_um"],
            gm_id=figures["gm_id_per_v"],
            gds_id=figures["gds_id_per_v"],
            cgg_w=figures["cgg_w_ff_per_um"],
            ft=figures["ft_hz"],
        )


def read_table(path):
    path = Path(path)
    try:
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
            columns = handle.readline().rstrip("\n")
            if not first.startswith(MADE_BY + ","):
                raise TableError(f"{path} does not begin with the generator's line")
            if tuple(columns.split(",")) != COLUMNS:
                raise TableError(f"{path} does not have the columns {','.join(COLUMNS)}")
            body = handle.read()
        if not body.strip():
            raise TableError(f"{path} holds no rows")
        rows = np.loadtxt(io.StringIO(body), delimiter=",", ndmin=2)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from error
    if rows.shape[1] != len(COLUMNS):
        raise TableError(f"{path} is garbled: {rows.shape[1]} columns")
    return rows


# DIRECT OPERATING POINT
def point_deck(device, corner, length, vgs, vds, vsb):
    sign = -1 if device.startswith("pfet") else 1
    device_name = instance(device)
    return (
        f"* {device} at {corner.name}, one operating point\n"
        + kit.header(corner)
        + f"vd d 0 {sign * vds:g}\n"
        + f"vg g 0 {sign * vgs:g}\n"
        + f"vb b 0 {-sign * vsb:g}\n"
        + f"xdevice d g 0 b sky130_fd_pr__{device} w={TABLE_WIDTH:g} l={length:g}\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "op\n"
        + "".join(
            f"print {device_name}[{name}]\n" for name in ("id", "gm", "gds", "cgg")
        )
        + ".endc\n"
        + ".end\n"
    )


def point_figures(log):
    """Table figures from the printed operating point of a point deck."""
    found = {}
    for line in log.splitlines():
        for name in ("id", "gm", "gds", "cgg"):
            if line.strip().startswith("@m.") and f"[{name}] =" in line:
                try:
                    found[name] = float(line.split("=")[1])
                except ValueError as error:
                    raise TableError(f"cannot read {name} from {line!r}") from error
    missing = [name for name in ("id", "gm", "gds", "cgg") if name not in found]
    if missing:
        raise TableError(f"the operating point did not print {', '.join(missing)}")
    current = abs(found["id"])
    if current == 0:
        raise TableError("the operating point has no drain current")
    return {
        "id_w_ua_per_um": current / TABLE_WIDTH * 1e6,
        "gm_id_per_v": found["gm"] / current,
        "gds_id_per_v": found["gds"] / current,
        "cgg_w_ff_per_um": found["cgg"] / TABLE_WIDTH * 1e15,
        "ft_hz": found["gm"] / (2 * math.pi * found["cgg"]),
    }


def compare_point(table_figures, direct_figures, tolerance=CHECK_TOLERANCE):
    """Differences of the table from the direct operating point, failing beyond tolerance."""
    differences = {}
    for name in QUANTITIES:
        direct = direct_figures[name]
        difference = (table_figures[name] - direct) / direct
        differences[name] = difference
        if not abs(difference) <= tolerance:
            raise TableError(
                f"{name} from the table is {table_figures[name]:.4g} against"
                f" {direct:.4g} from the direct operating point"
            )
    return differences


def check_point(table, corner, root):
    folder = Path(root) / table.device / corner.name / "point"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "point.sp"
    deck.write_text(point_deck(table.device, corner, **CHECK_POINT))
    log = kit.run_ngspice(deck, folder)
    return compare_point(table.at(**CHECK_POINT), point_figures(log))


# BUILD
def build(root, jobs, grid_name="full", corner_names=None, devices=kit.DEVICES, specification=None):
    grid = GRIDS[grid_name]
    chosen = kit.corners(specification)
    if corner_names is not None:
        chosen = [kit.corner_named(name, specification) for name in corner_names]
    runs = [(device, corner, length) for device in devices for corner in chosen for length in grid.lengths]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_sweep, device, corner, length, grid_name, root) for device, corner, length in runs]
        for future in futures:
            future.result()

    checks = {}
    for device in devices:
        for corner in chosen:
            table = Table.load(root, device, corner.name)
            checks[f"{device} {corner.name}"] = check_point(table, corner, root)
    return checks
