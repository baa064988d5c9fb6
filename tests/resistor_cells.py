# Resistor cells from their schematics
#
# Reads the rppd segments of cells/{cell}.spice, lays each cell out with
# troic.layout.resistor and writes build/gds/{cell}.gds for signoff. Run it
# from the worktree root:
#
#     PYTHONPATH=src python tests/resistor_cells.py [--schematics DIR] [--out DIR] [CELL ...]
import argparse
import re
import sys
from pathlib import Path

from troic.layout import amp, bridge, resistor

CELLS = ("bias_resistors", "zero_resistors")
SEGMENT = re.compile(r"^X(?P<name>\w+)_(?P<index>\d+)$", re.IGNORECASE)
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def value(text, where):
    # Read a SPICE length such as 21.4u into metres.
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([mun]?)", text.strip().lower())
    if match is None:
        raise ValueError("%s: cannot read the length %r" % (where, text))
    return float(match.group(1)) * SCALES[match.group(2)]


def read_resistors(path):
    """The series resistors of one schematic, as resistor.Resistor rows in the order of their first line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("the schematic %s is missing" % path)
    segments = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = "%s line %d" % (path, number)
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        match = SEGMENT.match(words[0])
        if match is None or len(words) != 7 or words[4].lower() != resistor.DEVICE:
            raise ValueError("%s: expected X<name>_<n> plus minus VSS rppd w=.. l=.., not %r" % (where, line))
        if words[3] != resistor.RAIL:
            raise ValueError("%s: the substrate terminal is %s, not %s" % (where, words[3], resistor.RAIL))
        params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        if sorted(params) != ["l", "w"]:
            raise ValueError("%s: expected w= and l=, not %r" % (where, words[5:]))
        name, index = match.group("name"), int(match.group("index"))
        segments.setdefault(name, {})[index] = (words[1], words[2], value(params["w"], where), value(params["l"], where))
    if not segments:
        raise ValueError("the schematic %s holds no rppd segment" % path)

    # Check each chain and keep its two ends
    rows = []
    for name, parts in segments.items():
        count = len(parts)
        if sorted(parts) != list(range(1, count + 1)):
            raise ValueError("%s: the segments of %s are numbered %s, not 1 to %d" % (path, name, sorted(parts), count))
        chain = [parts[index] for index in range(1, count + 1)]
        for index in range(1, count):
            if chain[index - 1][1] != chain[index][0]:
                raise ValueError("%s: segment %d of %s ends on %s but segment %d starts on %s"
                                 % (path, index, name, chain[index - 1][1], index + 1, chain[index][0]))
        if len({(w, l) for _, _, w, l in chain}) != 1:
            raise ValueError("%s: the segments of %s differ in w or l" % (path, name))
        rows.append(resistor.Resistor(name=name, nodes=(chain[0][0], chain[-1][1]),
                                      w=chain[0][2], l=chain[0][3], series=count))
    return rows


def make_cells(cells, schematics, out, pcell_gds):
    """Lay out each cell from its schematic in one KLayout run and return the GDS paths."""
    resistors = {cell: read_resistors(Path(schematics) / ("%s.spice" % cell)) for cell in cells}
    variants = {}
    for rows in resistors.values():
        for variant in resistor.pcell_variants(rows):
            variants[variant["name"]] = variant
    print("resistor cells: making %d kit PCell variants" % len(variants), flush=True)
    pcells = bridge.make_pcells(list(variants.values()), pcell_gds)
    written = []
    for cell_name, rows in resistors.items():
        cell = resistor.resistor_cell(cell_name, rows, pcells)
        path = Path(out) / ("%s.gds" % cell_name)
        amp.write_cell(cell, path)
        x0, y0, x1, y1 = (v for corner in cell.bounding_box() for v in corner)
        print("resistor cells: %s %.2f x %.2f um, %.0f um2, segments %s -> %s"
              % (cell_name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0),
                 " ".join("%s %d x %.3f um" % (row.name, row.series, row.l * 1e6) for row in rows), path),
              flush=True)
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description="lay out the rppd resistor cells from their schematics")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--pcells", default="build/pcells/resistor_pcells.gds")
    arguments = parser.parse_args()
    try:
        make_cells(arguments.cells, arguments.schematics, arguments.out, arguments.pcells)
    except (ValueError, bridge.BridgeError) as error:
        print("resistor cells: FAIL: %s" % error, file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
