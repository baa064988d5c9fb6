# bb_buffer layout
#
# Lays out the leaf cells of bb_buffer from the device table of `troic size`,
# and the top level from the leaf cells. The kit's PCells are made in two
# KLayout runs: the devices first, then the guard rings, whose size follows
# from the rows.
import json
from pathlib import Path

import gdstk

from troic.layout import bridge, miller, mirror, quad, resistor, top
from troic.sizing import cells, netlist
from troic.sizing.amp import Part

QUADS = {"input_quad_n": ("n", "MN1"), "input_quad_p": ("p", "MP1")}


def quad_sizes(parts):
    """Each quad's pair size from the device table."""
    missing = sorted(name for _, name in QUADS.values() if name not in parts)
    if missing:
        raise RuntimeError("the device table is garbled: it lacks %s" % ", ".join(missing))
    return {cell: (kind, quad.PairSize(w=parts[name].w, l=parts[name].l, fingers=parts[name].fingers))
            for cell, (kind, name) in QUADS.items()}


def write_cell(cell, path):
    # Write a cell and everything it references into one GDS.
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".gds.part")
    library.write_gds(str(temporary))
    temporary.replace(path)


def device_table(build):
    """Every part of build/size/bb_buffer.json, with its leaf cell."""
    path = Path(build) / "size" / "bb_buffer.json"
    if not path.is_file():
        raise RuntimeError("the device table %s is missing; run `troic size amp specs/bb_buffer.toml` first" % path)
    try:
        rows = json.loads(path.read_text())["devices"]
        return {row["name"]: Part(**dict(row, nodes=tuple(row["nodes"]))) for row in rows}
    except (ValueError, KeyError, TypeError) as error:
        raise RuntimeError("the device table %s is garbled: %r" % (path, error))


def mos_rows(parts, cell):
    # The rows of a MOS leaf cell as lists of parts.
    return [[parts[name] for name in row] for row in cells.MOS_CELLS[cell]]


def emit(cell, build):
    """Write a leaf cell to build/gds/{cell}.gds, report its size and return the path."""
    path = build / "gds" / ("%s.gds" % cell.name)
    write_cell(cell, path)
    x0, y0, x1, y1 = (v for corner in cell.bounding_box() for v in corner)
    print("layout: %s %.2f x %.2f um, %.0f um2 -> %s" % (cell.name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), path),
          flush=True)
    return path


def layout_amp(build="build"):
    """Make the GDS of every leaf cell and of bb_buffer under build/gds and return their paths."""
    build = Path(build)
    parts = device_table(build)
    sizes = quad_sizes(parts)

    # Devices of every cell in one KLayout run
    variants = {}
    for kind, size in sizes.values():
        for variant in quad.pcell_variants(kind, size):
            variants[variant["name"]] = variant
    for cell in cells.MOS_CELLS:
        for variant in mirror.pcell_variants(mos_rows(parts, cell)):
            variants[variant["name"]] = variant
    resistors = {name: [parts[member] for member in cells.PASSIVE_CELLS[name]]
                 for name in ("bias_resistors", "zero_resistors")}
    for members in resistors.values():
        for variant in resistor.pcell_variants(members):
            variants[variant["name"]] = variant
    capacitors = [parts[name] for name in cells.PASSIVE_CELLS["miller_array"]]
    for variant in miller.pcell_variants(capacitors):
        variants[variant["name"]] = variant
    print("layout: making %d kit PCell variants" % len(variants), flush=True)
    pcells = bridge.make_pcells(list(variants.values()), build / "pcells" / "bb_buffer_pcells.gds")

    # Guard rings of the MOS cells in a second run
    rings = {}
    for cell in cells.MOS_CELLS:
        ports = cells.ports(parts, cell, netlist.TOP_PORTS)
        drawn = mirror.mos_cell(cell, mos_rows(parts, cell), pcells, ports, draw_rings=False,
                                quiet=cells.QUIET_NETS)
        for variant in drawn["ring_variants"]:
            rings[variant["name"]] = variant
    rings = {name: variant for name, variant in rings.items() if name not in pcells}
    if rings:
        print("layout: making %d guard ring variants" % len(rings), flush=True)
        pcells.update(bridge.make_pcells(list(rings.values()), build / "pcells" / "bb_buffer_rings.gds"))

    leaves = {name: quad.input_quad(name, kind, size, pcells) for name, (kind, size) in sizes.items()}
    leaves.update({name: mirror.mos_cell(name, mos_rows(parts, name), pcells,
                                         cells.ports(parts, name, netlist.TOP_PORTS),
                                         quiet=cells.QUIET_NETS)["cell"]
                   for name in cells.MOS_CELLS})
    leaves.update({name: resistor.resistor_cell(name, members, pcells) for name, members in resistors.items()})
    leaves["miller_array"] = miller.miller_array("miller_array", capacitors, pcells)
    written = [emit(cell, build) for cell in leaves.values()]

    # Top level from the leaf cells
    print("layout: placing and routing bb_buffer", flush=True)
    joined = {name: dict(netlist.connections(parts, name)) for name in leaves}
    written.append(emit(top.build(leaves, joined)["cell"], build))
    return written
