# Guard ring from kit taps
#
# Four tap PCells (ptap1 or ntap1) abut at the corners, so the ring is closed
# in active area. Their Metal1 stops short of each tap's ends, so corner
# patches close the Metal1 ring too.
import math

import gdstk

from troic.layout import draw, layers

# Kit tap geometry (nm): Metal1 inset from the sides and from the ends
TAP = {
    "ptap1": {"width": 780, "metal_side": 140, "metal_end": 160},
    # An ntap1 of 1 um keeps its buried n layer at the kit's minimum width.
    "ntap1": {"width": 1000, "metal_side": 80, "metal_end": 160},
}


def tap_name(device, length):
    return "troic_%s_w%d_l%d" % (device, TAP[device]["width"], length)


# The kit's contact rule and the PCell's contact spacing (nm)
CONT_SPACE = 180            # Cnt.b
CONT_PITCH = 340            # Cnt.a + Cnt.b
CONT_OVER = 70              # Cnt.c, the PCell's least contact inset
CORNER_LEFTOVER = 60        # least spare length of a side tap, see fit_inner


def fit_inner(device, inner):
    """Grow a ring's inner box upwards until its side taps keep their contacts clear of the corners.

    The PCell centres its contacts along a tap. An ntap1 of 1 um puts its
    outer contact column 80 nm inside its long edge, so a side tap's end
    contact must sit 100 nm or more from the end, which needs 60 nm of spare
    length. A ptap1 of 0.78 um keeps 140 nm and needs nothing.
    """
    x0, y0, x1, y1 = inner
    if device != "ntap1":
        return inner
    while True:
        length = y1 - y0
        count = (length - 2 * CONT_OVER + CONT_SPACE) // CONT_PITCH
        spare = length - (count * CONT_PITCH - CONT_SPACE + 2 * CONT_OVER)
        if spare >= CORNER_LEFTOVER:
            return (x0, y0, x1, y1)
        y1 += 10


def ring_variants(device, inner):
    """PCell variants for a ring whose inner edge is the box `inner` (nm)."""
    x0, y0, x1, y1 = inner
    width = TAP[device]["width"]
    horizontal = x1 - x0 + 2 * width
    vertical = y1 - y0
    return [
        {"name": tap_name(device, length), "device": device,
         "params": {"w": "%gu" % (width / 1000), "l": "%gu" % (length / 1000)}}
        for length in sorted({horizontal, vertical})
    ]


def guard_ring(cell, pcells, device, inner):
    """Place a closed tap ring around the box `inner` (nm) and return its outer box."""
    x0, y0, x1, y1 = inner
    tap = TAP[device]
    width = tap["width"]
    horizontal = pcells[tap_name(device, x1 - x0 + 2 * width)]
    vertical = pcells[tap_name(device, y1 - y0)]

    # Place the sides
    cell.add(gdstk.Reference(vertical, ((x0 - width) / 1000, y0 / 1000)))
    cell.add(gdstk.Reference(vertical, (x1 / 1000, y0 / 1000)))
    # Turn the horizontal taps a quarter turn about their origin
    for bottom in (y0 - width, y1):
        cell.add(gdstk.Reference(horizontal, ((x1 + width) / 1000, bottom / 1000), rotation=math.pi / 2))

    # Close Metal1 at the corners
    side, end = tap["metal_side"], tap["metal_end"]
    for left in (x0 - width, x1):
        for low, high in ((y0 - width + side, y0 + end + side), (y1 - end - side, y1 + width - side)):
            draw.rect(cell, layers.METAL1, left + side, low, left + width - side, high)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def ring_metal(device, inner):
    """The Metal1 band of the ring's left and right sides, for joining to it."""
    x0, _, x1, _ = inner
    tap = TAP[device]
    return (x0 - tap["width"] + tap["metal_side"], x1 + tap["metal_side"])
