# EKV relations
#
# The long-channel EKV model in saturation as the doctoral thesis on the
# 1 V, 434 MHz transceiver uses it (chapter 3, equation 3.8, and chapter 4,
# equation 4.1), with the velocity-saturation term of the simplified charge
# model. Currents are in amperes, voltages in volts, temperatures in °C.
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
VT0_IC = math.log(2.0) ** 2     # IC at VP = 0, where VT0 is read


def thermal_voltage(temp):
    """UT = kT/q at a temperature in °C."""
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


def normalized_gm(ic, lambda_c=0.0):
    """gm·n·UT/ID at an inversion coefficient; 2/(1 + sqrt(1 + 4·IC)) when λc = 0."""
    ic = np.asarray(ic, dtype=float)
    root = np.sqrt((lambda_c * ic + 1.0) ** 2 + 4.0 * ic)
    # Write the λc = 0 limit in the form that stays exact at small IC.
    return np.where(lambda_c > 0.0,
                    (root - 1.0) / np.maximum(ic * (lambda_c * (lambda_c * ic + 1.0) + 2.0), 1e-300),
                    2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic)))


def normalized_gm_slopes(ic, lambda_c=0.0):
    """Slopes of log(normalized_gm): d/d(log IC) as "log_ic" and d/dλc as "lambda_c"."""
    ic = np.asarray(ic, dtype=float)
    linear = lambda_c * ic + 1.0
    root = np.sqrt(linear ** 2 + 4.0 * ic)
    below = ic * (lambda_c * linear + 2.0)
    # Write root − 1 as (root² − 1)/(root + 1), which stays exact at small IC.
    above = (linear ** 2 - 1.0 + 4.0 * ic) / (root + 1.0)
    return {"log_ic": ic * ((lambda_c * linear + 2.0) / root / above - (lambda_c * (linear + lambda_c * ic) + 2.0) / below),
            "lambda_c": linear * ic / root / above - (2.0 * lambda_c * ic + 1.0) / (lambda_c * linear + 2.0)}


def gm_over_id(ic, n, temp, lambda_c=0.0):
    """gm/ID in 1/V."""
    return normalized_gm(ic, lambda_c) / (n * thermal_voltage(temp))


def pinch_off_voltage(ic, temp):
    """Pinch-off voltage VP for an IC, from IC = ln²(1 + exp(VP/2UT))."""
    ic = np.asarray(ic, dtype=float)
    return 2.0 * thermal_voltage(temp) * np.log(np.expm1(np.sqrt(ic)))


def saturation_voltage(ic, temp):
    """VDSsat = UT·(2·sqrt(IC + 0.25) + 3): 4·UT in weak inversion, growing in strong."""
    return thermal_voltage(temp) * (2.0 * np.sqrt(np.asarray(ic, dtype=float) + 0.25) + 3.0)
