import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

from . import dnl, sizing
from .equations import DNL_LIMIT, SCHEMES
from .inputs import InputError, load
from .sizing import format_value as show

INPUT_ERROR = 2
STOPPED = 1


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
        ("It = max(It,GBW, It,SR)", "tail_current", "A"),
    )
    lines.append(f"{'Driver':36} {'conventional':>14} {'dual':>14}")
    for label, key, unit in rows:
        scale = 1e-6 if unit == "V/us" else 1
        cells = [show(scale * report["schemes"][s]["driver"][key], unit) for s in SCHEMES]
        lines.append(f"{label:36} {cells[0]:>14} {cells[1]:>14}")
    setters = [report["schemes"][s]["driver"]["tail_current_set_by"] for s in SCHEMES]
    lines.append(f"{'It set by':36} {setters[0]:>14} {setters[1]:>14}")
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
    lines.append(f"{'Unit capacitor (area law)':36} {'conventional':>14} {'dual':>14}")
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
        lines.append(f"{label:36} {cells[0]:>14} {cells[1]:>14}")

    area = [report["schemes"][s]["unit"]["boundary"] for s in SCHEMES]
    paper = [report["schemes"][s]["unit_paper"]["boundary"] for s in SCHEMES]
    lines.append(
        f"dual over conventional unit: {area[1] / area[0]:.4f} by the area law, "
        f"{paper[1] / paper[0]:.4f} by the paper's constant sigma_c"
    )
    lines.append(f"{inputs['scheme']} DAC per side with bottom plate: {show(report['dac'], 'F')}")
    return lines


def run_size(arguments):
    inputs = load(arguments.inputs)
    report = sizing.size(inputs)
    print("\n".join(size_lines(report)))

    output = Path(arguments.output) / f"{Path(arguments.inputs).stem}.json"
    write_json(output, report)
    print(f"report: {output}")

    if report["stop"]:
        print(f"nil-settle: stop: {report['stop']}", file=sys.stderr)
        return STOPPED
    return 0


# DNL
def run_dnl(arguments):
    inputs = load(arguments.inputs)
    if arguments.unit is not None and not arguments.unit > 0:
        raise InputError(f"--unit is {arguments.unit}; it must be above 0")
    if arguments.samples < 2:
        raise InputError(f"--samples is {arguments.samples}; it must be at least 2")

    report = {"inputs": asdict(inputs), "limit_lsb": float(DNL_LIMIT), "schemes": {}}
    failed = []
    print(f"{arguments.samples} samples, seed {dnl.SEED}, area law, converter LSBs")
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
        print(
            f"{scheme:13} unit {show(unit['unit'], 'F')}: 3 sigma {result.three_sigma_lsb:.4f} LSB "
            f"(closed form {closed:.4f}), upper 95 percent bound {result.upper_three_sigma_lsb:.4f}, "
            f"{'below' if passed else 'not below'} {float(DNL_LIMIT)} LSB; {result.transition}"
        )
        print(f"{'':13} with each DAC taken against its own drawn total: 3 sigma "
              f"{normalised.three_sigma_lsb:.4f} LSB; {normalised.transition}")

    output = Path(arguments.output) / f"{Path(arguments.inputs).stem}.json"
    write_json(output, report)
    print(f"report: {output}")
    if failed:
        print(f"nil-settle: stop: the DNL bound is not below the limit for {', '.join(failed)}",
              file=sys.stderr)
        return STOPPED
    return 0


# COMMON
def write_json(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(report, indent=2) + "\n")
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nil-settle")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="driver bandwidth, tail current and unit capacitor")
    size.add_argument("inputs", help="converter inputs, a TOML file")
    size.add_argument("--output", default="build/size", help="folder for the JSON report")
    size.set_defaults(run=run_size)

    monte_carlo = commands.add_parser("dnl", help="behavioural DNL Monte Carlo of both schemes")
    monte_carlo.add_argument("inputs", help="converter inputs, a TOML file")
    monte_carlo.add_argument("--samples", type=int, default=sizing.MONTE_CARLO_SAMPLES)
    monte_carlo.add_argument("--unit", type=float, help="unit capacitor in F, instead of the sized one")
    monte_carlo.add_argument("--output", default="build/dnl", help="folder for the JSON report")
    monte_carlo.set_defaults(run=run_dnl)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (InputError, ValueError) as error:
        print(f"nil-settle: {error}", file=sys.stderr)
        return INPUT_ERROR


if __name__ == "__main__":
    sys.exit(main())
