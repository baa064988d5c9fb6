# Schematic netlists
#
# Writes the device table as SPICE subcircuits of kit devices: every leaf
# cell, and the top level that instantiates them.
from troic.sizing import cells

QUADS = {
    "input_quad_n": {"pair": ("MN1", "MN2"), "rail": "VSS", "device": "sg13_lv_nmos"},
    "input_quad_p": {"pair": ("MP1", "MP2"), "rail": "VDD", "device": "sg13_lv_pmos"},
}
QUAD_PORTS = ("INP", "INN", "DP", "DN", "TAIL")


def micro(value):
    # Format metres as um for the kit's subcircuits.
    return "%.4gu" % (value * 1e6)


def mos_lines(part):
    """Instance lines of a MOS, expanded into a series stack where it has one."""
    drain, gate, source, bulk = part.nodes
    device = "sg13_lv_nmos" if part.kind == "nmos" else "sg13_lv_pmos"
    size = "w=%s l=%s ng=%d m=1" % (micro(part.w), micro(part.l), part.fingers)
    if part.series == 1:
        return ["X%s %s %s %s %s %s %s" % (part.name, drain, gate, source, bulk, device, size)]
    lines = []
    nodes = cells.stack_nodes(part, drain, source)
    for index in range(part.series):
        lines.append("X%s_%d %s %s %s %s %s %s" % (part.name, index + 1, nodes[index], gate, nodes[index + 1], bulk,
                                                   device, size))
    return lines


def exact_micro(value):
    # Format a drawn length on the 5 nm grid as um, with every digit it needs.
    return "%gu" % (round(value * 1e9) / 1000)


def part_lines(part):
    """Instance lines of any part: a MOS, an rppd of equal segments or cap_cmim units."""
    if part.kind in ("nmos", "pmos"):
        return mos_lines(part)
    if part.kind == "rppd":
        size = "w=%s l=%s" % (exact_micro(part.w), exact_micro(part.l))
        if part.series == 1:
            return ["X%s %s %s VSS rppd %s" % (part.name, *part.nodes, size)]
        nodes = cells.stack_nodes(part, *part.nodes)
        return ["X%s_%d %s %s VSS rppd %s" % (part.name, index + 1, nodes[index], nodes[index + 1], size)
                for index in range(part.series)]
    if part.kind == "cap_cmim":
        plus, minus = part.nodes
        return ["X%s %s %s cap_cmim w=%s l=%s m=%d" % (part.name, plus, minus, exact_micro(part.w),
                                                       exact_micro(part.l), part.units)]
    raise ValueError("no netlist form for a part of kind %r" % part.kind)


def header(title, command):
    # First lines of a generated netlist.
    return ["* %s" % title, "* Written by `%s` from the device table; do not edit." % command]


TOP_PORTS = ("VDD", "VSS", "INP", "INN", "OUT")


def connections(parts, cell):
    """A leaf cell's ports paired with the top-level nets its instance joins them to."""
    if cell in QUADS:
        first, second = (parts[label] for label in QUADS[cell]["pair"])
        rail = QUADS[cell]["rail"]
        nodes = (first.nodes[1], second.nodes[1], first.nodes[0], second.nodes[0], first.nodes[2], rail)
        return list(zip(QUAD_PORTS + (rail,), nodes))
    return [(port, port) for port in cells.ports(parts, cell, TOP_PORTS)]


def instance_line(design, cell):
    # One leaf cell's instance in the top level.
    nodes = [net for _, net in connections(design.parts, cell)]
    return "X%s %s %s" % (cell.upper(), " ".join(nodes), cell)


def top_netlist(design, command):
    """The top level: one instance of each leaf cell, with no device of its own."""
    name = design.spec["name"]
    lines = header("%s: class-AB rail-to-rail buffer, schematic for LVS and the benches" % name, command)
    lines.append("* Every device lies in a leaf cell; the instances below are all of the top level.")
    lines.append(".subckt %s %s" % (name, " ".join(TOP_PORTS)))
    stray = sorted(part.name for part in design.parts.values() if not part.cell)
    if stray:
        raise ValueError("no leaf cell holds %s" % ", ".join(stray))
    for cell in cells.members():
        lines.append(instance_line(design, cell))
    lines += [".ends %s" % name, ""]
    return "\n".join(lines)


def leaf_netlist(design, cell, command):
    """A leaf cell's schematic: its parts, with ports named after the top level's nets."""
    if cell in QUADS:
        return quad_netlist(design, cell, command)
    parts = [design.parts[name] for name in cells.members()[cell]]
    lines = header("%s: leaf cell of %s, schematic for LVS" % (cell, design.spec["name"]), command)
    if any(part.kind in ("nmos", "pmos", "rppd") for part in parts):
        lines.append("* The layout's dummies have every terminal on one rail or well and are not part of this "
                     "schematic.")
    lines.append(".subckt %s %s" % (cell, " ".join(cells.ports(design.parts, cell, TOP_PORTS))))
    for part in parts:
        lines += part_lines(part)
    lines += [".ends %s" % cell, ""]
    return "\n".join(lines)


def quad_netlist(design, cell, command):
    """A common-centroid input quad: the pair on INP and INN, dummies left to the layout."""
    first, second = (design.parts[label] for label in QUADS[cell]["pair"])
    rail = QUADS[cell]["rail"]
    lines = header("%s: input pair of %s, schematic for LVS" % (cell, design.spec["name"]), command)
    lines.append("* The layout's dummies have every terminal on %s and are not part of this schematic." % rail)
    lines.append(".subckt %s INP INN DP DN TAIL %s" % (cell, rail))
    for label, part, gate, drain in ((first.name, first, "INP", "DP"), (second.name, second, "INN", "DN")):
        lines.append("X%s %s %s TAIL %s %s w=%s l=%s ng=%d m=1" % (label, drain, gate, rail, QUADS[cell]["device"],
                                                                 micro(part.w), micro(part.l), part.fingers))
    lines += [".ends %s" % cell, ""]
    return "\n".join(lines)
