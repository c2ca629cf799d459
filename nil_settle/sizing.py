import math
from dataclasses import asdict

from . import equations as eq
from .inputs import MAX_CAPACITANCE, TABLE, InputError

# MIM UNIT OF THE KIT
# sky130_fd_pr__cap_mim_m3_1 at typical: area and edge capacitance, the drawn
# side's etch bias (m3_dw), the minimum width (capm.1) and the manufacturing grid.
MIM_AREA = 2.00e-15 / 1e-12
MIM_EDGE = 0.19e-15 / 1e-6
MIM_BIAS = -0.025e-6
MIM_MIN_SIDE = 1.0e-6
GRID = 0.005e-6

# MONTE CARLO MARGIN
# The unit is sized five standard errors of a 20,000-sample sigma estimate below
# the DNL limit. The Monte Carlo's upper 95 percent bound lies 1.645 standard
# errors above its estimate, so it passes unless the estimate is 3.3 high.
MONTE_CARLO_SAMPLES = 20000
MARGIN = 1 + 5 / math.sqrt(2 * (MONTE_CARLO_SAMPLES - 1))

# The area law is the one the unit is sized by (the kit's MIM mismatch falls
# with the square root of area); the paper's constant sigma_c is a comparison.
SIZING_MODEL = "area"
COMPARISON_MODEL = "constant"


def mim_capacitance(side):
    drawn = side + MIM_BIAS
    return MIM_AREA * drawn**2 + MIM_EDGE * 4 * drawn


def mim_side(capacitance):
    """Smallest square MIM side on the grid whose capacitance is at least this."""
    drawn = (-4 * MIM_EDGE + math.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * capacitance)) / (
        2 * MIM_AREA
    )
    steps = max(math.ceil(round((drawn - MIM_BIAS) / GRID, 6)), round(MIM_MIN_SIDE / GRID))
    while mim_capacitance(steps * GRID) < capacitance:
        steps += 1
    return steps * GRID


# Input labels of the symbols, for the messages
SYMBOL_INPUTS = {
    eq.resolution: "resolution",
    eq.capacitive_bits: "capacitive_bits",
    eq.conversion_rate: "conversion_rate",
    eq.load: "load",
    eq.full_scale: "full_scale",
    eq.effective_voltage: "effective_voltage",
    eq.slew_budget: "slew_budget",
    eq.mismatch: "mismatch",
    eq.reference_unit: "reference_unit",
}


def values_of(inputs):
    return {
        eq.resolution: inputs.resolution,
        eq.capacitive_bits: inputs.capacitive_bits,
        eq.conversion_rate: inputs.conversion_rate,
        eq.load: inputs.load,
        eq.full_scale: inputs.full_scale,
        eq.effective_voltage: inputs.effective_voltage,
        eq.slew_budget: inputs.slew_budget,
        eq.mismatch: inputs.mismatch,
        eq.reference_unit: inputs.reference_unit,
    }


def sources(expression, values):
    """The inputs that one figure follows from, the farthest from 1 first."""
    found = []
    for symbol in expression.free_symbols:
        if symbol in SYMBOL_INPUTS:
            section, key = TABLE[SYMBOL_INPUTS[symbol]][:2]
            found.append((f"{section}.{key}", float(values[symbol])))
        elif symbol == eq.unit:
            found.append(("the unit capacitor", float(values[symbol])))
    found.sort(key=lambda item: -abs(math.log10(item[1])))
    return ", ".join(f"{label} = {value:g}" for label, value in found)


def number(expression, values, figure="figure"):
    """One figure as a float; a figure out of floating-point range stops the tool."""
    value = float(expression.subs(values).evalf(30))
    if not math.isfinite(value):
        raise InputError(
            f"the {figure} comes out as {value}, out of the range of a float; "
            f"it follows from {sources(expression, values)}"
        )
    return value


# DRIVER
def driver(inputs, scheme):
    values = values_of(inputs)
    window = eq.sampling_window(scheme)
    required = eq.required_bandwidth(window)
    with_slew = eq.slew_share_bandwidth(window)
    rate = eq.slew_rate(window)

    def figure(expression, name):
        return number(expression, values, f"{name} of the {scheme} scheme")

    for_bandwidth = figure(eq.tail_current_for_bandwidth(with_slew), "It,GBW with the slew share")
    for_slew = figure(eq.tail_current_for_slew(rate), "It,SR")
    return {
        "window": figure(window, "sampling window"),
        "omega_required": figure(required, "loop bandwidth"),
        "gbw_required": figure(eq.gain_bandwidth(required), "GBW"),
        "omega_slew_share": figure(with_slew, "loop bandwidth with the slew share"),
        "gbw_slew_share": figure(eq.gain_bandwidth(with_slew), "GBW with the slew share"),
        "slew_rate": figure(rate, "slew rate"),
        "tail_current_for_bandwidth_required": figure(
            eq.tail_current_for_bandwidth(required), "It,GBW at the requirement's bound"
        ),
        "tail_current_for_bandwidth": for_bandwidth,
        "tail_current_for_slew": for_slew,
        "tail_current": eq.tail_current(for_bandwidth, for_slew),
        "tail_current_set_by": "bandwidth" if for_bandwidth > for_slew else "slew rate",
    }


# UNIT CAPACITOR
def unit_capacitor(inputs, scheme, model=SIZING_MODEL, at=None):
    """The sized unit, or the unit given by at, with its DNL figures."""
    values = values_of(inputs)
    name = f"unit of the {scheme} scheme"
    boundary = number(eq.boundary_unit(scheme, model), values, name)
    target_expression = eq.boundary_unit(scheme, model, eq.DNL_LIMIT / MARGIN)
    target = number(target_expression, values, name)

    # A unit past the bound of a capacitance input is no MIM that a die holds
    if target > MAX_CAPACITANCE:
        raise InputError(
            f"the {name} comes out as {format_value(target, 'F')}, above "
            f"{format_value(MAX_CAPACITANCE, 'F')}; it follows from {sources(target_expression, values)}"
        )
    if at is None:
        side = mim_side(target)
        capacitance = mim_capacitance(side)
    else:
        side, capacitance = None, at

    at_unit = dict(values)
    at_unit[eq.unit] = capacitance
    sigma_unit = number(eq.unit_mismatch(model), at_unit, f"mismatch of the {scheme} unit")
    three_sigma = 3 * number(eq.dnl_sigma(scheme, model), at_unit, f"DNL sigma of the {scheme} scheme")
    step = 2 ** (inputs.resolution - inputs.capacitive_bits)

    # Sized in capacitive-DAC LSBs, the paper's reading (design review R5)
    dac_limit = eq.DNL_LIMIT * step
    dac_boundary = number(eq.boundary_unit(scheme, model, dac_limit), values, name)

    return {
        "model": model,
        "boundary": boundary,
        "side": side,
        "unit": capacitance,
        "sigma_unit": sigma_unit,
        "three_sigma_lsb": three_sigma,
        "margin_lsb": float(eq.DNL_LIMIT) - three_sigma,
        "three_sigma_dac_lsb": three_sigma / step,
        "boundary_in_dac_lsbs": dac_boundary,
    }


def dac_capacitance(inputs, unit):
    return 2**inputs.capacitive_bits * unit * (1 + inputs.bottom_plate)


# REPORT
def size(inputs):
    report = {"inputs": asdict(inputs), "gbw_load_reading": eq.GBW_LOAD_READING, "schemes": {}}
    for scheme in eq.SCHEMES:
        report["schemes"][scheme] = {
            "driver": driver(inputs, scheme),
            "unit": unit_capacitor(inputs, scheme),
            "unit_paper": unit_capacitor(inputs, scheme, COMPARISON_MODEL),
        }

    chosen = report["schemes"][inputs.scheme]
    dac = dac_capacitance(inputs, chosen["unit"]["unit"])
    report["dac"] = dac
    report["stop"] = None
    if dac > inputs.load:
        report["stop"] = (
            f"the {inputs.scheme} DAC sized for {float(eq.DNL_LIMIT)} LSB of DNL is "
            f"{format_value(dac, 'F')} per side ({2**inputs.capacitive_bits} units of "
            f"{format_value(chosen['unit']['unit'], 'F')} and bottom-plate parasitics), "
            f"larger than the load of {format_value(inputs.load, 'F')} that the driver is sized for"
        )
    return report


PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
            (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


def format_value(value, unit, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value} {unit}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            break
    scaled = value / scale
    decimals = max(digits - 1 - int(math.floor(math.log10(abs(scaled)))), 0)
    return f"{scaled:.{decimals}f} {prefix}{unit}"
