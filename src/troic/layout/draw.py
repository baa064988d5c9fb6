# Drawing helpers
#
# Generators work in integer nanometres on the kit's 5 nm grid and hand
# gdstk micrometres only here.
import gdstk

from troic.layout import layers


def snap(value):
    # Round a length in nm to the kit grid.
    return int(round(value / layers.GRID)) * layers.GRID


def rect(cell, layer, x0, y0, x1, y1):
    # Add one rectangle, corners in nm.
    if x1 <= x0 or y1 <= y0:
        raise ValueError("empty rectangle on layer %s: (%s, %s) to (%s, %s)" % (layer, x0, y0, x1, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def via_pad(cell, via, below, above, x, y, below_side, above_side):
    # Draw a via centred at (x, y) with its end caps along x on both metals.
    half = layers.VIA_SIZE // 2
    rect(cell, via, x - half, y - half, x + half, y + half)
    ends = half + layers.VIA_ENDCAP
    rect(cell, below, x - ends, y - half - below_side, x + ends, y + half + below_side)
    rect(cell, above, x - ends, y - half - above_side, x + ends, y + half + above_side)


def contact_row(cell, x0, x1, y0):
    # Fill [x0, x1] with a centred row of contacts whose bottom edge is y0.
    pitch = layers.CONT_SIZE + layers.CONT_SPACE
    count = (x1 - x0 + layers.CONT_SPACE) // pitch
    if count < 1:
        raise ValueError("no room for a contact between %d and %d nm" % (x0, x1))
    used = count * pitch - layers.CONT_SPACE
    start = snap(x0 + (x1 - x0 - used) / 2)
    for index in range(count):
        left = start + index * pitch
        rect(cell, layers.CONT, left, y0, left + layers.CONT_SIZE, y0 + layers.CONT_SIZE)


def pin(cell, metal, name, x0, y0, x1, y1):
    # Mark a pin shape and its label on a metal, in this cell.
    pin_layer, text_layer = layers.PIN_LAYERS[metal]
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                         layer=text_layer[0], texttype=text_layer[1]))


def bbox_nm(cell, layer=None):
    # Bounding box of a cell in nm, optionally of one layer only.
    if layer is None:
        box = cell.bounding_box()
    else:
        polygons = [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        if not polygons:
            return None
        xs = [x for p in polygons for x, _ in p.points]
        ys = [y for p in polygons for _, y in p.points]
        box = ((min(xs), min(ys)), (max(xs), max(ys)))
    (x0, y0), (x1, y1) = box
    return tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1))
