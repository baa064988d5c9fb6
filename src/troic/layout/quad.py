# Common-centroid input quad
#
# doc/layout.md describes the arrangement. The row layout reads gate and
# strip positions off the kit's PCell and refuses a PCell whose geometry
# differs from what the ring was sized for.
from dataclasses import dataclass

import gdstk

from troic.layout import draw, layers, ring

# Generator margins (nm)
HEAD_CONTACT = 460      # gate contact row to its row's active edge
ROW_GAP = 1080          # active edge to active edge between the two rows
DUMMY_GAP = 300         # active edge of a row to its dummy
RING_CLEARANCE = 600    # devices and gate heads to the ring's inner edge
BUS_PITCH = 600         # Metal2 buses across a row
BUS_WIDTH = 300
STRAP_OFFSET = 500      # ring's outer edge to the first Metal3 strap
STRAP_PITCH = 600
STRAP_WIDTH = 300
STRAP_MINIMUM = 600     # strap length, for the Metal3 minimum area
POLY_OVERLAP = 100      # gate head overlap onto the PCell's gate end
VIA_REACH = layers.VIA_SIZE // 2 + layers.VIA_ENDCAP   # via centre to a wire's end
WIRE_SIDE = (BUS_WIDTH - layers.VIA_SIZE) // 2        # metal beside a via across a bus
STRIP_SIDE = 25         # Metal1 beside a via across a diffusion strip's pad
NWELL_OVER_TAP = 240    # n-well beyond the ntap1's active, as the PCell draws it

# PCell geometry (nm) that the row layout relies on and checks
DIFFUSION_END = 340     # active edge to the first gate
GATE_GAP = 380          # gate to gate across a shared diffusion
STRIP_INSET = 70        # Metal1 strip to its diffusion's outer edge
STRIP_WIDTH = 160

KINDS = {
    "n": {"device": "nmos", "tap": "ptap1", "rail": "VSS"},
    "p": {"device": "pmos", "tap": "ntap1", "rail": "VDD"},
}
PORTS = ("INP", "INN", "DP", "DN", "TAIL")


@dataclass(frozen=True)
class PairSize:
    """One device of the input pair: total width and length in metres, fingers in all."""

    w: float
    l: float
    fingers: int

    def unit_nm(self):
        # Check the size and return the finger width and length in nm.
        if self.fingers < 4 or self.fingers % 4:
            raise ValueError("fingers must be a multiple of 4 (two per row and device), not %r" % self.fingers)
        unit = self.w / self.fingers * 1e9
        length = self.l * 1e9
        for label, value, least in (("finger width", unit, 300), ("length", length, 300)):
            if value < least - 1e-6:
                raise ValueError("%s %.0f nm is under the %d nm the quad's contacts need" % (label, value, least))
            if abs(value - draw.snap(value)) > 1e-6:
                raise ValueError("%s %.3f nm is off the kit's %d nm grid" % (label, value, layers.GRID))
        return draw.snap(unit), draw.snap(length)


def row_order(fingers, row):
    # Return the device letter of each gate in a row.
    quarter = fingers // 4
    outer, inner = ("A", "B") if row == 0 else ("B", "A")
    return [outer] * quarter + [inner] * (2 * quarter) + [outer] * quarter


def diffusion_nets(order):
    # Name each diffusion of a row: tail where two blocks meet, else a drain.
    quarter = len(order) // 4
    nets = []
    for index in range(len(order) + 1):
        if (index - quarter) % 2 == 0:
            nets.append("TAIL")
        else:
            nets.append("D" + order[min(index, len(order) - 1)])
    return nets


def variant_names(kind, size):
    unit, length = size.unit_nm()
    device = KINDS[kind]["device"]
    row = "troic_%s_w%d_l%d_ng%d" % (device, unit * size.fingers, length, size.fingers)
    dummy = "troic_%s_w%d_l%d_ng1" % (device, unit, length)
    return row, dummy


def geometry(kind, size):
    """Device extents and ring box of a quad, in nm, before any PCell is made."""
    unit, length = size.unit_nm()
    row_width = 2 * DIFFUSION_END + size.fingers * length + (size.fingers - 1) * GATE_GAP
    dummy_width = 2 * DIFFUSION_END + length
    head = HEAD_CONTACT + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
    row1 = unit + ROW_GAP
    left = -DUMMY_GAP - dummy_width
    right = row_width + DUMMY_GAP + dummy_width
    inner = (left - RING_CLEARANCE, -head - RING_CLEARANCE,
             right + RING_CLEARANCE, row1 + unit + head + RING_CLEARANCE)
    return {"unit": unit, "length": length, "row_width": row_width, "dummy_width": dummy_width,
            "row1": row1, "head": head, "inner": inner}


def pcell_variants(kind, size):
    """Every kit PCell variant that one quad needs."""
    spec = KINDS[kind]
    shape = geometry(kind, size)
    row, dummy = variant_names(kind, size)
    unit, length = shape["unit"], shape["length"]
    devices = [
        {"name": row, "device": spec["device"],
         "params": {"w": "%gu" % (unit * size.fingers / 1000), "l": "%gu" % (length / 1000),
                    "ng": str(size.fingers)}},
        {"name": dummy, "device": spec["device"],
         "params": {"w": "%gu" % (unit / 1000), "l": "%gu" % (length / 1000), "ng": "1"}},
    ]
    return devices + ring.ring_variants(spec["tap"], shape["inner"])


def _gates_and_strips(cell, unit):
    # Read gate and Metal1 strip positions off a PCell and check them.
    gates = sorted({(x0, x1) for x0, _, x1, _ in _boxes(cell, layers.GATPOLY)})
    strips = sorted({(x0, x1) for x0, y0, x1, y1 in _boxes(cell, layers.METAL1) if y1 - y0 >= unit})
    if len(strips) != len(gates) + 1:
        raise ValueError("PCell %s has %d gates but %d diffusion strips" % (cell.name, len(gates), len(strips)))
    return gates, strips


def _boxes(cell, layer):
    return [tuple(int(round(v * 1000)) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=None)]


def _gate_head(cell, gate, activ_edge, downward):
    # Extend one gate past its active edge to a contacted head and return the contact row's bottom.
    x0, x1 = gate
    if downward:
        contact = activ_edge - HEAD_CONTACT - layers.CONT_SIZE
        draw.rect(cell, layers.GATPOLY, x0, contact - layers.CONT_POLY_ENCLOSURE,
                  x1, activ_edge - layers.CONT_POLY_ENCLOSURE - POLY_OVERLAP)
    else:
        contact = activ_edge + HEAD_CONTACT
        draw.rect(cell, layers.GATPOLY, x0, activ_edge + layers.CONT_POLY_ENCLOSURE + POLY_OVERLAP,
                  x1, contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE)
    draw.contact_row(cell, x0 + layers.CONT_POLY_ENCLOSURE, x1 - layers.CONT_POLY_ENCLOSURE, contact)
    return contact


def _band_bar(cell, x0, x1, contact):
    # Join a band's gate heads with a Metal1 bar and return its centre line.
    low = contact - layers.CONT_POLY_ENCLOSURE
    high = contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
    draw.rect(cell, layers.METAL1, x0, low, x1, high)
    return (low + high) // 2


def input_quad(name, kind, size, pcells):
    """Lay out one input quad and return its gdstk cell with labelled pins.

    kind is "n" (sg13_lv_nmos in a ptap ring, rail VSS) or "p" (sg13_lv_pmos in
    one n-well with an ntap ring, rail VDD). pcells maps the names from
    pcell_variants to gdstk cells made by the kit's PCells.
    """
    spec = KINDS[kind]
    shape = geometry(kind, size)
    unit, row1 = shape["unit"], shape["row1"]
    row_name, dummy_name = variant_names(kind, size)
    row_cell, dummy_cell = pcells[row_name], pcells[dummy_name]
    gates, strips = _gates_and_strips(row_cell, unit)
    dummy_gates, dummy_strips = _gates_and_strips(dummy_cell, unit)
    activ = draw.bbox_nm(row_cell, layers.ACTIV)
    if activ[2] != shape["row_width"] or len(gates) != size.fingers:
        raise ValueError("PCell %s is %d nm wide with %d gates; the quad expects %d nm and %d"
                         % (row_name, activ[2], len(gates), shape["row_width"], size.fingers))

    cell = gdstk.Cell(name)
    left_dummy = -DUMMY_GAP - shape["dummy_width"]
    right_dummy = shape["row_width"] + DUMMY_GAP
    inner = shape["inner"]
    ring_left, ring_right = ring.ring_metal(spec["tap"], inner)
    wires = {port: {} for port in PORTS}   # Metal2 lines per port, y to leftmost start

    for row, base in ((0, 0), (1, row1)):
        order = row_order(size.fingers, row)
        top = base + unit
        cell.add(gdstk.Reference(row_cell, (0, base / 1000)))

        # Gate heads into the bands
        outer_down = row == 0
        bars = {}
        for gate, letter in zip(gates, order):
            downward = (letter == "A") == outer_down
            edge = base if downward else top
            contact = _gate_head(cell, gate, edge, downward)
            bars.setdefault((letter, contact), []).append(gate)
        for (letter, contact), heads in bars.items():
            centre = _band_bar(cell, heads[0][0], heads[-1][1], contact)
            port = "INP" if letter == "A" else "INN"
            via_x = heads[-1][1] - layers.VIA_SIZE // 2 - layers.VIA_ENDCAP
            draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, via_x, centre, WIRE_SIDE, WIRE_SIDE)
            wires[port][centre] = min(via_x, wires[port].get(centre, via_x))

        # Drain and tail buses across the row
        nets = diffusion_nets(order)
        middle = base + draw.snap(unit / 2)
        bus_y = {"DA": middle - BUS_PITCH, "TAIL": middle, "DB": middle + BUS_PITCH}
        if bus_y["DA"] - BUS_WIDTH // 2 - 95 < base or bus_y["DB"] + BUS_WIDTH // 2 + 95 > top:
            raise ValueError("finger width %d nm leaves no room for three buses" % unit)
        for net in ("DA", "TAIL", "DB"):
            first = None
            for (x0, x1), strip_net in zip(strips, nets):
                if strip_net != net:
                    continue
                centre_x = (x0 + x1) // 2
                first = centre_x if first is None else first
                draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, centre_x, bus_y[net], STRIP_SIDE, WIRE_SIDE)
            port = {"DA": "DP", "DB": "DN", "TAIL": "TAIL"}[net]
            wires[port][bus_y[net]] = first

        # Dummies tied to the rail
        for origin, rail_edge in ((left_dummy, ring_left), (right_dummy, ring_right)):
            cell.add(gdstk.Reference(dummy_cell, (origin / 1000, base / 1000)))
            gate = (origin + dummy_gates[0][0], origin + dummy_gates[0][1])
            if row == 0:
                contact = _gate_head(cell, gate, base, True)
                low, high = contact - layers.CONT_POLY_ENCLOSURE, top
            else:
                contact = _gate_head(cell, gate, top, False)
                low, high = base, contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
            metal_left = origin + dummy_strips[0][0]
            metal_right = origin + dummy_strips[-1][1]
            draw.rect(cell, layers.METAL1, min(metal_left, rail_edge), low,
                      max(metal_right, rail_edge + layers.METAL1_SPACE), high)

    # Guard ring, and one n-well over the PMOS quad
    outer = ring.guard_ring(cell, pcells, spec["tap"], inner)
    if kind == "p":
        draw.rect(cell, layers.NWELL, outer[0] - NWELL_OVER_TAP, outer[1] - NWELL_OVER_TAP,
                  outer[2] + NWELL_OVER_TAP, outer[3] + NWELL_OVER_TAP)
    draw.pin(cell, layers.METAL1, spec["rail"], outer[0] + 200, outer[3] - 500, outer[2] - 200, outer[3] - 300)

    # Metal3 straps right of the ring, one a port
    for index, port in enumerate(PORTS):
        strap_x = outer[2] + STRAP_OFFSET + index * STRAP_PITCH + STRAP_WIDTH // 2
        ys = []
        for y, start in sorted(wires[port].items()):
            draw.rect(cell, layers.METAL2, start - VIA_REACH, y - BUS_WIDTH // 2, strap_x + VIA_REACH, y + BUS_WIDTH // 2)
            draw.via_pad(cell, layers.VIA2, layers.METAL2, layers.METAL3, strap_x, y, WIRE_SIDE, WIRE_SIDE)
            ys.append(y)
        # Keep a strap with one wire above the Metal3 minimum area (M3.d).
        low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
        if high - low < STRAP_MINIMUM:
            low, high = low - (STRAP_MINIMUM - (high - low)) // 2, low + (STRAP_MINIMUM + (high - low)) // 2
        draw.pin(cell, layers.METAL3, port, strap_x - STRAP_WIDTH // 2, low, strap_x + STRAP_WIDTH // 2, high)
    return cell
