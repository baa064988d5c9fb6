# psrr bench
#
# Runs benches/psrr.sp on the netlist that signoff hands over, at mid-supply
# and at the two ends of the pair hand-over: the common modes at which the
# current switch MPSW carries 10% and 90% of the tail current. The extracted
# netlist has no device currents, so the ends are those that `troic size`
# predicts for the run's corner, temperature and supply in
# build/size/bb_buffer.json. Prints the deck's six figures and, for each
# supply, the worst of its three common modes.
import json
import math
import os
import sys
from pathlib import Path

from troic import spice

TABLE = Path("build/size/bb_buffer.json")
DECK = Path("benches/psrr.sp")
SUPPLIES = ("vdd", "vss")
PLACES = ("", "start_", "end_")      # mid-supply and the two ends, as the deck names them


class BenchError(RuntimeError):
    """The bench cannot run, or its run cannot be read."""


def figure_name(supply, place=""):
    # Name one figure as the deck prints it.
    return "%s_%s1k_db" % (supply, place)


def predicted_ends(table, corner, temp, vdd):
    """The predicted common modes of 10% and 90% of the tail in MPSW at one point, in V."""
    if not table.is_file():
        raise BenchError("%s is missing; run troic size first" % table)
    try:
        data = json.loads(table.read_text())
        points = data.get("predicted", []) + data.get("predicted_stretch", [])
    except (ValueError, AttributeError, TypeError) as error:
        raise BenchError("%s cannot be read: %s" % (table, error))
    try:
        matches = [point for point in points if point["corner"] == corner and abs(point["temp"] - temp) < 1e-6
                   and abs(point["vdd"] - vdd) < 1e-6]
    except (KeyError, TypeError) as error:
        raise BenchError("%s holds a garbled prediction: %s" % (table, error))
    if not matches:
        raise BenchError("%s holds no prediction for %s, %g °C, %g V" % (table, corner, temp, vdd))
    common = matches[0].get("common")
    ends = [common.get(key) if isinstance(common, dict) else None for key in ("cm_start_v", "cm_end_v")]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in ends):
        raise BenchError("%s holds no cm_start_v and cm_end_v for %s, %g °C, %g V; run troic size again"
                         % (table, corner, temp, vdd))
    start, end = ends
    # The ends must lie in order strictly inside the supply.
    if not 0.0 < start < end < vdd:
        raise BenchError("%s gives a hand-over from %g to %g V at %s, %g °C, which does not lie in order inside "
                         "0 to %g V" % (table, start, end, corner, temp, vdd))
    return start, end


def deck_text(deck, header, netlist, ends):
    """The bench deck with signoff's header and netlist and the two ends as parameters."""
    title, *body = deck.read_text().splitlines()
    lines = [title, ".include %s" % header, ".include %s" % netlist,
             ".param handover_start=%.6f handover_end=%.6f" % ends]
    return "\n".join(lines + body) + "\n"


def worst(figures):
    """The least rejection of each supply over its three common modes, by figure name."""
    result = {}
    for supply in SUPPLIES:
        names = [figure_name(supply, place) for place in PLACES]
        missing = [name for name in names if name not in figures]
        if missing:
            raise BenchError("the run printed no %s" % ", ".join(missing))
        result["%s_worst_1k_db" % supply] = min(figures[name] for name in names)
    return result


def environment():
    # Read the run's point and files from signoff's environment.
    try:
        values = {key: os.environ["SIGNOFF_" + key.upper()] for key in ("dir", "header", "netlist", "corner")}
        values["temp"], values["vdd"] = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("the run's environment lacks or garbles %s" % error)
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise BenchError("%s is missing" % values[key])
    return values


def main():
    try:
        run = environment()
        ends = predicted_ends(TABLE, run["corner"], run["temp"], run["vdd"])
        print("psrr: %s, %g °C, %g V, hand-over from %.4f to %.4f V" % (
            run["corner"], run["temp"], run["vdd"], ends[0], ends[1]), flush=True)
        figures = spice.printed(deck_text(DECK, run["header"], run["netlist"], ends), run["dir"])
        figures.update(worst(figures))
    except (BenchError, spice.SpiceError, OSError) as error:
        print("psrr: %s" % error, file=sys.stderr)
        return 1
    for supply in SUPPLIES:
        for place in PLACES + ("worst_",):
            name = figure_name(supply, place)
            print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
