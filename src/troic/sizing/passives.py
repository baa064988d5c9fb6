# Kit resistors and capacitors
#
# The rppd resistance per length at each resistor corner and temperature,
# taken from ngspice runs of the kit's model, the parasitic capacitance of
# rppd, and the cap_cmim capacitance from the kit's area and edge densities.
import json
from pathlib import Path

from troic import spice

RESISTOR_CORNERS = ("res_typ", "res_bcs", "res_wcs")
GRID = 5e-9                      # m, the kit's drawing grid
LENGTHS = (50e-6, 100e-6)
# cap_cmim: 1.5 fF/um² and 40 aF/um of edge at cap_typ; cap_bcs and cap_wcs scale the area by 0.9 and 1.1
CAPACITOR_AREA = 1.5e-3          # F/m²
CAPACITOR_EDGE = 40e-12          # F/m
CAPACITOR_CORNERS = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}
# rppd: each end carries 90 aF/um² of half the area and 25 aF/um of the whole perimeter of body and heads to the
# substrate, as the kit's model draws it at every corner
RESISTOR_AREA = 90e-6           # F/m²
RESISTOR_PERIMETER = 25e-12     # F/m
RESISTOR_HEADS = 0.86e-6        # m of length that the heads add


class PassiveError(RuntimeError):
    """A kit resistor could not be characterized."""


def resistor_deck(corner, temp, width):
    # Two rppd lengths, each on its own 1 V source.
    lines = ["* troic size: rppd at %s, %g C" % (corner, temp), ".lib cornerRES.lib %s" % corner, ".temp %g" % temp]
    for index, length in enumerate(LENGTHS, 1):
        lines += ["v%d a%d 0 1" % (index, index), "xr%d a%d 0 0 rppd w=%gu l=%gu" % (index, index, width * 1e6,
                                                                                  length * 1e6)]
    lines += [".control", "op"] + ["let i%d = -i(v%d)" % (index, index) for index in (1, 2)]
    lines += ["settype notype i1 i2", "write %s i1 i2" % spice.RAW, ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_table(build, width, temperatures):
    """{(corner, temp): (ohms per m, ohms of the two heads)} for rppd of one width, cached in build/size."""
    path = Path(build) / "size" / ("rppd_%gu.json" % (width * 1e6))
    wanted = ["%s %g" % (corner, temp) for corner in RESISTOR_CORNERS for temp in temperatures]
    if path.is_file():
        try:
            cached = json.loads(path.read_text())
            if all(key in cached for key in wanted):
                return {tuple((key.split()[0], float(key.split()[1]))): tuple(cached[key]) for key in wanted}
        except (OSError, ValueError):
            pass
    table = {}
    for corner in RESISTOR_CORNERS:
        for temp in temperatures:
            folder = Path(build) / "size" / "runs" / ("rppd_%s_%g" % (corner, temp))
            vectors = spice.run(resistor_deck(corner, temp, width), folder, rows=1)
            short, long = 1.0 / vectors["i1"][0], 1.0 / vectors["i2"][0]
            slope = (long - short) / (LENGTHS[1] - LENGTHS[0])
            heads = short - slope * LENGTHS[0]
            if not (slope > 0 and heads >= 0):
                raise PassiveError("rppd at %s, %g °C gives %g ohm/m and %g ohm of heads" % (corner, temp, slope, heads))
            table[(corner, float(temp))] = (slope, heads)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"%s %g" % key: value for key, value in table.items()}, indent=1) + "\n")
    return table


def snap(length):
    # Put a drawn length on the kit's 5 nm grid.
    return round(length / GRID) * GRID


def resistance(table, corner, temp, length, segments=1):
    """rppd resistance of equal segments of one length in series at a corner and temperature."""
    slope, heads = table[(corner, float(temp))]
    return segments * (slope * length + heads)


def length_for(table, corner, temp, ohms):
    """rppd length that gives a resistance at a corner and temperature."""
    slope, heads = table[(corner, float(temp))]
    return (ohms - heads) / slope


def resistor_capacitance(width, length):
    """Parasitic capacitance of one rppd segment to the substrate at each of its two ends."""
    body = length + RESISTOR_HEADS
    return RESISTOR_AREA * 0.5 * body * width + RESISTOR_PERIMETER * (body + width)


def capacitance(corner, side, units=1):
    """cap_cmim of equal squares of one side at a capacitor corner."""
    return units * (CAPACITOR_CORNERS[corner] * CAPACITOR_AREA * side * side + CAPACITOR_EDGE * 4 * side)


def side_for(farads):
    """Side of a square cap_cmim for a capacitance at cap_typ."""
    # Solve area·s² + 4·edge·s = C for the positive root.
    a, b = CAPACITOR_AREA, 4 * CAPACITOR_EDGE
    return (-b + (b * b + 4 * a * farads) ** 0.5) / (2 * a)
