# bb_buffer layout
#
# Lays out the cells of bb_buffer that exist so far. The input pairs take
# their sizes from the device table of `troic size`.
import json
from pathlib import Path

import gdstk

from troic.layout import bridge, quad

QUADS = {"input_quad_n": ("n", "MN1"), "input_quad_p": ("p", "MP1")}


def quad_sizes(build):
    """Each quad's pair size from build/size/bb_buffer.json."""
    path = Path(build) / "size" / "bb_buffer.json"
    if not path.is_file():
        raise RuntimeError("the device table %s is missing; run `troic size amp specs/bb_buffer.toml` first" % path)
    try:
        devices = {row["name"]: row for row in json.loads(path.read_text())["devices"]}
        return {cell: (kind, quad.PairSize(w=devices[name]["w"], l=devices[name]["l"],
                                           fingers=devices[name]["fingers"]))
                for cell, (kind, name) in QUADS.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise RuntimeError("the device table %s is garbled: %r" % (path, error))


def write_cell(cell, path):
    # Write a cell and everything it references into one GDS.
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".gds.part")
    library.write_gds(str(temporary))
    temporary.replace(path)


def layout_amp(build="build"):
    """Make every leaf cell's GDS under build/gds and return their paths."""
    build = Path(build)
    sizes = quad_sizes(build)
    # Collect every PCell variant for one KLayout run
    variants = {}
    for kind, size in sizes.values():
        for variant in quad.pcell_variants(kind, size):
            variants[variant["name"]] = variant
    print("layout: making %d kit PCell variants" % len(variants), flush=True)
    pcells = bridge.make_pcells(list(variants.values()), build / "pcells" / "bb_buffer_pcells.gds")

    written = []
    for name, (kind, size) in sizes.items():
        cell = quad.input_quad(name, kind, size, pcells)
        path = build / "gds" / ("%s.gds" % name)
        write_cell(cell, path)
        x0, y0, x1, y1 = (v for corner in cell.bounding_box() for v in corner)
        print("layout: %s %.2f x %.2f um, %.0f um2 -> %s" % (name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), path),
              flush=True)
        written.append(path)
    print("layout: bb_buffer's top level is not built yet", flush=True)
    return written
