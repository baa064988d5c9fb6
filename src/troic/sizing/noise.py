# Noise by hand
#
# Works out the input-referred thermal noise of the bb_buffer follower at
# mid-supply from the currents, IC and gm that `troic size` predicts, and
# reads the figures that the noise bench prints. The noise bench's test holds
# the bench's density at 100 kHz to this hand calculation.
import json
import math
import re
from pathlib import Path

from troic import ekv
from troic.device import Device

# The input pairs and the summing devices whose drain noise reaches the output whole
PAIRS = ("MP1", "MP2", "MN1", "MN2")
SUMMING = ("MP3", "MP4", "MN3", "MN4")
DEVICES = PAIRS + SUMMING
# The devices whose gm turns the input voltage into the output branch's current
INPUT = ("MP1", "MN1")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LONGEST = 10e-6     # the fit's longest device, m
# What the noise bench prints
FIGURES = ("en_1k_nv", "en_100k_nv", "vn_rms_uv", "fc_khz")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoiseError(ValueError):
    """A noise figure that cannot be worked out or read."""


def excess_factor(ic):
    """Γ of the drain noise 4kT·n·Γ·gm: 1/2 in weak inversion, 2/3 in strong inversion."""
    if not (math.isfinite(ic) and ic >= 0):
        raise NoiseError("IC = %r is no inversion coefficient" % ic)
    return (0.5 + 2.0 / 3.0 * ic) / (1.0 + ic)


def drain_noise(ic, gm, slope, temp):
    """Thermal drain-current noise 4kT·n·Γ·gm of one device, in A²/Hz, at a temperature in °C."""
    if not (math.isfinite(gm) and gm > 0):
        raise NoiseError("gm = %r is no transconductance" % gm)
    if not (math.isfinite(slope) and slope >= 1):
        raise NoiseError("n = %r is no slope factor" % slope)
    kelvin = temp + ekv.ZERO_CELSIUS
    return 4 * ekv.BOLTZMANN * kelvin * slope * excess_factor(ic) * gm


def input_density(devices, slopes, temp, names=DEVICES):
    """Input-referred thermal noise density of the follower at mid-supply, in V/√Hz.

    devices maps each device to its predicted "id", "ic" and "gm", slopes
    maps it to its fitted n, and names picks the devices that are summed:

        en² = Σ 4kT·n·Γ(IC)·gm / (gm(MP1) + gm(MN1))²

    At mid-supply the drain noise of each of the eight devices reaches the
    output branch whole. MN1 and MP4 inject at TR, under the cascode MP6.
    MN2 and MP3 inject at TL and reach the output through MP5 and the
    bottom mirror. MP1 and MN4 inject at BR, MP2 and MN3 at BL, where the
    mirror's input loop turns the noise of MN3 into a current at MN4's
    drain. The pairs turn an input voltage into gm(MP1) + gm(MN1) of the
    same current, which refers the sum to the input.

    The folding nodes BL and BR pass only a share k = gm6/(gm6 + gds4) into
    MN5 and MN6, because MN3 and MN4 run near triode. The troic
    architecture (section Verification) puts the stage's Gm at 0.68 to 0.87
    of the pairs' gm. That k scales the PMOS pair's gm and the noise of MP1,
    MP2, MN3 and MN4 alike, so at mid-supply, where both pairs conduct, it
    moves en by about 2% at k = 0.68 and is left out.
    """
    total = 0.0
    for name in names:
        device = devices.get(name)
        if not isinstance(device, dict) or name not in slopes:
            raise NoiseError("no predicted current, IC and gm or no slope factor of %s" % name)
        try:
            total += drain_noise(float(device["ic"]), float(device["gm"]), float(slopes[name]), temp)
        except (KeyError, TypeError, ValueError) as error:
            raise NoiseError("%s: %s" % (name, error))
    gm = 0.0
    for name in INPUT:
        device = devices.get(name)
        value = device.get("gm") if isinstance(device, dict) else None
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError("no positive gm of %s" % name)
        gm += value
    return math.sqrt(total) / gm


def predicted_devices(table, corner, temp, vdd):
    """The predicted devices of one corner, temperature and supply from the device table's JSON."""
    try:
        data = json.loads(Path(table).read_text())
        points = data["predicted"]
    except (OSError, ValueError, KeyError) as error:
        raise NoiseError("%s cannot be read: %s" % (table, error))
    for point in points:
        if point.get("corner") == corner and abs(point.get("temp", math.nan) - temp) < 1e-6 and \
                abs(point.get("vdd", math.nan) - vdd) < 1e-6:
            devices = point.get("devices")
            if not devices:
                raise NoiseError("%s holds no devices at %s, %g °C, %g V; run troic size again" % (
                    table, corner, temp, vdd))
            return devices
    raise NoiseError("%s holds no prediction for %s, %g °C, %g V" % (table, corner, temp, vdd))


def fitted_slopes(table, build, model_corner, temp, names=DEVICES):
    """The fitted slope factor n of each named device at its length and finger width."""
    try:
        rows = {row["name"]: row for row in json.loads(Path(table).read_text())["devices"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError("%s cannot be read: %s" % (table, error))
    fits, slopes = {}, {}
    for name in names:
        row = rows.get(name)
        if row is None or row.get("kind") not in MODELS:
            raise NoiseError("%s holds no MOS device %s" % (table, name))
        model = MODELS[row["kind"]]
        if model not in fits:
            fits[model] = Device.load(model, model_corner, temp, build)
        # Count a series stack as one device of its whole length, as the sizing does.
        length = min(row["l"] * row.get("series", 1), LONGEST)
        slopes[name] = fits[model].slope(length, row["w"] / row["fingers"])
    return slopes


def bench_figures(log):
    """The four figures of a noise bench run's log, each printed once as a positive number."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(%s)\b(.*)$" % "|".join(FIGURES), line)
        if not match:
            continue
        name, rest = match.groups()
        number = re.fullmatch(r"\s*=\s*(%s)\s*" % NUMBER, rest)
        if not number:
            raise NoiseError("the noise bench printed a line of %s that is no number: %s" % (name, line.strip()))
        if name in values:
            raise NoiseError("the noise bench printed %s twice" % name)
        value = float(number.group(1))
        if not (math.isfinite(value) and value > 0):
            raise NoiseError("the noise bench printed %s = %s, which is not positive" % (name, value))
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise NoiseError("the noise bench printed no %s" % ", ".join(missing))
    return values


def relative_error(measured, expected, tolerance):
    """measured/expected − 1, which fails when its size exceeds tolerance."""
    if not (math.isfinite(measured) and math.isfinite(expected) and expected > 0):
        raise NoiseError("cannot compare %r with %r" % (measured, expected))
    error = measured / expected - 1.0
    if abs(error) > tolerance:
        raise NoiseError("%.5g lies %+.1f%% from %.5g, outside ±%.0f%%" % (
            measured, 100 * error, expected, 100 * tolerance))
    return error
