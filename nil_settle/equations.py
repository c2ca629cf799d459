import sympy

# SYMBOLS
resolution, capacitive_bits = sympy.symbols("N N_c", integer=True, positive=True)
conversion_rate, load, full_scale = sympy.symbols("f_s C_t V_FS", positive=True)
effective_voltage, slew_budget = sympy.symbols("V_eff k_s", positive=True)
mismatch, reference_unit, unit = sympy.symbols("sigma_ref C_ref C_o", positive=True)

SCHEMES = ("conventional", "dual")

# Worst-case DNL is counted in converter LSBs. Three sigma of it stays below this.
DNL_LIMIT = sympy.Rational(1, 2)

conversion_time = 1 / conversion_rate


# SAMPLING WINDOW AND LOOP BANDWIDTH
def sampling_window(scheme):
    if scheme == "conventional":
        return conversion_time / (resolution + 1)
    if scheme == "dual":
        return conversion_time
    raise ValueError(f"unknown DAC scheme {scheme!r}")


def required_bandwidth(window):
    return sympy.log(2 ** (resolution + 1)) / window


def slew_share_bandwidth(window):
    return required_bandwidth(window) / (1 - slew_budget)


def gain_bandwidth(omega):
    return omega / (2 * sympy.pi)


# TAIL CURRENT
# We read the paper's Ct in It,GBW as the load of both sides together. With Ct
# per side, Veff Ct omega/2 gives half the current a pair needs for omega.
GBW_LOAD_READING = "both sides (2 Ct)"


def slew_rate(window):
    return (full_scale / 2) / (slew_budget * window)


def tail_current_for_bandwidth(omega):
    return effective_voltage * (2 * load) * omega / 2


def tail_current_for_slew(rate):
    return rate * load


def printed_tail_current_for_slew(rate):
    """Eq. (4) of Section II-D as the paper prints it, kept to show its units."""
    return rate / load


def tail_current(for_bandwidth, for_slew):
    return max(for_bandwidth, for_slew)


# UNIT CAPACITOR
def dnl_weight(scheme):
    """Sigma of the worst-case DNL, in converter LSBs, per unit of relative mismatch."""
    step = 2 ** (resolution - capacitive_bits)
    if scheme == "conventional":
        return step * sympy.sqrt(2**capacitive_bits)
    if scheme == "dual":
        return step * sympy.sqrt(2 ** (capacitive_bits + 1))
    raise ValueError(f"unknown DAC scheme {scheme!r}")


def unit_mismatch(model):
    """Relative sigma of one unit of capacitance C_o, from sigma_ref at C_ref."""
    if model == "area":
        return mismatch * sympy.sqrt(reference_unit / unit)
    if model == "constant":
        return mismatch * reference_unit / unit
    raise ValueError(f"unknown mismatch model {model!r}")


def dnl_sigma(scheme, model):
    return dnl_weight(scheme) * unit_mismatch(model)


def boundary_unit(scheme, model, limit=DNL_LIMIT):
    """The unit capacitor at which three sigma of the worst-case DNL equals the limit."""
    weight = 3 * dnl_weight(scheme) * mismatch / limit
    if model == "area":
        return reference_unit * weight**2
    if model == "constant":
        return reference_unit * weight
    raise ValueError(f"unknown mismatch model {model!r}")
