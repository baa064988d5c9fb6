# Distortion of kit devices
#
# Runs the transfers of the distortion study on real devices in ngspice: a
# DC sweep of one MOS, or of a pair with an ideal tail current, around a bias
# at a chosen IC. The swept transfer is normalized with the fitted n, as
# Table A.2 normalizes the ideal one, and goes through the same FFT measures.
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from troic import distortion, ekv, spice
from troic.device import Device, TableError

DEVICE = "sg13_lv_nmos"
TEMP = 27
REACH = 4.0             # swept input each side of the bias, in units of the normalization
POINTS = 1601
DRAIN = 0.6             # V across the single MOS
SUPPLY = 1.2            # V on the pair's drains
SOURCE = 0.2            # V of the pair's common source at balance
DEFAULT_IC = {"weak": 0.03, "strong": 10.0}
DEFAULT_LENGTH = 2.0    # um
DEFAULT_CORNER = "mos_tt"


@dataclass
class Bench:
    """What a sweep deck needs to know of its devices."""

    models: list            # deck lines that load the models
    device: object          # device(name, drain, gate, source, bulk) -> instance line
    gate: object            # gate(vsb) -> VGS at the bias current, V
    slope: float            # n
    ic: float               # IC of each device at its bias
    current: float          # bias current of each device, A
    temp: float = TEMP
    label: str = ""


def kit_bench(corner, ic, length, build):
    """A bench of sg13_lv_nmos devices sized by width_for from the fitted table."""
    try:
        table = Device.load(DEVICE, corner, TEMP, build)
    except TableError:
        print("distort: no table of %s %s at %d °C yet; fitting it" % (DEVICE, corner, TEMP), flush=True)
        table = Device.fit(DEVICE, corner, TEMP, build=build)
    size = table.width_for(ic, 1e-6, length)

    def device(name, drain, gate, source, bulk):
        return "x%s %s %s %s %s %s w=%.4fu l=%gu ng=%d" % (name, drain, gate, source, bulk, DEVICE,
                                                           size.w * 1e6, size.l * 1e6, size.fingers)

    return Bench(models=[".lib cornerMOSlv.lib %s" % corner], device=device,
                 gate=lambda vsb: table.vgs(size.ic, length, vsb, size.finger_width),
                 slope=table.slope(length, size.finger_width), ic=size.ic, current=1e-6,
                 label="%s %s, %s" % (DEVICE, corner, size))


def normalization(bench, structure, region):
    """The input in volts that Table A.2 takes as 1."""
    ut = ekv.thermal_voltage(bench.temp)
    if region == "strong":
        return 2.0 * bench.slope * ut * math.sqrt(bench.ic)
    return (1.0 if structure == "mos" else 2.0) * bench.slope * ut


def sweep(bench, structure, region, folder):
    """Sweep the transfer and return normalized input and output arrays."""
    scale = normalization(bench, structure, region)
    reach = REACH * scale
    step = 2.0 * reach / (POINTS - 1)
    lines = ["* troic distort: %s in %s inversion, %s" % (structure, region, bench.label)] + bench.models
    lines.append(".temp %g" % bench.temp)
    if structure == "mos":
        lines += ["vg g 0 %.6f" % bench.gate(0.0), "vsweep g1 g 0", "vd d 0 %g" % DRAIN,
                  bench.device("m1", "d", "g1", "0", "0")]
        # Normalize to the current at the bias, which the middle point holds.
        output = "let y = i(vd) / i(vd)[%d]" % (POINTS // 2)
    else:
        common = SOURCE + bench.gate(SOURCE)
        lines += ["vcm cm 0 %.6f" % common, "vsweep inp cm 0", "vd1 d1 0 %g" % SUPPLY, "vd2 d2 0 %g" % SUPPLY,
                  "itail s 0 %.6e" % (2.0 * bench.current),
                  bench.device("m1", "d1", "inp", "s", "0"), bench.device("m2", "d2", "cm", "s", "0")]
        output = "let y = (i(vd1) - i(vd2)) / (i(vd1) + i(vd2))"
    # End half a step past the last point, so that rounding neither drops it nor adds one.
    lines += [".control", "dc vsweep %.9f %.9f %.9f" % (-reach, reach + step / 2.0, step), output,
              "settype notype y", "write %s y" % spice.RAW, ".endc", ".end", ""]
    vectors = spice.run("\n".join(lines), folder, rows=POINTS)
    inputs = np.linspace(-REACH, REACH, POINTS)
    return inputs, vectors["y"]


def simulated_transfer(bench, structure, region, folder):
    """The swept transfer as a function of the normalized input."""
    inputs, outputs = sweep(bench, structure, region, folder)
    spline = CubicSpline(inputs, outputs)

    def function(x):
        x = np.asarray(x, dtype=float)
        if np.any(np.abs(x) > REACH):
            raise distortion.DistortionError("an input of %.3g lies outside the swept %g" % (np.abs(x).max(), REACH))
        return spline(x)

    return function


def figures(bench, structure, region, folder):
    """The FFT figures of the simulated transfer."""
    function = simulated_transfer(bench, structure, region, folder)
    # Keep the scan's peaks, sqrt 2 times the RMS input, inside the sweep.
    return distortion.measure(function, start=0.01, limit=0.95 * REACH / math.sqrt(2.0))


def run(arguments, ideal, say=print):
    # Run `troic distort --simulate` and print the figures beside the ideal ones.
    ic = arguments.ic if arguments.ic is not None else DEFAULT_IC[arguments.region]
    length = (arguments.length if arguments.length is not None else DEFAULT_LENGTH) * 1e-6
    bench = kit_bench(arguments.corner or DEFAULT_CORNER, ic, length, arguments.build)
    folder = Path(arguments.build) / "distort" / ("%s_%s" % (arguments.structure, arguments.region))
    say("distort: simulating %s in ngspice, n = %.4f" % (bench.label, bench.slope), flush=True)
    simulated = figures(bench, arguments.structure, arguments.region, folder)
    say("%-18s %10s %10s %10s" % ("figure", "ideal f", "ngspice", "difference"))
    for key, label in (("x1db", "X1dB"), ("x1pct", "X1%, all"), ("x1pct_odd", "X1%, odd"), ("xiip3", "XIIP3")):
        first, second = ideal["f"][key], simulated[key]
        difference = "" if first is None or second is None else "%+.1f%%" % (100 * (second / first - 1))
        say("%-18s %10s %10s %10s" % (label, "none" if first is None else "%.4f" % first,
                                      "none" if second is None else "%.4f" % second, difference))
    say("distort: the simulated 1 dB point is by %s" % simulated["sense"])
    return True
