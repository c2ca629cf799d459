import argparse
import json
import math
import os
import sys
import tempfile
import textwrap
from dataclasses import asdict
from pathlib import Path

from . import dnl, kit, mismatch, pair, sizing, tables
from .equations import DNL_LIMIT, SCHEMES
from .inputs import MAX_CAPACITANCE, InputError, described, load
from .sizing import format_value as show

# EXIT STATUSES
# Python itself exits with 1 on an uncaught exception, so 1 is left to crashes.
INPUT_ERROR = 2
STOPPED = 3
FAILED = 4

EXIT_STATUSES = f"""exit statuses:
  0  done
  1  the tool crashed (a Python traceback follows)
  {INPUT_ERROR}  an input, option or path is wrong; nothing is printed or written
  {STOPPED}  stopped on a design limit; the report is written and names it
  {FAILED}  a simulation or a check of the tables failed"""

# Past a million samples the sigma's standard error is below 0.1 percent, and
# more only costs time and memory.
MAX_SAMPLES = 1_000_000


# SIZE
def size_lines(report):
    inputs = report["inputs"]
    lines = [
        f"Converter: {inputs['resolution']} bits ({inputs['capacitive_bits']} capacitive), "
        f"{show(inputs['conversion_rate'], 'S/s')}, {inputs['full_scale']} Vpp differential, "
        f"{show(inputs['load'], 'F')} per side, {inputs['scheme']} DAC",
        f"Driver choices: Veff {show(inputs['effective_voltage'], 'V')}, "
        f"slew budget {inputs['slew_budget']} of the window",
        f"It,GBW reads Ct as the load of {report['gbw_load_reading']}",
        "",
    ]

    rows = (
        ("sampling window ts", "window", "s"),
        ("omega, requirement's bound", "omega_required", "rad/s"),
        ("GBW, requirement's bound", "gbw_required", "Hz"),
        ("omega, with the slew share", "omega_slew_share", "rad/s"),
        ("GBW, with the slew share", "gbw_slew_share", "Hz"),
        ("slew rate SR", "slew_rate", "V/us"),
        ("It,GBW at the requirement's bound", "tail_current_for_bandwidth_required", "A"),
        ("It,GBW with the slew share", "tail_current_for_bandwidth", "A"),
        ("It,SR = SR x Ct", "tail_current_for_slew", "A"),
        ("It = max(It,GBW slew share, It,SR)", "tail_current", "A"),
    )
    heads = [f"{scheme} (chosen)" if scheme == inputs["scheme"] else scheme for scheme in SCHEMES]
    lines.append(f"{'Driver':36} {heads[0]:>21} {heads[1]:>21}")
    for label, key, unit in rows:
        scale = 1e-6 if unit == "V/us" else 1
        cells = [show(scale * report["schemes"][s]["driver"][key], unit) for s in SCHEMES]
        lines.append(f"{label:36} {cells[0]:>21} {cells[1]:>21}")
    setters = [report["schemes"][s]["driver"]["tail_current_set_by"] for s in SCHEMES]
    lines.append(f"{'It set by':36} {setters[0]:>21} {setters[1]:>21}")
    lines.append("It takes It,GBW with the slew share, the bound that leaves ks of the window for slewing.")
    lines.append("")

    rows = (
        ("boundary unit, 3 sigma = 0.5 LSB", "unit", "boundary", "F"),
        ("unit on the MIM grid", "unit", "unit", "F"),
        ("square side", "unit", "side", "m"),
        ("sigma of one unit", "unit", "sigma_unit", "%"),
        ("3 sigma DNL, converter LSBs", "unit", "three_sigma_lsb", "LSB"),
        ("margin to 0.5 LSB", "unit", "margin_lsb", "LSB"),
        ("3 sigma DNL, capacitive-DAC LSBs", "unit", "three_sigma_dac_lsb", "LSB"),
        ("unit if sized in capacitive-DAC LSBs", "unit", "boundary_in_dac_lsbs", "F"),
        ("paper's constant sigma_c, boundary", "unit_paper", "boundary", "F"),
        ("paper's constant sigma_c, on the grid", "unit_paper", "unit", "F"),
    )
    lines.append(f"{'Unit capacitor (area law)':36} {heads[0]:>21} {heads[1]:>21}")
    for label, part, key, unit in rows:
        cells = []
        for scheme in SCHEMES:
            value = report["schemes"][scheme][part][key]
            if unit == "%":
                cells.append(f"{100 * value:.4f} %")
            elif unit == "LSB":
                cells.append(f"{value:.4f}")
            else:
                cells.append(show(value, unit))
        lines.append(f"{label:36} {cells[0]:>21} {cells[1]:>21}")

    area = [report["schemes"][s]["unit"]["boundary"] for s in SCHEMES]
    paper = [report["schemes"][s]["unit_paper"]["boundary"] for s in SCHEMES]
    lines.append(
        f"dual over conventional unit: {area[1] / area[0]:.4f} by the area law, "
        f"{paper[1] / paper[0]:.4f} by the paper's constant sigma_c"
    )
    lines.append(f"{inputs['scheme']} DAC per side with bottom plate: {show(report['dac'], 'F')}")
    return lines


def run_size(arguments):
    output = writable(arguments.output) / f"{Path(arguments.inputs).stem}.json"
    inputs = load(arguments.inputs)
    report = sizing.size(inputs)
    finite(report, arguments.inputs)
    print("\n".join(size_lines(report)))

    write_json(output, report)
    print(f"report: {output}")

    if report["stop"]:
        print(f"nil-settle: stop: {report['stop']}", file=sys.stderr)
        return STOPPED
    return 0


# DNL
def run_dnl(arguments):
    output = writable(arguments.output) / f"{Path(arguments.inputs).stem}.json"
    inputs = load(arguments.inputs)
    unit = arguments.unit
    if unit is not None and not (math.isfinite(unit) and 0 < unit <= MAX_CAPACITANCE):
        raise InputError(f"--unit is {unit}; it must be a capacitance above 0 and at most {MAX_CAPACITANCE:g} F")
    if not 2 <= arguments.samples <= MAX_SAMPLES:
        raise InputError(f"--samples is {arguments.samples}; it must be 2 to {MAX_SAMPLES}")

    # The area law gives a unit sigma of 1 at mismatch squared times the reference
    if unit is not None:
        least = inputs.mismatch**2 * inputs.reference_unit
        if unit <= least:
            raise InputError(
                f"--unit is {unit:g} F; the unit's mismatch there would reach 100 percent, "
                f"so it must be above {least:.4g} F"
            )

    report = {"inputs": asdict(inputs), "limit_lsb": float(DNL_LIMIT), "schemes": {}}
    failed = []
    lines = [f"{arguments.samples} samples, seed {dnl.SEED}, area law, converter LSBs"]
    for scheme in SCHEMES:
        unit = sizing.unit_capacitor(inputs, scheme, at=arguments.unit)
        closed = unit["three_sigma_lsb"]
        result = dnl.worst_case_dnl(
            inputs.resolution, inputs.capacitive_bits, scheme, unit["sigma_unit"],
            samples=arguments.samples,
        )
        normalised = dnl.worst_case_dnl(
            inputs.resolution, inputs.capacitive_bits, scheme, unit["sigma_unit"],
            samples=arguments.samples, normalised=True,
        )
        passed = result.upper_three_sigma_lsb < float(DNL_LIMIT)
        if not passed:
            failed.append(scheme)
        report["schemes"][scheme] = {
            "unit": unit["unit"],
            "sigma_unit": unit["sigma_unit"],
            "closed_form_three_sigma_lsb": closed,
            "monte_carlo": asdict(result),
            "passed": passed,
            "normalised_three_sigma_lsb": normalised.three_sigma_lsb,
        }
        lines.append(
            f"{scheme:13} unit {show(unit['unit'], 'F')}: 3 sigma {result.three_sigma_lsb:.4f} LSB "
            f"(closed form {closed:.4f}), upper 95 percent bound {result.upper_three_sigma_lsb:.4f}, "
            f"{'below' if passed else 'not below'} {float(DNL_LIMIT)} LSB; {result.transition}"
        )
        lines.append(f"{'':13} with each DAC taken against its own drawn total: 3 sigma "
                     f"{normalised.three_sigma_lsb:.4f} LSB; {normalised.transition}")

    finite(report, arguments.inputs)
    print("\n".join(lines))
    write_json(output, report)
    print(f"report: {output}")
    if failed:
        print(f"nil-settle: stop: the DNL bound is not below the limit for {', '.join(failed)}",
              file=sys.stderr)
        return STOPPED
    return 0


# TABLES
def run_tables(arguments):
    if arguments.jobs < 1:
        raise InputError(f"--jobs is {arguments.jobs}; it must be at least 1")
    root = writable(arguments.output)
    try:
        chosen = kit.corners(arguments.specification)
        names = {corner.name for corner in chosen}
        for name in arguments.corner or []:
            if name not in names:
                raise InputError(f"--corner {name}: {arguments.specification or kit.SPECIFICATION} has no corner of that name")
        if mismatch.CORNER not in names:
            raise InputError(f"{arguments.specification or kit.SPECIFICATION} has no corner {mismatch.CORNER}, "
                             "which the mismatch table needs")
    except kit.KitError as error:
        raise InputError(str(error)) from None

    try:
        checks = tables.build(root, arguments.jobs, grid_name=arguments.grid, corner_names=arguments.corner,
                              specification=arguments.specification)
        matching = mismatch.build(root, arguments.jobs, arguments.specification)
    except (tables.TableError, mismatch.MismatchError, kit.KitError) as error:
        print(f"nil-settle: {error}", file=sys.stderr)
        return FAILED

    print(f"gm/ID tables of the {arguments.grid} grid in {root}")
    print(f"{'Direct operating point':28}" + "".join(f"{name:>16}" for name in tables.QUANTITIES))
    for name, differences in checks.items():
        print(f"{name:28}" + "".join(f"{100 * value:>15.2f}%" for value in differences.values()))
    print()
    print(f"Mismatch at tt, {mismatch.SAMPLES} samples a pair, L = {mismatch.LENGTH_UM} um")
    print(f"{'Device':16} {'A_vgs (mV um)':>14} {'A_i (% um)':>11} {'areas (um2)':>14}  fit over direct at W = {mismatch.CHECK_WIDTH_UM} um")
    for fit in matching["fits"]:
        span = f"{fit['area_min_um2']:g}-{fit['area_max_um2']:g}"
        print(
            f"{fit['device']:16} {fit['a_vgs_mv_um']:>14.2f} {fit['a_i_pct_um']:>11.2f} {span:>14}"
            f"  dVGS {fit['check_dvgs_ratio']:.3f}, dI/I {fit['check_di_ratio']:.3f}"
        )
    write_json(root / "checks.json", {"point": tables.CHECK_POINT, "differences": checks})
    return 0


# SINGLE PAIR
def run_pair(arguments):
    output = writable(arguments.output)
    load(arguments.inputs)
    try:
        kit.corner_named(pair.CORNER, arguments.specification)
    except kit.KitError as error:
        raise InputError(str(error)) from None

    try:
        report = pair.run(output, Path(arguments.tables), Path(arguments.inputs), arguments.specification)
    except pair.PairError as error:
        print(f"nil-settle: {error}", file=sys.stderr)
        return FAILED

    print(
        f"One NMOS pair in unity gain at {report['corner']}, {show(report['load_per_side'], 'F')} per side,"
        f" gm/ID = 2/Veff, {report['scheme']} DAC"
    )
    print(f"{'Ct read as':12} {'It':>10} {'W/L (um)':>14} {'omega':>14} {'2 pi f-3dB':>14} {'ratio':>7}  verdict")
    for reading, found in report["readings"].items():
        size = f"{found['width_um']:.2f}/{found['length_um']:g}"
        print(
            f"{reading.replace('_', ' '):12} {show(found['tail_current'], 'A'):>10} {size:>14}"
            f" {show(found['omega'], 'rad/s'):>14} {show(found['omega_measured'], 'rad/s'):>14}"
            f" {found['measured_over_omega']:>7.3f}  {found['verdict']}"
        )
    return 0


# COMMON
def writable(folder):
    """The output folder, once a file can be made in it or in the folder that will hold it.

    A probe file is made and removed at once. Permission bits alone would pass
    a read-only folder for root and miss a read-only file system.
    """
    folder = Path(folder)
    nearest = folder
    while not nearest.exists() and nearest != nearest.parent:
        nearest = nearest.parent
    if not nearest.is_dir():
        raise InputError(f"--output {folder}: {nearest} is not a folder")
    try:
        handle, probe = tempfile.mkstemp(dir=nearest, prefix=".nil-settle-")
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise InputError(f"--output {folder}: cannot write in {nearest}: {error.strerror}") from None
    return folder


def finite(report, source):
    """A non-finite figure that got past the sizing's own checks stops the tool."""
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{path}.{key}" if path else key)
        elif isinstance(value, float) and not math.isfinite(value):
            raise InputError(f"{source}: the figure {path} comes out as {value}")

    walk(report, "")


def write_json(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(report, indent=2, allow_nan=False) + "\n")
    partial.replace(path)


class Formatter(argparse.RawDescriptionHelpFormatter):
    """Keeps the epilog's lists as written and shows each option's default, where it has one."""

    def _get_help_string(self, action):
        text = action.help
        if action.option_strings and action.default not in (None, False, argparse.SUPPRESS):
            text += " (default: %(default)s)"
        return text


def described_as(text):
    return textwrap.fill(text, 79)


INPUT_KEYS = "input keys of the TOML file, every one required:\n" + described()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="nil-settle", formatter_class=Formatter,
        description=described_as("Size the driver amplifier of a SAR ADC from the converter's own numbers."),
        epilog=EXIT_STATUSES,
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    size = commands.add_parser(
        "size", formatter_class=Formatter, epilog=f"{INPUT_KEYS}\n\n{EXIT_STATUSES}",
        help="driver bandwidth, tail current and unit capacitor",
        description=described_as("Print the driver's bandwidth, slew rate and tail current for both DAC schemes "
                                 "and the DAC's unit capacitor, and write them as JSON."),
    )
    size.add_argument("inputs", help="converter inputs, a TOML file")
    size.add_argument("--output", default="build/size", help="folder for the JSON report, INPUTS.json")
    size.set_defaults(run=run_size)

    monte_carlo = commands.add_parser(
        "dnl", formatter_class=Formatter, epilog=f"{INPUT_KEYS}\n\n{EXIT_STATUSES}",
        help="behavioural DNL Monte Carlo of both schemes",
        description=described_as("Run the behavioural DNL Monte Carlo of both DAC schemes at the sized unit "
                                 f"capacitor, with seed {dnl.SEED}, and write the figures as JSON."),
    )
    monte_carlo.add_argument("inputs", help="converter inputs, a TOML file")
    monte_carlo.add_argument("--samples", type=int, default=sizing.MONTE_CARLO_SAMPLES,
                             help=f"Monte Carlo samples, 2 to {MAX_SAMPLES}")
    monte_carlo.add_argument("--unit", type=float, help="unit capacitor in F, instead of the sized one")
    monte_carlo.add_argument("--output", default="build/dnl", help="folder for the JSON report, INPUTS.json")
    monte_carlo.set_defaults(run=run_dnl)

    specification_help = ("TOML file whose [[corner]] entries give the corners "
                          "(default: the proof block's specification, when the package runs from its project)")
    table_builder = commands.add_parser(
        "tables", formatter_class=Formatter, epilog=EXIT_STATUSES,
        help="gm/ID tables of both devices at every corner",
        description=described_as("Build gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at every corner of the "
                                 "specification and their mismatch table at tt, from ngspice runs of the PDK's models "
                                 "under $PDK_ROOT, and check each against a direct run."),
    )
    table_builder.add_argument("--output", default="build/tables", help="folder for the tables")
    table_builder.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                               help="ngspice runs at once, one a core of this machine")
    table_builder.add_argument("--grid", choices=sorted(tables.GRIDS), default="full",
                               help="bias grid of the tables")
    table_builder.add_argument("--corner", action="append",
                               help="one corner of the specification, repeatable (default: every corner)")
    table_builder.add_argument("--specification", help=specification_help)
    table_builder.set_defaults(run=run_tables)

    single_pair = commands.add_parser(
        "pair", formatter_class=Formatter, epilog=f"{INPUT_KEYS}\n\n{EXIT_STATUSES}",
        help="single-pair simulation of the paper's It,GBW",
        description=described_as("Simulate one NMOS pair in unity gain at each reading of the paper's It,GBW, "
                                 "sized from the gm/ID tables at tt, and report which reading meets omega."),
    )
    single_pair.add_argument("inputs", help="converter inputs, a TOML file")
    single_pair.add_argument("--tables", default="build/tables", help="folder of the gm/ID tables")
    single_pair.add_argument("--output", default="build", help="folder that gets pair/")
    single_pair.add_argument("--specification", help=specification_help)
    single_pair.set_defaults(run=run_pair)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except InputError as error:
        print(f"nil-settle: {error}", file=sys.stderr)
        return INPUT_ERROR


if __name__ == "__main__":
    sys.exit(main())
