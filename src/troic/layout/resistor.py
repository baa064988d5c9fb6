# Serpentine rppd resistors
#
# doc/layout.md describes the arrangement. Each resistor is a row of equal
# kit rppd PCells joined end to end on Metal1, with a dummy at each end of the
# row, and one ptap ring on VSS encloses every resistor of the cell.
import numbers
from dataclasses import dataclass

import gdstk

from troic.layout import draw, layers, ring

DEVICE = "rppd"
TAP = "ptap1"
RAIL = "VSS"            # ring, substrate terminal and dummies

# Kit limits (nm)
MINIMUM_WIDTH = 500     # Rppd.a, rppd_minW
MINIMUM_LENGTH = 500    # rppd_minL

# Generator margins (nm)
SEGMENT_SPACE = 180     # body to body; Gat.b, the least that the kit's DRC deck passes
# Between resistors of another size the SalBlock, pSD and EXTBlock of the
# longer body face the shorter one's head instead of merging with it. Sal.b
# then asks 420 between the two SalBlocks, each 200 beside its body.
RESISTOR_SPACE = 820    # body to body between resistors of unequal segments
RING_CLEARANCE = 400    # PCell extent to the ring's inner edge; EXTB.c asks 310 to the tap's pSD
PIN_WIDTH = 300
PIN_LENGTH = 600        # along the ring side, for the Metal3 minimum area (M3.d)
RISER_WIDTH = layers.VIA_SIZE + 2 * layers.VIA_ENDCAP
VIA_REACH = layers.VIA_SIZE // 2 + layers.VIA_ENDCAP   # via centre to a wire's end

# PCell geometry (nm) that the layout relies on and checks. The body runs
# from y = 0 to the segment length, and the heads lie below and above it.
BODY = (128, 0)         # PolyRes, the resistor body
BODY_SIDE = 200         # SalBlock and EXTBlock beside the body
HEAD_REACH = 610        # pSD and EXTBlock beyond each end of the body
HEAD_METAL = (20, 130, 300)   # Metal1 inset from the body's sides, gap to the body, height


@dataclass(frozen=True)
class Resistor:
    """One resistor drawn as `series` equal segments, each w wide and l long (metres)."""

    name: str
    nodes: tuple
    w: float
    l: float
    series: int


def segment_nm(resistor):
    """Check one resistor and return its segment width and length in nm."""
    name = getattr(resistor, "name", "?")
    try:
        width, length, series = resistor.w * 1e9, resistor.l * 1e9, resistor.series
        plus, minus = resistor.nodes
    except (AttributeError, TypeError, ValueError) as error:
        raise ValueError("resistor %s is garbled: %s" % (name, error))
    if not isinstance(series, numbers.Integral) or isinstance(series, bool) or series < 1:
        raise ValueError("resistor %s needs a whole number of segments of at least 1, not %r" % (name, series))
    if not (isinstance(plus, str) and isinstance(minus, str) and plus and minus):
        raise ValueError("resistor %s needs two node names, not %r" % (name, resistor.nodes))
    for label, value, least in (("width", width, MINIMUM_WIDTH), ("segment length", length, MINIMUM_LENGTH)):
        if abs(value - draw.snap(value)) > 1e-3:
            raise ValueError("resistor %s: %s %.3f nm is off the kit's %d nm grid" % (name, label, value, layers.GRID))
        if draw.snap(value) < least:
            raise ValueError("resistor %s: %s %d nm is under the kit's %d nm" % (name, label, draw.snap(value), least))
    return draw.snap(width), draw.snap(length)


def micrometres(nm):
    # Write a length in nm as an exact PCell value in um.
    whole, part = divmod(nm, 1000)
    return ("%d.%03d" % (whole, part)).rstrip("0").rstrip(".") + "u"


def variant_name(width, length):
    return "troic_%s_w%d_l%d" % (DEVICE, width, length)


def ends(series):
    """The two free ends of a chain: (segment, side) of plus and of minus, side 0 bottom and 1 top."""
    # Segment k joins k + 1 at the top when k is odd and at the bottom when k is even.
    return (1, 0), (series, 1 if series % 2 else 0)


def geometry(resistors):
    """Column positions and ring box of a resistor cell, in nm, before any PCell is made."""
    if not resistors:
        raise ValueError("a resistor cell needs at least one resistor")
    names = [getattr(resistor, "name", "?") for resistor in resistors]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError("resistor name(s) %s given twice" % ", ".join(twice))

    # Lay the rows of segments side by side, a dummy at each end of each row
    rows = []
    x = 0
    for resistor in resistors:
        width, length = segment_nm(resistor)
        if rows and (rows[-1]["width"], rows[-1]["length"]) != (width, length):
            x += RESISTOR_SPACE - SEGMENT_SPACE
        columns = []
        for _ in range(resistor.series + 2):
            columns.append(x)
            x += width + SEGMENT_SPACE
        rows.append({"resistor": resistor, "width": width, "length": length, "columns": columns})
    right = x - SEGMENT_SPACE
    top = max(row["length"] for row in rows)
    inner = (-BODY_SIDE - RING_CLEARANCE, -HEAD_REACH - RING_CLEARANCE,
             right + BODY_SIDE + RING_CLEARANCE, top + HEAD_REACH + RING_CLEARANCE)
    return {"rows": rows, "inner": inner}


def pcell_variants(resistors):
    """Every kit PCell variant that one resistor cell needs."""
    shape = geometry(resistors)
    segments = {}
    for row in shape["rows"]:
        name = variant_name(row["width"], row["length"])
        segments[name] = {"name": name, "device": DEVICE,
                          "params": {"w": micrometres(row["width"]), "l": micrometres(row["length"]), "b": "0"}}
    return list(segments.values()) + ring.ring_variants(TAP, shape["inner"])


def _check_segment(cell, width, length):
    # Check that a PCell has the body and heads that the layout expects.
    bodies = draw_boxes(cell, BODY)
    if bodies != [(0, 0, width, length)]:
        raise ValueError("PCell %s has the body %s; the layout expects (0, 0, %d, %d)"
                         % (cell.name, bodies, width, length))
    inset, gap, height = HEAD_METAL
    heads = [(inset, -gap - height, width - inset, -gap), (inset, length + gap, width - inset, length + gap + height)]
    if sorted(set(draw_boxes(cell, layers.METAL1))) != heads:
        raise ValueError("PCell %s has its Metal1 heads at %s; the layout expects %s"
                         % (cell.name, sorted(set(draw_boxes(cell, layers.METAL1))), heads))
    extent = draw.bbox_nm(cell)
    expected = (-BODY_SIDE, -HEAD_REACH, width + BODY_SIDE, length + HEAD_REACH)
    if extent != expected:
        raise ValueError("PCell %s spans %s; the layout expects %s" % (cell.name, extent, expected))
    return heads


def draw_boxes(cell, layer):
    # Boxes of one layer in a cell and its references, in nm.
    return sorted(tuple(int(round(v * 1000)) for corner in p.bounding_box() for v in corner)
                  for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=None))


def _riser(cell, x, head_y, pin_y):
    # Run Metal2 from a via on a head to a via under its Metal3 pin.
    half = layers.VIA_SIZE // 2
    low, high = sorted((head_y, pin_y))
    draw.rect(cell, layers.VIA1, x - half, head_y - half, x + half, head_y + half)
    draw.rect(cell, layers.METAL2, x - RISER_WIDTH // 2, low - VIA_REACH, x + RISER_WIDTH // 2, high + VIA_REACH)
    draw.rect(cell, layers.VIA2, x - half, pin_y - half, x + half, pin_y + half)


def resistor_cell(name, resistors, pcells):
    """Lay out serpentine rppd resistors side by side in one ptap ring and return the gdstk cell.

    resistors holds objects with name, nodes (plus, minus), w and l (metres,
    one segment) and series (the segment count). pcells maps the names from
    pcell_variants to gdstk cells made by the kit's PCells. The ports are
    Metal3 pins over the ring, one per net of a resistor end, and VSS.
    """
    shape = geometry(resistors)
    inner = shape["inner"]
    band = ring.TAP[TAP]["width"] // 2            # ring's outer edge to its centre line
    band_y = (inner[1] - band, inner[3] + band)   # centre lines of the bottom and top sides
    cell = gdstk.Cell(name)

    # Refuse a net that two free ends would need to share a pin
    free = {}
    for row in shape["rows"]:
        resistor = row["resistor"]
        for node, (segment, side) in zip(resistor.nodes, ends(resistor.series)):
            if node != RAIL and node in free:
                raise ValueError("net %s meets the ends of both %s and %s; join them outside the cell"
                                 % (node, free[node][0], resistor.name))
            free.setdefault(node, (resistor.name, row, segment, side))

    for row in shape["rows"]:
        resistor, width, length = row["resistor"], row["width"], row["length"]
        segment_cell = pcells[variant_name(width, length)]
        heads = _check_segment(segment_cell, width, length)
        columns = row["columns"]
        for x in columns:
            cell.add(gdstk.Reference(segment_cell, (x / 1000, 0)))

        # Join the segments end to end, alternately at top and bottom
        for segment in range(1, resistor.series):
            x0, y0, _, y1 = heads[0 if segment % 2 == 0 else 1]
            draw.rect(cell, layers.METAL1, columns[segment] + x0, y0, columns[segment + 1] + width - x0, y1)

        # Tie both heads of each dummy to the ring
        for x in (columns[0], columns[-1]):
            for side in (0, 1):
                _tie(cell, heads[side], x, side, band_y)

        # Free ends to the ring or to a pin
        for node, (segment, side) in zip(resistor.nodes, ends(resistor.series)):
            x = columns[segment]
            if node == RAIL:
                _tie(cell, heads[side], x, side, band_y)
                continue
            x0, y0, x1, y1 = heads[side]
            centre = draw.snap(x + (x0 + x1) / 2)
            _riser(cell, centre, draw.snap((y0 + y1) / 2), band_y[side])
            draw.pin(cell, layers.METAL3, node, centre - PIN_WIDTH // 2, band_y[side] - PIN_LENGTH // 2,
                     centre + PIN_WIDTH // 2, band_y[side] + PIN_LENGTH // 2)

    # Guard ring with its VSS pin on the left side
    outer = ring.guard_ring(cell, pcells, TAP, inner)
    centre_x, centre_y = outer[0] + band, draw.snap((inner[1] + inner[3]) / 2)
    half = layers.VIA_SIZE // 2
    draw.rect(cell, layers.VIA1, centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    draw.rect(cell, layers.METAL2, centre_x - PIN_LENGTH // 2, centre_y - PIN_WIDTH // 2,
              centre_x + PIN_LENGTH // 2, centre_y + PIN_WIDTH // 2)
    draw.rect(cell, layers.VIA2, centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    draw.pin(cell, layers.METAL3, RAIL, centre_x - PIN_LENGTH // 2, centre_y - PIN_WIDTH // 2,
             centre_x + PIN_LENGTH // 2, centre_y + PIN_WIDTH // 2)
    return cell


def _tie(cell, head, x, side, band_y):
    # Run a head's Metal1 straight out to the ring's centre line.
    x0, y0, x1, y1 = head
    if side == 0:
        draw.rect(cell, layers.METAL1, x + x0, band_y[0], x + x1, y1)
    else:
        draw.rect(cell, layers.METAL1, x + x0, y0, x + x1, band_y[1])
