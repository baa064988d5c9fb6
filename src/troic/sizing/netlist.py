# Schematic netlists
#
# Writes the device table as SPICE subcircuits of kit devices: the top level
# and the input quads it instantiates.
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
    nodes = [drain] + ["%s_S%d" % (part.name, index) for index in range(1, part.series)] + [source]
    for index in range(part.series):
        lines.append("X%s_%d %s %s %s %s %s %s" % (part.name, index + 1, nodes[index], gate, nodes[index + 1], bulk,
                                                   device, size))
    return lines


def part_lines(part):
    # Instance lines of any part of the top level.
    if part.kind in ("nmos", "pmos"):
        return mos_lines(part)
    if part.kind == "rppd":
        plus, minus = part.nodes
        return ["X%s %s %s VSS rppd w=%s l=%s" % (part.name, plus, minus, micro(part.w), micro(part.l))]
    if part.kind == "cap_cmim":
        plus, minus = part.nodes
        return ["X%s %s %s cap_cmim w=%s l=%s" % (part.name, plus, minus, micro(part.w), micro(part.l))]
    raise ValueError("no netlist form for a part of kind %r" % part.kind)


def header(title, command):
    # First lines of a generated netlist.
    return ["* %s" % title, "* Written by `%s` from the device table; do not edit." % command]


def top_netlist(design, command):
    """The top level, with the input pairs as instances of their quads."""
    name = design.spec["name"]
    lines = header("%s: class-AB rail-to-rail buffer, schematic for LVS and the benches" % name, command)
    lines.append(".subckt %s VDD VSS INP INN OUT" % name)
    quads = {}
    for part in design.parts.values():
        if part.cell:
            quads.setdefault(part.cell, []).append(part)
            continue
        lines += part_lines(part)
    for cell, parts in sorted(quads.items()):
        first, second = (design.parts[label] for label in QUADS[cell]["pair"])
        tail = first.nodes[2]
        lines.append("X%s %s %s %s %s %s %s %s" % (cell.upper(), first.nodes[1], second.nodes[1], first.nodes[0],
                                                    second.nodes[0], tail, QUADS[cell]["rail"], cell))
    lines += [".ends %s" % name, ""]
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
