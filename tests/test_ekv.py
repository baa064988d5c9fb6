# EKV relation tests
import math

import numpy as np
import pytest

from troic import ekv


def test_thermal_voltage_at_27_celsius():
    # Work out kT/q at 300.15 K: 8.617333e-5 V/K x 300.15 K.
    assert ekv.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)


def test_normalized_gm_at_known_points():
    # 2/(1 + sqrt(1 + 4 IC)) is 1/2 at IC = 2 and 2/(1 + sqrt 2) at IC = 1/4.
    assert ekv.normalized_gm(2.0) == pytest.approx(0.5, rel=1e-12)
    assert ekv.normalized_gm(0.25) == pytest.approx(2 / (1 + math.sqrt(2)), rel=1e-12)
    assert ekv.normalized_gm(1e-6) == pytest.approx(1.0, rel=1e-5)


def test_velocity_saturation_term_vanishes_and_limits():
    ic = np.array([0.01, 0.3, 3.0, 30.0])
    assert np.allclose(ekv.normalized_gm(ic, 1e-12), ekv.normalized_gm(ic), rtol=1e-9)
    # Deep in strong inversion gm·n·UT/ID tends to 1/(λc·IC).
    assert float(ekv.normalized_gm(1e6, 0.5)) == pytest.approx(1 / (0.5 * 1e6), rel=0.01)
    # A positive λc only lowers gm/ID.
    assert np.all(ekv.normalized_gm(ic, 0.2) < ekv.normalized_gm(ic))


def test_gm_over_id_scales_with_n_and_temperature():
    assert ekv.gm_over_id(1e-6, 1.25, 27) == pytest.approx(1 / (1.25 * 0.0258649), rel=1e-4)
    assert ekv.gm_over_id(2.0, 1.0, 27) == pytest.approx(0.5 / 0.0258649, rel=1e-4)


def test_pinch_off_voltage():
    # VP = 0 at IC = ln²2, and VP ≈ UT·ln(IC) in weak inversion.
    assert float(ekv.pinch_off_voltage(ekv.VT0_IC, 27)) == pytest.approx(0.0, abs=1e-12)
    ut = ekv.thermal_voltage(27)
    assert float(ekv.pinch_off_voltage(1e-6, 27)) == pytest.approx(ut * math.log(1e-6), rel=1e-3)


def test_saturation_voltage():
    ut = ekv.thermal_voltage(27)
    assert float(ekv.saturation_voltage(0.0, 27)) == pytest.approx(4 * ut)
    assert float(ekv.saturation_voltage(2.0, 27)) == pytest.approx(6 * ut)


@pytest.mark.parametrize("lambda_c", [0.0, 0.1, 2.0])
def test_slopes_of_normalized_gm_against_finite_differences(lambda_c):
    ic = np.array([0.01, 0.3, 1.0, 7.0, 30.0])
    slopes = ekv.normalized_gm_slopes(ic, lambda_c)
    step = 1e-6
    log_ic = (np.log(ekv.normalized_gm(ic * math.exp(step), lambda_c)) -
              np.log(ekv.normalized_gm(ic * math.exp(-step), lambda_c))) / (2 * step)
    lower = max(lambda_c - step, 0.0)
    velocity = (np.log(ekv.normalized_gm(ic, lambda_c + step)) - np.log(ekv.normalized_gm(ic, lower))) / (
        lambda_c + step - lower)
    assert slopes["log_ic"] == pytest.approx(log_ic, rel=1e-5, abs=1e-9)
    assert slopes["lambda_c"] == pytest.approx(velocity, rel=1e-4, abs=1e-7)


def test_slope_of_normalized_gm_in_weak_and_strong_inversion():
    # log g falls with slope 0 deep in weak inversion and -1/2 deep in strong inversion
    slopes = ekv.normalized_gm_slopes(np.array([1e-6, 1e8]))
    assert slopes["log_ic"] == pytest.approx([0.0, -0.5], abs=1e-3)
