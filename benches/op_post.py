# Dead-core guard of the op bench
#
# Runs after each run of the op bench: reads vns_mv, the voltage across RB,
# from the run's log, finds the VNS that `troic size` predicts for the run's
# corner, temperature and supply in build/size/bb_buffer.json, and prints
# ns_error_pct. A core that stays dead leaves VNS near zero, about -100%.
import json
import os
import re
import sys
from pathlib import Path

TABLE = Path("build/size/bb_buffer.json")
FIGURE = re.compile(r"^\s*vns_mv\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    # Stop the run with a message; signoff then voids it.
    print("op_post: %s" % message, file=sys.stderr)
    sys.exit(1)


def measured_voltage(log):
    """The one vns_mv value of a run's log, in V."""
    values = []
    for match in map(FIGURE.match, log.read_text().splitlines()):
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                fail("%s holds a vns_mv line that is no number: %s" % (log, match.group(0).strip()))
    if len(values) != 1:
        fail("%s holds %d lines of vns_mv, not one" % (log, len(values)))
    return values[0] * 1e-3


def predicted_voltage(table, corner, temp, vdd):
    """The predicted VNS of one corner, temperature and supply, in V."""
    try:
        data = json.loads(table.read_text())
    except ValueError as error:
        fail("%s cannot be read: %s" % (table, error))
    for point in data.get("predicted", []) + data.get("predicted_stretch", []):
        if point["corner"] == corner and abs(point["temp"] - temp) < 1e-6 and abs(point["vdd"] - vdd) < 1e-6:
            value = point.get("nodes", {}).get("VNS")
            if not (isinstance(value, (int, float)) and value > 0):
                fail("%s holds no positive VNS for %s, %g °C, %g V; run troic size again" % (table, corner, temp, vdd))
            return value
    fail("%s holds no prediction for %s, %g °C, %g V" % (table, corner, temp, vdd))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, temp, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), \
            float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail("the run's environment lacks or garbles %s" % error)
    for path in (folder / "run.log", TABLE):
        if not path.is_file():
            fail("%s is missing" % path)
    measured = measured_voltage(folder / "run.log")
    predicted = predicted_voltage(TABLE, corner, temp, vdd)
    print("ns_error_pct = %.4f" % (100.0 * (measured / predicted - 1.0)))


if __name__ == "__main__":
    main()
