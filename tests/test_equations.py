import sympy
from sympy.physics import units
from sympy.physics.units.systems.si import SI, dimsys_SI

from nil_settle import equations as eq

N = eq.resolution


def relaxation(conventional_window, dual_window, bound=eq.required_bandwidth):
    return sympy.simplify(
        sympy.expand_log(bound(conventional_window) / bound(dual_window), force=True)
    )


# BANDWIDTH RELAXATION
def test_dual_dac_relaxes_the_bandwidth_by_exactly_n_plus_one():
    conventional = eq.sampling_window("conventional")
    dual = eq.sampling_window("dual")
    assert sympy.simplify(relaxation(conventional, dual) - (N + 1)) == 0
    assert sympy.simplify(relaxation(conventional, dual, eq.slew_share_bandwidth) - (N + 1)) == 0


def test_relaxation_check_rejects_a_window_one_step_off():
    off = eq.conversion_time / (N + 2)
    assert sympy.simplify(relaxation(off, eq.sampling_window("dual")) - (N + 1)) != 0


def test_proof_block_bandwidths():
    values = {N: 12, eq.conversion_rate: 6.5e6}
    for scheme, expected in (("dual", 9.3219e6), ("conventional", 121.184e6)):
        omega = eq.required_bandwidth(eq.sampling_window(scheme))
        gbw = float(eq.gain_bandwidth(omega).subs(values))
        assert abs(gbw / expected - 1) < 1e-4


# UNIT CAPACITOR RATIO
def unit_ratio(model):
    return sympy.simplify(eq.boundary_unit("dual", model) / eq.boundary_unit("conventional", model))


def test_dual_unit_is_exactly_root_two_larger_under_the_papers_model():
    assert sympy.simplify(unit_ratio("constant") - sympy.sqrt(2)) == 0


def test_dual_unit_is_exactly_two_larger_under_the_area_law():
    assert sympy.simplify(unit_ratio("area") - 2) == 0


def test_each_boundary_gives_equal_dnl_yield():
    for scheme in eq.SCHEMES:
        for model in ("area", "constant"):
            at_boundary = eq.dnl_sigma(scheme, model).subs(eq.unit, eq.boundary_unit(scheme, model))
            assert sympy.simplify(3 * at_boundary - eq.DNL_LIMIT) == 0


def test_dual_unit_just_below_root_two_misses_the_limit():
    values = {N: 12, eq.capacitive_bits: 7, eq.mismatch: 2.807e-3, eq.reference_unit: 206.6e-15}
    conventional = eq.boundary_unit("conventional", "constant").subs(values)
    for factor, passes in ((0.999, False), (1.001, True)):
        unit = factor * sympy.sqrt(2) * conventional
        three_sigma = 3 * eq.dnl_sigma("dual", "constant").subs(values).subs(eq.unit, unit)
        assert (float(three_sigma) < float(eq.DNL_LIMIT)) is passes


def test_dnl_is_weighted_in_converter_lsbs():
    weight = eq.dnl_weight("conventional").subs({N: 12, eq.capacitive_bits: 7})
    assert sympy.simplify(weight - 32 * sympy.sqrt(128)) == 0


# TAIL CURRENT
def test_tail_current_takes_the_larger_term_in_both_orders():
    assert eq.tail_current(31.2e-6, 52.0e-6) == 52.0e-6
    assert eq.tail_current(52.0e-6, 31.2e-6) == 52.0e-6


def test_tail_current_just_past_equal_terms():
    assert eq.tail_current(50.0e-6, 50.0e-6 * (1 + 1e-9)) == 50.0e-6 * (1 + 1e-9)
    assert eq.tail_current(50.0e-6 * (1 + 1e-9), 50.0e-6) == 50.0e-6 * (1 + 1e-9)


# UNITS
QUANTITIES = {
    eq.full_scale: units.volt,
    eq.conversion_rate: 1 / units.second,
    eq.load: units.farad,
    eq.effective_voltage: units.volt,
}


def dimension(expression):
    carried = expression.subs({symbol: symbol * unit for symbol, unit in QUANTITIES.items()})
    return SI.get_dimensional_expr(carried)


def same_dimension(expression, reference):
    return dimsys_SI.equivalent_dims(
        units.Dimension(dimension(expression)), units.Dimension(SI.get_dimensional_expr(reference))
    )


def test_slew_current_as_sr_times_ct_is_a_current():
    rate = eq.slew_rate(eq.sampling_window("dual"))
    assert same_dimension(rate, units.volt / units.second)
    assert same_dimension(eq.tail_current_for_slew(rate), units.ampere)


def test_slew_current_as_printed_is_not_a_current():
    rate = eq.slew_rate(eq.sampling_window("dual"))
    printed = eq.printed_tail_current_for_slew(rate)
    assert not same_dimension(printed, units.ampere)
    assert same_dimension(printed, units.ampere / units.farad**2)


def test_bandwidth_current_is_a_current():
    omega = eq.slew_share_bandwidth(eq.sampling_window("conventional"))
    assert same_dimension(eq.tail_current_for_bandwidth(omega), units.ampere)
    assert not same_dimension(eq.tail_current_for_bandwidth(omega) / eq.load, units.ampere)
