# =============================================================================
# test_model.py  Model of errors and noise on known cores
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from numbat_vref import model

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.json"
GARBLED = CASES / "model_garbled.json"
SHORT = CASES / "model_short_r2.json"

R0 = 36e3
R1 = 243e3
R2 = 139.5e3
SATURATION = 1e-18
GAP = 1.12


# -----------------------------------------------------------------------------
# cases
# -----------------------------------------------------------------------------

def saturation_current(temps):
    ratio = (np.asarray(temps) + model.KELVIN) / 300.15
    return SATURATION * ratio**3 * np.exp(GAP / model.thermal_voltage(27.0) * (1 - 1 / ratio))


def ideal_case():
    """Exponential units (n = 1), equal and flat resistors, no mirror, buffer or start-up term."""
    temps = np.arange(-40.0, 126.0, 5.0)
    currents = np.array([0.1, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4]) * 1e-6
    vbe = model.thermal_voltage(temps)[None, :] * np.log(currents[:, None] / saturation_current(temps)[None, :])
    grid = [-40.0, 27.0, 125.0]
    return {
        "corner": "ideal", "temp_cal": 27.0, "temps": temps.tolist(),
        "npn": {"currents": currents.tolist(), "vbe": np.repeat(vbe[:, :, None], 9, axis=2).tolist()},
        "resistors": {"r0": [R0] * len(temps), "r1a": [R1] * len(temps),
                      "r1b": [R1] * len(temps), "r2": [R2] * len(temps)},
        "core": {"temps": grid, "mirror_m2": [0.0] * 3, "mirror_m3": [0.0] * 3,
                 "qs_current": [0.0] * 3, "buffer_offset": [0.0] * 3, "mirror_gm": [1.5e-5] * 3},
        "amplifier": {"temps": grid, "code32": [0.375e-3] * 3, "trim0": [-15.75e-3] * 3,
                      "trim63": [15.75e-3] * 3},
        "comparator_offset": 0.0,
    }


@pytest.fixture(scope="module")
def ideal():
    CASES.mkdir(exist_ok=True)
    text = json.dumps(ideal_case())
    IDEAL.write_text(text)
    GARBLED.write_text(text[: len(text) // 3])
    short = ideal_case()
    short["resistors"]["r2"] = short["resistors"]["r2"][:-1]
    SHORT.write_text(json.dumps(short))
    return model.load(IDEAL)


def expected_output(temps, error=0.0):
    """Ideal core with E = va - vb, by fixed-point steps on I_Q1:

        E + (I_Q1 + E/R1)·R0 = VT·ln(8·I_Q1 / (I_Q1 + E/R1))
    """
    vt = model.thermal_voltage(temps)
    i_q1 = vt * math.log(8) / R0
    for _ in range(200):
        i_q1 = (vt * np.log(8 * i_q1 / (i_q1 + error / R1)) - error) / R0 - error / R1
    va = vt * np.log(i_q1 / saturation_current(temps))
    return R2 * (va / R1 + i_q1)


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_ideal_core_is_the_bandgap_equation(ideal):
    vt = model.thermal_voltage(ideal.temps)
    vbe1 = vt * np.log(vt * math.log(8) / R0 / saturation_current(ideal.temps))
    equation = (R2 / R1) * (vbe1 + (R1 / R0) * vt * math.log(8))
    solved = model.period_mean(ideal.unit, ideal.core, 0.0)
    assert np.max(np.abs(solved - equation)) < 1e-6
    assert np.max(np.abs(ideal.ideal() - equation)) < 1e-6


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_amplifier_error_sign_and_gain(ideal, error):
    solved = model.period_mean(ideal.unit, ideal.core, error)
    assert np.max(np.abs(solved - expected_output(ideal.temps, error))) < 1e-6
    shift = solved - model.period_mean(ideal.unit, ideal.core, 0.0)
    assert np.all(np.sign(shift) == -np.sign(error))
    assert np.all(np.abs(shift) > 3 * abs(error))


def test_output_mirror_scales_the_output(ideal):
    base = model.period_mean(ideal.unit, ideal.core, 0.0)
    moved = ideal.core.replace(m3=ideal.core.m3 + 0.01)
    assert np.max(np.abs(model.period_mean(ideal.unit, moved, 0.0) / base - 1.01)) < 1e-9


def test_dem_cancels_the_first_order(ideal):
    area = np.array([0.1, -0.1, 0.05, -0.05, 0.0, 0.02, -0.02, 0.08, -0.08])
    static = model.solve_state(ideal.unit, ideal.core.replace(area=area), 0, 0.0)["vout"]
    mean = model.period_mean(ideal.unit, ideal.core.replace(area=area), 0.0)
    base = model.period_mean(ideal.unit, ideal.core, 0.0)
    assert np.max(np.abs(static - base)) > 10 * np.max(np.abs(mean - base))


# -----------------------------------------------------------------------------
# calibration
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sense", [1.0, -1.0])
@pytest.mark.parametrize("offset_mv", [-14.0, -3.3, 0.0, 0.26, 7.9, 15.2])
def test_successive_approximation_lands_within_one_step(sense, offset_mv):
    step = 0.5e-3 * sense
    residue = lambda code: offset_mv * 1e-3 + 0.25e-3 * sense + step * (code - 32)
    code = int(model.successive_approximation(residue, np.sign(step)))
    assert 0 <= code <= 63
    assert -abs(step) < residue(code) * sense <= 0


def test_calibration_of_the_ideal_core(ideal):
    assert ideal.calibrate() == 31
    assert ideal.residual() == pytest.approx(-0.125e-3, abs=1e-9)
    assert ideal.calibrate(offset=5e-3) == 21


@pytest.mark.parametrize("offset_mv", [-14.0, -3.3, 0.0, 0.26, 0.49, 7.9, 15.2])
def test_residue_after_calibration_is_centred(ideal, offset_mv):
    code = ideal.calibrate(offset=offset_mv * 1e-3)
    step = ideal.trim_step[ideal.cal_index]
    residue = ideal.error(code)[ideal.cal_index] + offset_mv * 1e-3
    assert abs(residue) <= abs(step) / 2 + 1e-12


def test_largest_difference_in_both_orders():
    temps = np.array([-40.0, 27.0, 125.0])
    first = np.array([0.600, 0.601, 0.598])
    second = np.array([0.601, 0.601, 0.6005])
    assert model.largest_difference(temps, first, second) == pytest.approx((2.5e-3, 125.0))
    assert model.largest_difference(temps, second, first) == pytest.approx((2.5e-3, 125.0))
    assert model.largest_difference(temps[::-1], first[::-1], second[::-1]) == pytest.approx((2.5e-3, 125.0))


# -----------------------------------------------------------------------------
# parameter files
# -----------------------------------------------------------------------------

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file(ideal):
    with pytest.raises(model.ModelError, match="not a JSON parameter file"):
        model.load(GARBLED)


def test_short_table(ideal):
    with pytest.raises(model.ModelError, match="resistors.r2"):
        model.load(SHORT)


def test_parameters_survive_a_round_trip(ideal, tmp_path):
    path = tmp_path / "again.json"
    path.write_text(ideal.parameters.to_json())
    again = model.load(path)
    assert np.array_equal(again.parameters.vbe, ideal.parameters.vbe)
    assert again.calibrate() == ideal.calibrate()


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def test_dies_without_spread_are_the_nominal_die(ideal):
    from numbat_vref import montecarlo
    spread = montecarlo.Spread(unit_area=0.0, r0=0.0, r1b=0.0, r2=0.0, mirror_m2=0.0,
                               mirror_m3=0.0, buffer_offset=0.0, amplifier=0.0)
    dies = montecarlo.run(ideal, spread, 5)
    code, nominal = ideal.after_calibration()
    index = np.flatnonzero(np.isin(ideal.temps, dies.temps))
    assert np.all(dies.codes == code)
    assert np.max(np.abs(dies.outputs - nominal[index])) < 1e-9


def test_amplifier_spread_is_calibrated_out(ideal):
    from numbat_vref import montecarlo
    spread = montecarlo.Spread(unit_area=0.0, r0=0.0, r1b=0.0, r2=0.0, mirror_m2=0.0,
                               mirror_m3=0.0, buffer_offset=0.0, amplifier=5e-3)
    dies = montecarlo.run(ideal, spread, 400)
    assert np.ptp(dies.codes) > 20
    spread_mv = np.ptp(dies.outputs.mean(axis=1)) * 1e3
    assert spread_mv < 2 * 5.3 * 0.5


def test_too_few_samples_for_a_spread(ideal):
    from numbat_vref import montecarlo
    with pytest.raises(model.ModelError, match="three or more"):
        montecarlo.spread_from_samples([ideal, ideal])
