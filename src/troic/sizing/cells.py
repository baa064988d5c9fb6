# Leaf cells of bb_buffer
#
# Every part of the device table lies in one leaf cell. A MOS cell lists its
# rows, each of one device type, length and finger width. doc/layout.md
# gives the reasons for the grouping.
QUAD_CELLS = {
    "input_quad_n": ("MN1", "MN2"),
    "input_quad_p": ("MP1", "MP2"),
}
MOS_CELLS = {
    "unit_sources": (("MB3", "MB4", "MBN", "MBABN", "MPT", "MP3", "MP4"),),
    "bias_core": (("MB1", "MB2", "MS3"), ("MB1C", "MB2C"), ("MNR", "MSP", "MSABP", "MSSW"), ("MS1",)),
    "startup_stack": (("MS2",),),
    "summing_mirror": (("MN3", "MN4"), ("MN5", "MN6")),
    "pmos_cascodes": (("MP5", "MP6", "MPR"),),
    "current_switch": (("MPSW", "MPSWR"), ("MN7", "MNT")),
    "classab_control": (("MNAB", "MNF"), ("MNABR",), ("MPAB",), ("MPF",), ("MPABR",)),
    "output_stage": (("MPOUT", "MPOR"), ("MNOUT", "MNOR")),
}
PASSIVE_CELLS = {
    "bias_resistors": ("RB", "RCN", "RCP", "RSW"),
    "zero_resistors": ("RZ1", "RZ2"),
    "miller_array": ("CC1", "CC2"),
}
RAILS = ("VDD", "VSS")
# Nets whose wiring capacitance the leaf cells and the top level keep low:
# the gates of MPOUT and MNOUT, which the troic architecture (section Layout)
# limits to 40 fF of extracted wiring each, the Miller nodes beyond RZ1 and
# RZ2, and the folding nodes and the two ends of the floating source. On the
# extracted netlist at fs, -40 °C, where MPF carries almost no current, the
# wiring on FL alone took the loop's GBW from 1.23 to 0.95 MHz, and at ff,
# 85 °C the wiring on TL, TR, BL, BR, FL and D5 cost about 4° of phase margin.
QUIET_NETS = ("A", "B", "Z1", "Z2", "FL", "D5", "TL", "TR", "BL", "BR")
# Order of the instances in the top level. Bias before signal path lets
# ngspice find the follower's operating point at tt, 27 °C without gmin
# stepping, where the order of the three tables above needed it and met a
# missing pivot on the way.
ORDER = ("bias_core", "startup_stack", "unit_sources", "bias_resistors", "input_quad_n", "input_quad_p",
         "current_switch", "summing_mirror", "pmos_cascodes", "classab_control", "output_stage", "zero_resistors",
         "miller_array")


class CellError(ValueError):
    """A device table that the leaf cells do not cover exactly."""


def members():
    """{cell: part names} of every leaf cell."""
    cells = {cell: tuple(names) for cell, names in QUAD_CELLS.items()}
    cells.update({cell: tuple(name for row in rows for name in row) for cell, rows in MOS_CELLS.items()})
    cells.update({cell: tuple(names) for cell, names in PASSIVE_CELLS.items()})
    if sorted(cells) != sorted(ORDER):
        raise CellError("the instance order %s does not list the leaf cells %s" % (ORDER, sorted(cells)))
    return {cell: cells[cell] for cell in ORDER}


def assign(parts):
    """Set each part's cell, refusing a part in no cell or in two and a cell part that is not in the table."""
    owner = {}
    for cell, names in members().items():
        for name in names:
            if name in owner:
                raise CellError("%s lies in both %s and %s" % (name, owner[name], cell))
            if name not in parts:
                raise CellError("the cell %s lists %s, which the device table does not hold" % (cell, name))
            owner[name] = cell
    missing = sorted(set(parts) - set(owner))
    if missing:
        raise CellError("no leaf cell draws %s" % ", ".join(missing))
    for name, part in parts.items():
        part.cell = owner[name]


def stack_nodes(part, first, last):
    """Nodes of a series stack from one end to the other: a MOS stack's or an rppd's segments."""
    return [first] + ["%s_S%d" % (part.name, index) for index in range(1, part.series)] + [last]


def nets(part):
    """Every net of a part, the inner nodes of a series stack included."""
    if part.kind in ("nmos", "pmos"):
        drain, gate, source, bulk = part.nodes
        return stack_nodes(part, drain, source) + [gate, bulk]
    if part.kind == "rppd":
        return stack_nodes(part, *part.nodes) + ["VSS"]
    return list(part.nodes)


def ports(parts, cell, top_ports):
    """Ports of a leaf cell: its nets that other cells or the top level use, signals sorted, then the rails."""
    inside, outside = set(), set(top_ports)
    for part in parts.values():
        (inside if part.cell == cell else outside).update(nets(part))
    shared = inside & (outside | set(RAILS))
    signals = sorted(shared - set(RAILS))
    return signals + [rail for rail in RAILS if rail in shared]
