import math
from dataclasses import asdict

from . import equations as eq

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
    steps = math.ceil(round((drawn - MIM_BIAS) / GRID, 6))
    side = max(steps * GRID, MIM_MIN_SIDE)
    while mim_capacitance(side) < capacitance:
        side += GRID
    return side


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


def number(expression, values):
    return float(expression.subs(values).evalf(30))


# DRIVER
def driver(inputs, scheme):
    values = values_of(inputs)
    window = eq.sampling_window(scheme)
    required = eq.required_bandwidth(window)
    with_slew = eq.slew_share_bandwidth(window)
    rate = eq.slew_rate(window)

    for_bandwidth = number(eq.tail_current_for_bandwidth(with_slew), values)
    for_slew = number(eq.tail_current_for_slew(rate), values)
    return {
        "window": number(window, values),
        "omega_required": number(required, values),
        "gbw_required": number(eq.gain_bandwidth(required), values),
        "omega_slew_share": number(with_slew, values),
        "gbw_slew_share": number(eq.gain_bandwidth(with_slew), values),
        "slew_rate": number(rate, values),
        "tail_current_for_bandwidth_required": number(
            eq.tail_current_for_bandwidth(required), values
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
    boundary = number(eq.boundary_unit(scheme, model), values)
    target = number(eq.boundary_unit(scheme, model, eq.DNL_LIMIT / MARGIN), values)
    if at is None:
        side = mim_side(target)
        capacitance = mim_capacitance(side)
    else:
        side, capacitance = None, at

    at_unit = dict(values)
    at_unit[eq.unit] = capacitance
    sigma_unit = number(eq.unit_mismatch(model), at_unit)
    three_sigma = 3 * number(eq.dnl_sigma(scheme, model), at_unit)
    step = 2 ** (inputs.resolution - inputs.capacitive_bits)

    # Sized in capacitive-DAC LSBs, the paper's reading (design review R5)
    dac_limit = eq.DNL_LIMIT * step
    dac_boundary = number(eq.boundary_unit(scheme, model, dac_limit), values)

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
