# Class-AB conduction angle
#
# The truncated-sinusoid output current of the doctoral thesis on the 1 V,
# 434 MHz transceiver, section 6.2.1: the waveform of equation 6.2, its mean
# and fundamental (equations 6.4 and 6.5), the efficiency and output power
# (equations 6.6 and 6.7), and an FFT of the sampled waveform that checks the
# two ratios. Θ is the half conduction angle in radians.
import math
import re

import numpy as np

FFT_POINTS = 4096
FFT_TOLERANCE = 1e-4    # of IDmax, on each ratio
SMALL_ANGLE = 1e-2      # rad
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?([av])?$", re.IGNORECASE)


class ClassAbError(ValueError):
    """A request outside what the class-AB model can answer."""


def parse_value(text, label="value"):
    """Read a number with an optional SPICE suffix (60u, 1.2, 3meg) and an optional unit A or V (60uA)."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise ClassAbError("%s %r is not a number" % (label, text))
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ClassAbError("%s %r is not a finite number" % (label, text))
    return value


def check_theta(theta):
    # Refuse a half conduction angle outside (0, π].
    if not (isinstance(theta, (int, float)) and math.isfinite(theta) and 0.0 < theta <= math.pi):
        raise ClassAbError("the half conduction angle %r rad is outside (0, π]" % (theta,))
    return float(theta)


def ratios(theta):
    """ID0/IDmax and ID1/IDmax, equations 6.4 and 6.5."""
    theta = check_theta(theta)
    # Write 1 − cos Θ as 2·sin²(Θ/2), and take the numerators' series at small
    # Θ, where both differences cancel to Θ³ in floating point.
    below = 2.0 * math.sin(theta / 2.0) ** 2
    if theta < SMALL_ANGLE:
        square = theta * theta
        mean_top = theta ** 3 * (1.0 / 3.0 - square / 30.0 + square * square / 840.0)
        fundamental_top = (2.0 * theta) ** 3 * (1.0 / 6.0 - 4.0 * square / 120.0 + 16.0 * square * square / 5040.0)
    else:
        mean_top = math.sin(theta) - theta * math.cos(theta)
        fundamental_top = 2.0 * theta - math.sin(2.0 * theta)
    return mean_top / (math.pi * below), fundamental_top / (2.0 * math.pi * below)


def crossing_ratio(theta):
    """Current at the output's zero crossing over IDmax, IDmax·(−cos Θ)/(1 − cos Θ), or 0 when Θ < π/2."""
    theta = check_theta(theta)
    return max(-math.cos(theta), 0.0) / (2.0 * math.sin(theta / 2.0) ** 2)


def efficiency(theta):
    """Largest drain efficiency Pout/P = ID1/(2·ID0), equation 6.6."""
    mean, fundamental = ratios(theta)
    return fundamental / (2.0 * mean)


def output_power(theta, peak, vdd):
    """Largest output power VDD·ID1/2 in W for a load that swings to VDD, equation 6.7."""
    return vdd * ratios(theta)[1] * check_peak(peak) / 2.0


def check_peak(peak):
    # Refuse a peak current that is not positive.
    if not (isinstance(peak, (int, float)) and math.isfinite(peak) and peak > 0.0):
        raise ClassAbError("the peak current must be positive, not %g A" % (peak,))
    return float(peak)


def theta_for_ratio(ratio):
    """Θ = arccos(−1/(r − 1)) for a ratio r of peak to quiescent current.

    r = 2 gives Θ = π (class A). Below 2 no conduction angle fits, because
    a truncated sinusoid idles at half its peak at most.
    """
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio)) or ratio <= 1.0:
        raise ClassAbError("the peak-to-quiescent ratio must exceed 1, not %r" % (ratio,))
    if ratio < 2.0:
        raise ClassAbError("a peak-to-quiescent ratio of %g is under 2, which no conduction angle gives" % ratio)
    return math.acos(-1.0 / (ratio - 1.0))


def currents_for_peak(peak, theta):
    """IDmax, ID0, ID1 and the quiescent current of each output device for a peak load current.

    At the peak of the output one device carries IDmax and the other is off,
    so IDmax is the peak load current.
    """
    peak = check_peak(peak)
    mean, fundamental = ratios(theta)
    return {"idmax": peak, "id0": mean * peak, "id1": fundamental * peak, "iq": crossing_ratio(theta) * peak}


def waveform(theta, points=FFT_POINTS):
    """The current of equation 6.2 over IDmax, sampled over one period from ωt = 0."""
    theta = check_theta(theta)
    phase = 2.0 * math.pi * np.arange(points) / points
    phase = np.where(phase > math.pi, phase - 2.0 * math.pi, phase)
    # Write cos φ − cos Θ as a product, which stays exact at small angles.
    above = 2.0 * np.sin((theta + phase) / 2.0) * np.sin((theta - phase) / 2.0)
    return np.where(np.abs(phase) < theta, above / (2.0 * math.sin(theta / 2.0) ** 2), 0.0)


def fft_ratios(theta, points=FFT_POINTS):
    """ID0/IDmax and ID1/IDmax from an FFT of the sampled waveform."""
    spectrum = np.fft.rfft(waveform(theta, points)) / points
    return float(spectrum[0].real), float(2.0 * abs(spectrum[1]))


def compare(equation, transform, tolerance=FFT_TOLERANCE):
    """True when an equation's ratio and the FFT's agree within the tolerance."""
    if not (math.isfinite(equation) and math.isfinite(transform)):
        return False
    return abs(equation - transform) <= tolerance


def study(theta, peak, vdd):
    """Every figure of `troic classab`, with the FFT check of both ratios."""
    mean, fundamental = ratios(theta)
    fft_mean, fft_fundamental = fft_ratios(theta)
    currents = currents_for_peak(peak, theta)
    return {
        "theta": theta, "peak": currents["idmax"], "vdd": vdd,
        "mean": mean, "fundamental": fundamental, "fft_mean": fft_mean, "fft_fundamental": fft_fundamental,
        "crossing": crossing_ratio(theta), "efficiency": efficiency(theta),
        "power": output_power(theta, peak, vdd), "currents": currents,
        "passed": compare(mean, fft_mean) and compare(fundamental, fft_fundamental),
    }


def report(result, say=print):
    # Print the study as a table.
    theta, peak = result["theta"], result["peak"]
    say("classab: Θ = %.4f rad (%.2f°), IDmax = %.4g uA, VDD = %g V" % (theta, math.degrees(theta), peak * 1e6,
                                                                     result["vdd"]))
    say("%-26s %-9s %12s %12s %12s" % ("quantity", "equation", "value", "FFT", "difference"))
    for label, equation, value, transform in (("ID0/IDmax", "6.4", result["mean"], result["fft_mean"]),
                                              ("ID1/IDmax", "6.5", result["fundamental"],
                                               result["fft_fundamental"])):
        say("%-26s %-9s %12.6f %12.6f %+12.2e" % (label, equation, value, transform, value - transform))
    currents = result["currents"]
    rows = (("ID0", "6.4", "%.4g uA" % (currents["id0"] * 1e6)),
            ("ID1", "6.5", "%.4g uA" % (currents["id1"] * 1e6)),
            ("I at zero crossing", "", "%.4g uA" % (currents["iq"] * 1e6)),
            ("I at zero crossing/IDmax", "", "%.6f" % result["crossing"]),
            ("IDmax/I at zero crossing", "", ("%.4g" % (1.0 / result["crossing"])) if result["crossing"] > 0 else "none"),
            ("efficiency", "6.6", "%.4f" % result["efficiency"]),
            ("output power", "6.7", "%.4g uW" % (result["power"] * 1e6)))
    for label, equation, value in rows:
        say("%-26s %-9s %12s" % (label, equation, value))
    say("classab: FFT check of %d points, tolerance %g of IDmax: %s"
        % (FFT_POINTS, FFT_TOLERANCE, "PASS" if result["passed"] else "FAIL"))
