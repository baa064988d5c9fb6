# Miller capacitor array
#
# Two capacitors with a shared top plate, drawn as equal cap_cmim units from
# the kit's PCell in two rows on a common centroid. Each unit keeps its own
# Metal5 bottom plate, which a Metal5 stub takes out of the array to a Metal4
# bus around it. One TopMetal1 sheet joins the top plates and leaves the
# array to the left, where a via stack takes it down to Metal3.
import numbers
from dataclasses import dataclass

import gdstk

from troic.layout import draw, layers

# Generator margins (nm)
PLATE_MARGIN = layers.MIM_METAL5_ENCLOSURE   # MIM edge to its Metal5 plate's edge
PLATE_GAP = layers.WIDE_METAL_SPACE          # plate to plate
STUB_WIDTH = 1200       # Metal5 from a plate out to its bus
BUS_WIDTH = 1000        # Metal4 buses and side lines
BUS_GAP = 600           # array to bus, bus to bus, side line to the top plate's stack
VIA_MARGIN = 50         # metal beyond a via on every side (Vn.c1)
# Top plate's stack, two by two TopVia1 in TopMetal1 (TV1.d)
STACK_SIDE = 2 * (layers.TOPVIA1_SIZE + layers.TOPVIA1_TOPMETAL1_ENCLOSURE) + layers.TOPVIA1_SPACE

PORT_EDGE = BUS_GAP + BUS_WIDTH   # array edge to a side line's outer edge


@dataclass(frozen=True)
class Capacitor:
    """One Miller capacitor: nets (top, bottom), one unit's width and length in metres, unit count."""

    name: str
    nodes: tuple
    w: float
    l: float
    units: int


def _refuse(name, message, *values):
    raise ValueError(("%s: " % name) + message % values)


def _unit_nm(capacitor):
    # Check one capacitor and return its unit's width and length in nm and its unit count.
    name = getattr(capacitor, "name", None)
    if not isinstance(name, str) or not name:
        raise ValueError("a capacitor has no name: %r" % (capacitor,))
    for attribute in ("nodes", "w", "l", "units"):
        if not hasattr(capacitor, attribute):
            _refuse(name, "no %s given", attribute)
    nodes = capacitor.nodes
    if (not isinstance(nodes, (tuple, list)) or len(nodes) != 2
            or not all(isinstance(node, str) and node for node in nodes)):
        _refuse(name, "nodes must be two net names (top, bottom), not %r", nodes)
    if nodes[0] == nodes[1]:
        _refuse(name, "top and bottom plate are both on %s", nodes[0])
    units = capacitor.units
    if isinstance(units, bool) or not isinstance(units, int):
        _refuse(name, "unit count must be an integer, not %r", units)
    if units < 2 or units % 2:
        _refuse(name, "%d units allow no common centroid in two rows; give an even count of 2 or more", units)

    sides = []
    for label, value in (("width", capacitor.w), ("length", capacitor.l)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value > 0:
            _refuse(name, "unit %s must be a positive length in metres, not %r", label, value)
        side = value * 1e9
        if abs(side - draw.snap(side)) > 1e-6:
            _refuse(name, "unit %s %.3f nm is off the kit's %d nm grid", label, side, layers.GRID)
        side = draw.snap(side)
        if side < layers.MIM_WIDTH:
            _refuse(name, "unit %s %d nm is under the kit's least MIM width of %d nm (MIM.a)",
                    label, side, layers.MIM_WIDTH)
        sides.append(side)
    width, length = sides
    area = width * length
    if area < layers.MIM_AREA_MIN:
        _refuse(name, "unit area %.4f um2 is under the kit's least MIM area of %.2f um2 (MIM.f)",
                area / 1e6, layers.MIM_AREA_MIN / 1e6)
    if area > layers.MIM_AREA_MAX:
        _refuse(name, "unit area %.1f um2 is over the kit's largest MIM area of %.0f um2 (MIM.g)",
                area / 1e6, layers.MIM_AREA_MAX / 1e6)
    return width, length, units


def checked_units(capacitors):
    """The unit width and length (nm), unit count and nets of the two capacitors, checked."""
    if not isinstance(capacitors, (tuple, list)) or len(capacitors) != 2:
        raise ValueError("the Miller array takes two capacitors, not %r" % (capacitors,))
    first, second = capacitors
    first_unit = _unit_nm(first)
    second_unit = _unit_nm(second)
    if first.name == second.name:
        raise ValueError("both capacitors are named %s" % first.name)

    # Pair the two capacitors
    if second_unit[:2] != first_unit[:2]:
        _refuse(second.name, "unit of %d x %d nm differs from %s's %d x %d nm; the array needs equal units",
                second_unit[0], second_unit[1], first.name, first_unit[0], first_unit[1])
    if second_unit[2] != first_unit[2]:
        _refuse(second.name, "%d units against %s's %d allow no common centroid in two rows",
                second_unit[2], first.name, first_unit[2])
    if second.nodes[0] != first.nodes[0]:
        _refuse(second.name, "top plate on %s, but %s's is on %s; the top plates must share one net",
                second.nodes[0], first.name, first.nodes[0])
    if second.nodes[1] == first.nodes[1]:
        _refuse(second.name, "bottom plate on %s, as %s's is", second.nodes[1], first.name)
    width, length, units = first_unit
    return {"width": width, "length": length, "units": units, "top": first.nodes[0],
            "bottoms": (first.nodes[1], second.nodes[1]), "names": (first.name, second.name)}


def row_order(units, row):
    """The capacitor (0 or 1) of each column in a row of `units` columns.

    Each row holds half the units of each capacitor and the second row is the
    first one's complement, so both capacitors share one centroid. The first
    half of a row alternates, and the second half mirrors it (ABBA) or, where
    the half has an odd length, mirrors its complement (AB, ABABAB).
    """
    half = units // 2
    first = [index % 2 for index in range(half)]
    if half % 2 == 0:
        second = first[::-1]
    else:
        second = [1 - index for index in first[::-1]]
    order = first + second
    return order if row == 0 else [1 - index for index in order]


def variant_name(width, length):
    return "troic_cmim_w%d_l%d" % (width, length)


def pcell_variants(capacitors):
    """Every kit PCell variant that one Miller array needs."""
    size = checked_units(capacitors)
    width, length = size["width"], size["length"]
    return [{"name": variant_name(width, length), "device": "cmim",
             "params": {"w": "%gu" % (width / 1000), "l": "%gu" % (length / 1000)}}]


def geometry(width, length, units):
    """Plate boxes, bus lines and extents of an array, in nm."""
    plate_width = width + 2 * PLATE_MARGIN
    plate_length = length + 2 * PLATE_MARGIN
    array_width = units * plate_width + (units - 1) * PLATE_GAP
    array_height = 2 * plate_length + PLATE_GAP
    plates = []
    for row in (0, 1):
        for column, capacitor in enumerate(row_order(units, row)):
            x0 = column * (plate_width + PLATE_GAP)
            y0 = row * (plate_length + PLATE_GAP)
            plates.append({"row": row, "column": column, "capacitor": capacitor,
                           "box": (x0, y0, x0 + plate_width, y0 + plate_length)})

    # Bus lines below and above the array, the first capacitor's nearest below
    near = (BUS_GAP, BUS_GAP + BUS_WIDTH)
    far = (2 * BUS_GAP + BUS_WIDTH, 2 * (BUS_GAP + BUS_WIDTH))
    buses = {
        (0, 0): (-near[1], -near[0]), (0, 1): (-far[1], -far[0]),
        (1, 1): (array_height + near[0], array_height + near[1]),
        (1, 0): (array_height + far[0], array_height + far[1]),
    }
    sides = {0: (-PORT_EDGE, -BUS_GAP), 1: (array_width + BUS_GAP, array_width + PORT_EDGE)}
    return {"plates": plates, "buses": buses, "sides": sides,
            "array": (0, 0, array_width, array_height)}


def _check_pcell(cell, width, length):
    # Refuse a PCell whose MIM or Metal5 differs from what the array expects.
    mim = draw.bbox_nm(cell, layers.MIM)
    plate = draw.bbox_nm(cell, layers.METAL5)
    if mim != (0, 0, width, length) or plate != (-PLATE_MARGIN, -PLATE_MARGIN,
                                                 width + PLATE_MARGIN, length + PLATE_MARGIN):
        raise ValueError("PCell %s has MIM %s and Metal5 %s; the array expects a %d x %d nm MIM in a plate %d nm wider"
                         % (cell.name, mim, plate, width, length, PLATE_MARGIN))


def via_grid(cell, via, size, space, box, margin, array_space=None):
    """Fill a box (nm) with vias of one size at the least pitch, `margin` inside its edges.

    An array of more than three rows and columns takes `array_space` instead
    of `space`, where it is given.
    """
    x0, y0, x1, y1 = box
    pitch = size + space
    columns = (x1 - x0 - 2 * margin + space) // pitch
    rows = (y1 - y0 - 2 * margin + space) // pitch
    if array_space is not None and columns > 3 and rows > 3:
        space = array_space
        pitch = size + space
        columns = (x1 - x0 - 2 * margin + space) // pitch
        rows = (y1 - y0 - 2 * margin + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError("no room for a via in %s" % (box,))
    left = draw.snap(x0 + (x1 - x0 - columns * pitch + space) / 2)
    bottom = draw.snap(y0 + (y1 - y0 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            draw.rect(cell, via, x, y, x + size, y + size)


def _lower_vias(cell, box, via):
    # Fill a box with Via3 or Via4.
    via_grid(cell, via, layers.VIA_SIZE, layers.VIA_SPACE, box, VIA_MARGIN, layers.VIA_ARRAY_SPACE)


def miller_array(name, capacitors, pcells):
    """Lay out the two Miller capacitors and return the gdstk cell with labelled pins.

    capacitors holds two objects with name, nodes (top, bottom), w and l of
    one unit in metres, and units. pcells maps the name from pcell_variants to
    the gdstk cell made by the kit's PCell.
    """
    size = checked_units(capacitors)
    width, length, units = size["width"], size["length"], size["units"]
    unit_name = variant_name(width, length)
    if unit_name not in pcells:
        raise ValueError("no PCell %s among the %d given; make those of pcell_variants first"
                         % (unit_name, len(pcells)))
    unit_cell = pcells[unit_name]
    _check_pcell(unit_cell, width, length)
    shape = geometry(width, length, units)
    x0, y0, x1, y1 = shape["array"]
    cell = gdstk.Cell(name)

    # Units and their bottom plate stubs
    reach = {}   # (side, capacitor) to the leftmost and rightmost stub edge
    for plate in shape["plates"]:
        left, bottom, right, top = plate["box"]
        cell.add(gdstk.Reference(unit_cell, ((left + PLATE_MARGIN) / 1000, (bottom + PLATE_MARGIN) / 1000)))
        side, capacitor = plate["row"], plate["capacitor"]
        bus_low, bus_high = shape["buses"][(side, capacitor)]
        centre = draw.snap((left + right) / 2)
        stub_left, stub_right = centre - STUB_WIDTH // 2, centre + STUB_WIDTH // 2
        if side == 0:
            draw.rect(cell, layers.METAL5, stub_left, bus_low, stub_right, bottom)
        else:
            draw.rect(cell, layers.METAL5, stub_left, top, stub_right, bus_high)
        _lower_vias(cell, (stub_left, bus_low, stub_right, bus_high), layers.VIA4)
        known = reach.get((side, capacitor), (stub_left, stub_right))
        reach[(side, capacitor)] = (min(known[0], stub_left), max(known[1], stub_right))

    # Metal4 buses, the first capacitor's closed on the left and the second's on the right
    for (side, capacitor), (bus_low, bus_high) in shape["buses"].items():
        line_left, line_right = shape["sides"][capacitor]
        stub_left, stub_right = reach[(side, capacitor)]
        if capacitor == 0:
            draw.rect(cell, layers.METAL4, line_left, bus_low, stub_right, bus_high)
        else:
            draw.rect(cell, layers.METAL4, stub_left, bus_low, line_right, bus_high)
    for capacitor in (0, 1):
        line_left, line_right = shape["sides"][capacitor]
        lows = [low for (_, owner), (low, _) in shape["buses"].items() if owner == capacitor]
        highs = [high for (_, owner), (_, high) in shape["buses"].items() if owner == capacitor]
        draw.rect(cell, layers.METAL4, line_left, min(lows), line_right, max(highs))

    # Bottom plate pins, level with the nearest bus below
    pin_low, pin_high = shape["buses"][(0, 0)]
    stack_right = -PORT_EDGE - BUS_GAP
    stack_left = stack_right - STACK_SIDE
    for capacitor, (pin_left, pin_right) in ((0, (stack_left, -BUS_GAP)), (1, shape["sides"][1])):
        line_left, line_right = shape["sides"][capacitor]
        _lower_vias(cell, (line_left, pin_low, line_right, pin_high), layers.VIA3)
        draw.pin(cell, layers.METAL3, size["bottoms"][capacitor], pin_left, pin_low, pin_right, pin_high)

    # Top plate sheet and its stack on the left
    sheet = PLATE_MARGIN - layers.MIM_TOPMETAL1_SPACE   # sheet edge inside the outer plates' edge
    draw.rect(cell, layers.TOPMETAL1, x0 + sheet, y0 + sheet, x1 - sheet, y1 - sheet)
    middle = draw.snap((y0 + y1) / 2)
    stack = (stack_left, middle - STACK_SIDE // 2, stack_right, middle + STACK_SIDE // 2)
    # Run the strap into the sheet so the two overlap rather than abut.
    draw.rect(cell, layers.TOPMETAL1, stack[0], stack[1], x0 + STACK_SIDE, stack[3])
    via_grid(cell, layers.TOPVIA1, layers.TOPVIA1_SIZE, layers.TOPVIA1_SPACE, stack,
             layers.TOPVIA1_TOPMETAL1_ENCLOSURE)
    draw.rect(cell, layers.METAL5, *stack)
    _lower_vias(cell, stack, layers.VIA4)
    draw.rect(cell, layers.METAL4, *stack)
    _lower_vias(cell, stack, layers.VIA3)
    draw.pin(cell, layers.METAL3, size["top"], *stack)
    return cell
