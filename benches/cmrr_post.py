# Least rejection of the cmrr bench
#
# Runs after each run of the cmrr bench: reads cmrr_table.txt, the rejection
# at 1 kHz at each of the five common modes that the deck writes, checks
# that the table holds exactly those common modes, and prints cmrr_min_db,
# the least rejection, with cmrr_min_cm_v, the common mode where it lies.
import math
import os
import sys
from pathlib import Path

TABLE = "cmrr_table.txt"
COLUMNS = ("common", "cmrr_1k", "cmrr_1hz", "differential_1k_db", "common_mode_1k_db")
# Common modes of the deck as shares of VDD, 0.1 to 1.1 V at 1.2 V
SHARES = (1 / 12, 1 / 4, 1 / 2, 3 / 4, 11 / 12)
COMMON_TOLERANCE = 1e-6     # V


def fail(message):
    # Stop the run with a message; signoff then voids it.
    print("cmrr_post: %s" % message, file=sys.stderr)
    sys.exit(1)


def read_table(path):
    """The rows of the deck's table as dictionaries of its columns."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        fail("%s does not start with the columns %s" % (path, " ".join(COLUMNS)))
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail("line %d of %s holds a field that is no number: %s" % (number, path, " ".join(fields)))
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            fail("line %d of %s does not hold %d finite numbers: %s" % (number, path, len(COLUMNS),
                                                                       " ".join(fields)))
        rows.append(dict(zip(COLUMNS, values)))
    return rows


def check_common_modes(rows, vdd, path):
    # Hold the table to the five common modes of the deck, in order.
    found = [row["common"] for row in rows]
    expected = [share * vdd for share in SHARES]
    if len(found) != len(expected) or any(abs(a - b) > COMMON_TOLERANCE for a, b in zip(found, expected)):
        fail("%s holds the common modes %s V where the deck runs %s V" % (
            path, ", ".join("%g" % value for value in found), ", ".join("%g" % value for value in expected)))


def least(rows):
    """The row of least rejection at 1 kHz; the first of equal ones."""
    return min(rows, key=lambda row: row["cmrr_1k"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail("the run's environment lacks or garbles %s" % error)
    path = folder / TABLE
    if not path.is_file():
        fail("%s is missing" % path)
    rows = read_table(path)
    check_common_modes(rows, vdd, path)
    row = least(rows)
    print("cmrr_min_db = %.4f" % row["cmrr_1k"])
    print("cmrr_min_cm_v = %.4f" % row["common"])


if __name__ == "__main__":
    main()
