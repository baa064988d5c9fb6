# Core current against its prediction
#
# Runs after each run of the op bench: reads ib_na from the run's log, finds
# the prediction of `troic size` for the run's corner, temperature and
# supply in build/size/bb_buffer.json, and prints ib_error_pct.
import json
import os
import re
import sys
from pathlib import Path

TABLE = Path("build/size/bb_buffer.json")
FIGURE = re.compile(r"^\s*ib_na\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    # Stop the run with a message; signoff then voids it.
    print("op_post: %s" % message, file=sys.stderr)
    sys.exit(1)


def measured_current(log):
    """The one ib_na value of a run's log, in A."""
    values = [float(match.group(1)) for match in map(FIGURE.match, log.read_text().splitlines()) if match]
    if len(values) != 1:
        fail("%s holds %d lines of ib_na, not one" % (log, len(values)))
    return values[0] * 1e-9


def predicted_current(table, corner, temp, vdd):
    """The predicted core current of one corner, temperature and supply, in A."""
    data = json.loads(table.read_text())
    for point in data.get("predicted", []) + data.get("predicted_stretch", []):
        if point["corner"] == corner and abs(point["temp"] - temp) < 1e-6 and abs(point["vdd"] - vdd) < 1e-6:
            return point["ib"]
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
    measured = measured_current(folder / "run.log")
    predicted = predicted_current(TABLE, corner, temp, vdd)
    print("ib_error_pct = %.4f" % (100.0 * (measured / predicted - 1.0)))


if __name__ == "__main__":
    main()
