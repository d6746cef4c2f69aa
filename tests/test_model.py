# -----------------------------------------------------------------------------
# test_model.py  error model against closed forms
# -----------------------------------------------------------------------------
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ankor import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Ideal parts
UNIT = 10e3
TRIM = 5e3
SCALE = 200e3
FINE = 500.0
SEGMENT = 5e3
SATURATION = 1e-17          # A at 27 C
GAP = 1.12                  # V
TEMPERATURES = np.sort(np.append(np.arange(-40.0, 125.1, 5.0), 27.0))
LOG_CURRENTS = np.arange(-9.0, -3.0 + 1e-9, 0.05)
DESIGN = model.Design(r1_units=19, r1_trims=1, r2_units=19, r2_trims=1, r3_units=2, rp_units=0,
                      string_bottom_units=52, string_top_units=1, string_top_segments=1,
                      q1_units=1, q2_units=8)
SCALED = replace(DESIGN, rp_units=20)
RATIO = (52 * UNIT + 64 * FINE) / (52 * UNIT + 127 * FINE + UNIT + SEGMENT)


def saturation(celsius):
    kelvin = celsius + model.KELVIN
    reference = 27 + model.KELVIN
    return SATURATION * (kelvin / reference) ** 3 * math.exp(GAP / model.thermal_voltage(27)
                                                             - GAP / model.thermal_voltage(celsius))


def ideal_vbe(current, celsius):
    return model.thermal_voltage(celsius) * math.log(current / saturation(celsius))


def ideal_data(offset=0.0, noise=False):
    vbe = [[ideal_vbe(10 ** exponent, celsius) for exponent in LOG_CURRENTS] for celsius in TEMPERATURES]
    data = {"corner": "ideal", "temperature": 27.0,
            "pnp": {"temperatures": TEMPERATURES.tolist(), "log10_currents": LOG_CURRENTS.tolist(), "vbe": vbe},
            "resistor": {"temperatures": TEMPERATURES.tolist(),
                         **{name: [value] * TEMPERATURES.size for name, value in
                            (("unit", UNIT), ("trim", TRIM), ("scale", SCALE), ("fine", FINE), ("segment", SEGMENT))}},
            "amplifier": {"temperatures": [-40.0, 125.0], "offset": [offset, offset], "gain_db": 100.0}}
    if noise:
        frequency = [10.0, 100.0, 1e3, 1e4, 1e5]
        data["noise"] = {"frequency": frequency, "amplifier": [100e-9] * 5, "q1": [0.0] * 5, "q2": [0.0] * 5,
                         "loop_real": [1e9] * 5, "loop_imag": [0.0] * 5}
    return data


def closed_form(design, celsius=27.0):
    """VBG of ideal exponential PNPs with no offset: I1 R1 = I2 R2 and dVBE = I2 R3."""
    vt = model.thermal_voltage(celsius)
    r1 = design.r1_units * UNIT + design.r1_trims * TRIM
    r2 = design.r2_units * UNIT + design.r2_trims * TRIM
    r3 = design.r3_units * UNIT
    ratio = design.q2_units / design.q1_units
    i2 = vt * math.log(ratio * r2 / r1) / r3
    i1 = i2 * r2 / r1
    vbg = ideal_vbe(i1 / design.q1_units, celsius) + i1 * r1
    return vbg, i1, i2


@pytest.fixture
def ideal():
    return model.parameters_from(ideal_data())


# Core equations
def test_ideal_core_matches_closed_form(ideal):
    point = model.solve(DESIGN, ideal, 27.0)
    vt = model.thermal_voltage(27.0)
    r = 19 * UNIT + TRIM
    current = vt * math.log(8) / (2 * UNIT)
    expected = ideal_vbe(current, 27.0) + r / (2 * UNIT) * vt * math.log(8)
    assert point.vbg == pytest.approx(expected, abs=2e-6)
    assert point.i1 == pytest.approx(current, rel=1e-5)
    assert point.i2 == pytest.approx(current, rel=1e-5)
    assert point.vref == pytest.approx(expected * RATIO, abs=2e-6)


def test_scale_resistors_lift_vbg_by_their_ratio(ideal):
    """With Rp on A and B, I1 = I2 = VT ln 8 / R3 still, and VBG = A + (I1 + A/Rp) R1."""
    point = model.solve(SCALED, ideal, 27.0)
    vt = model.thermal_voltage(27.0)
    r = 19 * UNIT + TRIM
    current = vt * math.log(8) / (2 * UNIT)
    a = ideal_vbe(current, 27.0)
    assert point.i1 == pytest.approx(current, rel=1e-5)
    assert point.vbg == pytest.approx(a + (current + a / (20 * SCALE)) * r, abs=2e-6)
    assert point.vbg - model.solve(DESIGN, ideal, 27.0).vbg == pytest.approx(a * r / (20 * SCALE), abs=4e-6)


def test_code_law_steps_by_one_fine_unit(ideal):
    vrefs = model.vref_codes(SCALED, ideal, 27.0)
    point = model.solve(SCALED, ideal, 27.0)
    total = 52 * UNIT + 127 * FINE + UNIT + SEGMENT
    assert vrefs.size == 128
    assert np.allclose(np.diff(vrefs), point.vbg * FINE / total, rtol=1e-9)
    assert vrefs[64] == pytest.approx(point.vref, abs=1e-12)
    assert model.solve(SCALED, ideal, 27.0, code=-64).vref == pytest.approx(vrefs[0], abs=1e-12)
    assert model.solve(SCALED, ideal, 27.0, code=63).vref == pytest.approx(vrefs[127], abs=1e-12)


def test_closed_form_holds_over_temperature(ideal):
    for celsius in (-40.0, 27.0, 125.0):
        assert model.solve(DESIGN, ideal, celsius).vbg == pytest.approx(closed_form(DESIGN, celsius)[0], abs=2e-6)


def test_doubled_r3_moves_by_expected_amount(ideal):
    doubled = replace(DESIGN, r3_units=4)
    before = model.solve(DESIGN, ideal, 27.0).vbg
    after = model.solve(doubled, ideal, 27.0).vbg
    vt = model.thermal_voltage(27.0)
    r = 19 * UNIT + TRIM
    expected = -vt * math.log(2) - r / (4 * UNIT) * vt * math.log(8)
    assert after - before == pytest.approx(expected, abs=4e-6)
    assert after - before < -0.2


def test_seven_units_move_by_expected_amount(ideal):
    seven = replace(DESIGN, q2_units=7)
    change = model.solve(seven, ideal, 27.0).vbg - model.solve(DESIGN, ideal, 27.0).vbg
    assert change == pytest.approx(closed_form(seven)[0] - closed_form(DESIGN)[0], abs=4e-6)
    assert change < -0.03


def test_unequal_legs_in_both_orders(ideal):
    longer_r2 = replace(DESIGN, r2_units=20)
    longer_r1 = replace(DESIGN, r1_units=20)
    first = model.solve(longer_r2, ideal, 27.0)
    second = model.solve(longer_r1, ideal, 27.0)
    assert first.vbg == pytest.approx(closed_form(longer_r2)[0], abs=2e-6)
    assert second.vbg == pytest.approx(closed_form(longer_r1)[0], abs=2e-6)
    assert first.i1 > first.i2 and second.i1 < second.i2
    assert abs(first.vbg - second.vbg) > 0.01


def test_swapped_emitter_ratio_has_no_working_point(ideal):
    with pytest.raises(model.ModelError):
        model.solve(replace(DESIGN, q1_units=8, q2_units=1), ideal, 27.0)


def test_offset_enters_with_the_loop_gain(ideal):
    """dVBG/dVOS = -(1 + re/R)(R + R3 + re)/R3 for ideal PNPs and equal legs."""
    offset = 1e-4
    base = model.solve(DESIGN, ideal, 27.0)
    shifted = model.solve(DESIGN, model.parameters_from(ideal_data(offset=offset)), 27.0)
    r, r3 = 19 * UNIT + TRIM, 2 * UNIT
    re = model.thermal_voltage(27.0) / base.i1
    slope = -(1 + re / r) * (r + r3 + re) / r3
    assert shifted.a - shifted.b == pytest.approx(offset, abs=1e-9)
    assert (shifted.vbg - base.vbg) / offset == pytest.approx(slope, rel=5e-3)


def test_real_design_counts():
    design = model.design_of(ROOT)
    assert (design.r1_units, design.r1_trims, design.r3_units) == (20, 2, 2)
    assert (design.r2_units, design.r2_trims, design.rp_units) == (20, 2, 20)
    assert (design.string_bottom_units, design.string_top_units) == (52, 1)
    assert (design.q1_units, design.q2_units) == (1, 8)


# Mismatch and noise
def test_budget_adds_in_power(ideal):
    sigmas = model.Mismatch(10, "test", offset=1e-3, dvbe=0.0, r1=0.0, r2=0.0, r3=0.0, rp=0.0, string=0.0)
    laws = replace(ideal, mismatch=sigmas)
    result = model.budget(DESIGN, laws, 27.0)
    assert result.total == pytest.approx(abs(result.sensitivity["offset"]) * 1e-3)
    assert result.sigma["r3"] == 0.0


def test_samples_spread_as_the_budget(ideal):
    sigmas = model.Mismatch(10, "test", offset=0.5e-3, dvbe=0.2e-3, r1=1e-3, r2=1e-3, r3=2e-3, rp=1e-3,
                            string=1e-3)
    laws = replace(ideal, mismatch=sigmas)
    values = model.sample(SCALED, laws, 27.0, 2000, seed=3)
    assert np.std(values, ddof=1) == pytest.approx(model.budget(SCALED, laws, 27.0).total, rel=0.08)


def test_amplifier_noise_through_the_loop():
    laws = model.parameters_from(ideal_data(noise=True))
    result, beta = model.noise(DESIGN, laws, 27.0)
    point = model.solve(DESIGN, laws, 27.0)
    vt = model.thermal_voltage(27.0)
    re = vt / point.i1
    r = 19 * UNIT + TRIM
    expected_beta = (2 * UNIT + re) / (r + 2 * UNIT + re) - re / (r + re)
    assert beta == pytest.approx(expected_beta, rel=2e-3)
    assert result.density["amplifier"][0] == pytest.approx(100e-9 / expected_beta * RATIO, rel=3e-3)
    flat = math.sqrt(sum(result.density[name][0] ** 2 for name in result.density))
    assert result.rms() == pytest.approx(flat * math.sqrt(100e3 - 10), rel=1e-6)


# Parameter files
def test_missing_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load(CASES / "no_such_parameters.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load(CASES / "model_garbled.json")


def test_parameter_file_without_a_section_fails(tmp_path):
    data = ideal_data()
    del data["amplifier"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_parameter_table_of_wrong_shape_fails():
    data = ideal_data()
    data["pnp"]["vbe"] = data["pnp"]["vbe"][:-1]
    with pytest.raises(model.ModelError):
        model.parameters_from(data)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_data()))
    assert model.solve(DESIGN, model.load(path), 27.0).vbg == pytest.approx(closed_form(DESIGN)[0], abs=2e-6)


# Trim on the model
CURVE = [-40.0, -10.0, 27.0, 45.0, 70.0, 100.0, 125.0]


def ideal_step(celsius=27.0):
    return closed_form(DESIGN, celsius)[0] * FINE / (52 * UNIT + 127 * FINE + UNIT + SEGMENT)


def ideal_code_vref(code, celsius):
    total = 52 * UNIT + 127 * FINE + UNIT + SEGMENT
    return closed_form(DESIGN, celsius)[0] * (52 * UNIT + (code + 64) * FINE) / total


def test_trim_finds_the_nearest_code_and_its_curve(ideal):
    target = ideal_code_vref(0, 27.0) + 7.2 * ideal_step()
    nominal = ideal_code_vref(7, 27.0)
    result = model.trim_die(DESIGN, ideal, target, CURVE, nominal=nominal)
    cold = nominal - ideal_code_vref(7, -40.0)
    hot = ideal_code_vref(7, 125.0) - nominal
    assert result.code == 7
    assert result.untrimmed == pytest.approx(ideal_code_vref(0, 27.0), abs=2e-6)
    assert cold == pytest.approx(8.2e-3, abs=0.2e-3) and hot == pytest.approx(7.8e-3, abs=0.2e-3)
    assert result.worst_celsius == -40.0
    assert result.error == pytest.approx(cold, abs=4e-6)


def test_trim_picks_the_worst_end_in_both_orders(ideal):
    target = ideal_code_vref(0, 27.0) + 7.2 * ideal_step()
    for shift, end in ((0.0, -40.0), (-1e-3, 125.0)):
        nominal = ideal_code_vref(7, 27.0) + shift
        expected = abs(ideal_code_vref(7, end) - nominal)
        for order in (1, -1):
            result = model.trim_die(DESIGN, ideal, target, CURVE[::order], nominal=nominal)
            assert result.worst_celsius == end
            assert result.error == pytest.approx(expected, abs=4e-6)
            assert list(result.temperatures) == CURVE[::order]


def test_trim_takes_up_the_offset_of_each_sign(ideal):
    target = ideal_code_vref(0, 27.0) + 7.2 * ideal_step()
    slope = model.sensitivities(DESIGN, ideal, 27.0)["offset"]
    for offset, code in ((1e-3, 18), (-1e-3, -4)):
        die = replace(model.NOMINAL, offset=offset)
        result = model.trim_die(DESIGN, ideal, target, CURVE, deviation=die)
        assert result.untrimmed - ideal_code_vref(0, 27.0) == pytest.approx(slope * offset, rel=0.02)
        assert result.code == code
        assert abs(result.vref[CURVE.index(27.0)] - target) < 0.5 * ideal_step()


def test_trim_with_a_poor_guess_reaches_the_same_code(ideal):
    target = ideal_code_vref(0, 27.0) + 30.2 * ideal_step()
    assert model.trim_die(DESIGN, ideal, target, CURVE, step=0.5e-3).code == 30
    assert model.trim_die(DESIGN, ideal, target, CURVE, step=2e-3).code == 30


@pytest.mark.parametrize("temperatures", [[27.0], [27.0, float("nan")], ["cold", "hot"], [[27.0, 45.0]]])
def test_trim_with_a_garbled_curve_fails(ideal, temperatures):
    with pytest.raises(model.ModelError):
        model.trim_die(DESIGN, ideal, 1.11, temperatures)


def test_trim_outside_the_laws_fails(ideal):
    with pytest.raises(model.ModelError):
        model.trim_die(DESIGN, ideal, float("nan"), CURVE)
    with pytest.raises(model.ModelError):
        model.trim_die(DESIGN, ideal, 1.11, [-55.0, 27.0])


def test_dice_follow_the_block_sigmas(ideal):
    sigmas = model.Mismatch(10, "test", offset=1e-3, dvbe=0.0, r1=2e-3, r2=0.0, r3=0.0, rp=0.0, string=0.0)
    laws = replace(ideal, mismatch=sigmas)
    drawn = model.dice(laws, 4000, seed=5)
    offsets = np.array([die.offset for die in drawn])
    r1 = np.array([die.r1 for die in drawn])
    assert len(drawn) == 4000
    assert np.std(offsets, ddof=1) == pytest.approx(1e-3, rel=0.05)
    assert np.std(r1, ddof=1) == pytest.approx(2e-3, rel=0.05)
    assert all(die.r3 == 0.0 and die.dvbe == 0.0 for die in drawn)
    assert model.dice(laws, 3, seed=5) == drawn[:3]
    with pytest.raises(model.ModelError):
        model.dice(ideal, 10)


# Mismatch over temperature
DRIFT_TEMPERATURES = [-40.0, 27.0, 125.0]


def drifting_data(samples=40):
    """Block samples whose offset at 125 C is twice, and at -40 C minus, its value at 27 C; the rest zero."""
    data = ideal_data()
    offsets = np.linspace(-1e-3, 1e-3, samples)
    profile = np.array([-1.0, 1.0, 2.0])
    zero = np.zeros((samples, 3)).tolist()
    data["mismatch"] = {"samples": samples, "source": "test", "offset": float(np.std(offsets, ddof=1)),
                        "dvbe": 0.0, "r1": 0.0, "r2": 0.0, "r3": 0.0, "rp": 0.0, "string": 0.0,
                        "temperatures": DRIFT_TEMPERATURES,
                        "deviations": {name: zero for name in model.CONTRIBUTORS}}
    data["mismatch"]["deviations"]["offset"] = np.outer(offsets, profile).tolist()
    return data


def test_die_is_linear_between_its_temperatures():
    values = np.zeros((3, len(model.CONTRIBUTORS)))
    values[:, 0] = [-1e-3, 1e-3, 2e-3]
    values[:, 4] = [0.0, 0.0, 4e-3]
    die = model.Die(np.array(DRIFT_TEMPERATURES), values)
    assert die.at(27.0).offset == pytest.approx(1e-3, abs=1e-15)
    assert die.at(-6.5).offset == pytest.approx(0.0, abs=1e-15)
    assert die.at(76.0).offset == pytest.approx(1.5e-3, abs=1e-15)
    assert die.at(76.0).r3 == pytest.approx(2e-3, abs=1e-15)
    with pytest.raises(model.ModelError):
        die.at(130.0)


def test_dice_keep_the_samples_drift():
    laws = model.parameters_from(drifting_data())
    drawn = model.dice(laws, 3000, seed=2)
    cold = np.array([die.at(-40.0).offset for die in drawn])
    typical = np.array([die.at(27.0).offset for die in drawn])
    hot = np.array([die.at(125.0).offset for die in drawn])
    assert np.allclose(hot, 2 * typical, atol=1e-15) and np.allclose(cold, -typical, atol=1e-15)
    assert np.std(typical, ddof=1) == pytest.approx(laws.mismatch.offset, rel=0.05)
    assert all(die.at(70.0).r3 == 0.0 for die in drawn[:10])


def test_a_drifting_die_is_solved_at_each_temperature(ideal):
    die = model.Die(np.array(DRIFT_TEMPERATURES), np.outer([0.0, 1e-3, 1e-3], np.eye(7)[0]))
    assert model.solve(DESIGN, ideal, 27.0, die).vref == \
        pytest.approx(model.solve(DESIGN, ideal, 27.0, replace(model.NOMINAL, offset=1e-3)).vref, abs=1e-12)
    assert model.solve(DESIGN, ideal, -40.0, die).vref == \
        pytest.approx(model.solve(DESIGN, ideal, -40.0).vref, abs=1e-12)


def test_trim_of_a_drifting_die_in_both_directions(ideal):
    """A die with no offset at 27 C trims to the nominal code, and its drift moves only the far end."""
    target = ideal_code_vref(0, 27.0) + 7.2 * ideal_step()
    nominal = ideal_code_vref(7, 27.0)
    cold = nominal - ideal_code_vref(7, -40.0)
    slope = model.sensitivities(DESIGN, ideal, 125.0)["offset"]
    for drift, end in ((0.5e-3, -40.0), (-0.5e-3, 125.0)):
        values = np.zeros((3, len(model.CONTRIBUTORS)))
        values[2, 0] = drift
        die = model.Die(np.array(DRIFT_TEMPERATURES), values)
        result = model.trim_die(DESIGN, ideal, target, CURVE, deviation=die, nominal=nominal)
        hot = ideal_code_vref(7, 125.0) + slope * drift - nominal
        assert result.code == 7
        assert result.worst_celsius == end
        assert result.error == pytest.approx(max(cold, abs(hot)), rel=0.01)
    assert abs(slope * 0.5e-3) > 5e-3


def test_parameter_file_with_drift_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(drifting_data(samples=5)))
    laws = model.load(path)
    assert laws.mismatch.deviations.shape == (5, 3, len(model.CONTRIBUTORS))
    assert laws.mismatch.deviations[4, 2, 0] == pytest.approx(2e-3)
    assert list(laws.mismatch.temperatures) == DRIFT_TEMPERATURES
    assert model.solve(DESIGN, laws, 27.0).vbg == pytest.approx(closed_form(DESIGN)[0], abs=2e-6)


@pytest.mark.parametrize("garble", ["short", "samples", "temperatures", "missing"])
def test_garbled_drift_fails(garble):
    data = drifting_data(samples=5)
    section = data["mismatch"]
    if garble == "short":
        section["deviations"]["r2"] = section["deviations"]["r2"][:-1]
    elif garble == "samples":
        section["samples"] = 6
    elif garble == "temperatures":
        section["temperatures"] = [27.0, -40.0, 125.0]
    else:
        del section["deviations"]["dvbe"]
    with pytest.raises(model.ModelError):
        model.parameters_from(data)


# Current output
CURRENT = model.CurrentDesign(rf_units=13, rx_units=27, unit_length=120.6, mp_units=9, fixed_units=15,
                              coarse_units=(1, 2, 4), feed_units=1, divider_units=8, fine_units=(1, 2, 4),
                              reference_units=2, output_units=1)


def test_current_weights_follow_the_counts():
    """SUM = (113 + code + 32) u/8 with u = I/9, and each output takes half of SUM."""
    for code in (-32, -1, 0, 1, 31):
        assert CURRENT.weight(code) == pytest.approx((145 + code) / 144, rel=1e-12)
    weights = np.array([CURRENT.weight(code) for code in range(-32, 32)])
    steps = np.diff(weights) / weights[:-1]
    assert np.all(steps > 0.0057) and np.all(steps < 0.0089)
    with pytest.raises(model.trim.TrimError):
        CURRENT.weight(32)


def test_real_current_design_counts():
    assert model.current_design_of(ROOT) == CURRENT


def test_ideal_vtoi_sums_its_two_terms(ideal):
    data = ideal_data()
    data["current"] = {"temperatures": TEMPERATURES.tolist(), "unit_ohm": [100e3] * TEMPERATURES.size}
    laws = model.parameters_from(data)
    point = model.solve(DESIGN, laws, 27.0)
    expected = point.vbg / 1.3e6 + (point.vbg - point.a) / 2.7e6
    assert model.vtoi_current(DESIGN, CURRENT, laws, 27.0) == pytest.approx(expected, rel=1e-12)
    codes = model.ibias_codes(DESIGN, CURRENT, laws, 27.0)
    assert codes.size == 64 and codes[32] == pytest.approx(expected * 145 / 144, rel=1e-12)
    curve = model.ibias_curve(DESIGN, CURRENT, laws, [-40.0, 27.0, 125.0])
    assert curve[1] == pytest.approx(codes[32], rel=1e-12)


def test_current_without_its_resistor_run_fails(ideal):
    with pytest.raises(model.ModelError):
        model.vtoi_current(DESIGN, CURRENT, ideal, 27.0)
