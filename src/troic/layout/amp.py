# bb_buffer layout
#
# Lays out the cells of bb_buffer that exist so far. Until `troic size`
# writes the device table, the input pairs take the first sizes of the
# troic architecture (Offset budget): NMOS pair L = 2 um and W = 12.5 um
# each, PMOS pair L = 1 um and W = 25 um each.
from pathlib import Path

import gdstk

from troic.layout import bridge, quad

FIRST_SIZES = {
    "input_quad_n": ("n", quad.PairSize(w=12.5e-6, l=2e-6, fingers=4)),
    "input_quad_p": ("p", quad.PairSize(w=25e-6, l=1e-6, fingers=4)),
}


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
    # Collect every PCell variant for one KLayout run
    variants = {}
    for kind, size in FIRST_SIZES.values():
        for variant in quad.pcell_variants(kind, size):
            variants[variant["name"]] = variant
    print("layout: making %d kit PCell variants" % len(variants), flush=True)
    pcells = bridge.make_pcells(list(variants.values()), build / "pcells" / "bb_buffer_pcells.gds")

    written = []
    for name, (kind, size) in FIRST_SIZES.items():
        cell = quad.input_quad(name, kind, size, pcells)
        path = build / "gds" / ("%s.gds" % name)
        write_cell(cell, path)
        x0, y0, x1, y1 = (v for corner in cell.bounding_box() for v in corner)
        print("layout: %s %.2f x %.2f um, %.0f um2 -> %s" % (name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), path),
              flush=True)
        written.append(path)
    print("layout: bb_buffer's top level is not built yet", flush=True)
    return written
