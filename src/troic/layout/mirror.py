# Mirror rows and MOS leaf cells
#
# A row draws devices of one type, length and finger width as kit PCell
# fingers in a common-centroid order. Neighbouring fingers share a diffusion
# wherever their nets allow, so a row is a few PCell islands side by side.
# Gates leave the row downwards into contacted bands, one band per gate
# net, and diffusions leave it upwards to one Metal2 bus per net. Metal2
# lines run right to one Metal3 strap per net outside the rings. Each row
# ends in a one-finger dummy tied to its ring. Quiet nets, which the caller
# names, get free tracks beside their bands, buses and straps.
# doc/layout.md describes it.
from dataclasses import dataclass, field

import gdstk

from troic.layout import draw, layers, quad, ring
from troic.sizing import cells

# Generator margins (nm)
ISLAND_GAP = 400        # active edge to active edge between islands
DUMMY_GAP = 400         # active edge of a row to its dummy
HEAD_CONTACT = 460      # row's active edge to the top of the first band's contacts
BAND_PITCH = 600        # gate bands below a row
BUS_START = 700         # row's active edge to the first bus centre
BUS_PITCH = 600         # diffusion buses above a row
BUS_WIDTH = 300
ROW_GAP = 700           # top bus of a row to the lowest band of the next
RING_CLEARANCE = 600    # rows, bands and buses to the ring's inner edge
REGION_GAP = 3700       # ring to ring between regions, for the buried n layer of an ntap1 (NBL.c)
NWELL_OVER_TAP = 240    # n-well beyond the ntap1's active, as the PCell draws it
STRAP_OFFSET = 700      # rightmost ring to the first Metal3 strap
STRAP_PITCH = 600
STRAP_WIDTH = 300
STRAP_MINIMUM = 600     # strap length, for the Metal3 minimum area
POLY_OVERLAP = 100      # gate head overlap onto the PCell's gate end
NECK = layers.CONT_SIZE + 2 * layers.CONT_POLY_ENCLOSURE   # head of a quiet gate, one contact wide
VIA_REACH = layers.VIA_SIZE // 2 + layers.VIA_ENDCAP
WIRE_SIDE = (BUS_WIDTH - layers.VIA_SIZE) // 2
STRIP_SIDE = 25         # Metal1 beside a via across a diffusion strip's pad
METAL1_AREA = 90000     # nm², M1.d
STACK_FOLD = 4          # devices of a long series stack in one row
ROW_FOLD = 60000        # gate pitches summed (nm) over which a mirrored row folds into two
SEARCH_ITEMS = 12       # rows of at most this many items get an exhaustive order search
SEARCH_ORDERS = 20000
QUIET_TRACKS = 2        # free tracks between a quiet net's band, bus or long strap and another net's
QUIET_RING_TRACKS = 1   # free tracks between a quiet band or bus and the ring of another net

KINDS = {
    "nmos": {"tap": "ptap1", "rail": "VSS"},
    "pmos": {"tap": "ntap1", "rail": "VDD"},
}


@dataclass(frozen=True)
class Element:
    """One device of a row: a part, or one device of a part's series stack."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int
    stack: str          # the part's name for a series stack, else ""


@dataclass
class Island:
    """Fingers that share diffusion: one PCell, its strips' nets and its gates' elements."""

    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)


def drawn_nm(value):
    # Length in nm as the schematic writes it (four significant digits in um).
    return int(round(float("%.4g" % (value * 1e6)) * 1000))


def row_size(parts):
    """Device kind, finger width and length (nm) shared by a row's parts."""
    sizes = set()
    for part in parts:
        width = drawn_nm(part.w)
        if width % part.fingers:
            raise ValueError("%s: %d nm in %d fingers is no whole finger width" % (part.name, width, part.fingers))
        sizes.add((part.kind, width // part.fingers, drawn_nm(part.l)))
    if len(sizes) != 1:
        raise ValueError("a row holds one device type, finger width and length, not %s (%s)"
                         % (sorted(sizes), ", ".join(part.name for part in parts)))
    kind, finger, length = sizes.pop()
    if kind not in KINDS:
        raise ValueError("a row draws nmos or pmos, not %r" % kind)
    for value, label in ((finger, "finger width"), (length, "length")):
        if value % layers.GRID:
            raise ValueError("%s %d nm is off the kit's %d nm grid" % (label, value, layers.GRID))
    return kind, finger, length


def elements(part):
    # Expand a part into its devices, a series stack drain end first.
    drain, gate, source, bulk = part.nodes
    if part.series == 1:
        return [Element(part.name, drain, gate, source, bulk, part.fingers, "")]
    nodes = cells.stack_nodes(part, drain, source)
    return [Element("%s_%d" % (part.name, index + 1), nodes[index], gate, nodes[index + 1], bulk, part.fingers,
                    part.name) for index in range(part.series)]


def items(parts):
    # Split a row into ordering items: one finger of a device, or a whole stack.
    found = []
    for part in parts:
        devices = elements(part)
        if part.series > 1:
            found.append(tuple(element for element in devices for _ in range(element.fingers)))
        else:
            found += [(devices[0],)] * part.fingers
    return found


def centroid_cost(order):
    # Sum over devices of the squared distance of their centroid from the row's centre, in finger pitches.
    positions = {}
    index = 0
    for item in order:
        for element in item:
            positions.setdefault(element.stack or element.name, []).append(index)
            index += 1
    centre = (index - 1) / 2
    return sum((sum(places) / len(places) - centre) ** 2 for places in positions.values())


def finger_order(parts):
    """Elements of a row finger by finger, on a common centroid where the counts allow.

    A short row takes the best of every order; a long one mirrors its left
    half about a centre that holds odd fingers and stacks.
    """
    found = items(parts)
    distinct = sorted(set(found), key=found.index)
    counts = {item: found.count(item) for item in distinct}
    if len(found) <= SEARCH_ITEMS and multinomial(list(counts.values())) <= SEARCH_ORDERS:
        best = None
        for order in unique_orders(found):
            islands = len(share_diffusion([element for item in order for element in item]))
            cost = (round(centroid_cost(order), 6), islands)
            if best is None or cost < best[0]:
                best = (cost, order)
        order = best[1]
    else:
        left, centre = [], []
        halves = {item: count // 2 for item, count in counts.items()}
        for item, count in counts.items():
            centre += [item] * (count % 2)
        # Deal the left half out in pairs, so that a pair shares its drain
        while any(halves.values()):
            for item in distinct:
                take = min(2, halves[item])
                left += [item] * take
                halves[item] -= take
        order = left + centre + left[::-1]
    return [element for item in order for element in item]


def multinomial(counts):
    total, result = 0, 1
    for count in counts:
        for index in range(count):
            total += 1
            result = result * total // (index + 1)
    return result


def unique_orders(found):
    # Yield each distinct order of a multiset once.
    counts = {}
    for item in found:
        counts[item] = counts.get(item, 0) + 1
    keys = sorted(counts, key=found.index)

    def extend(prefix, remaining):
        if not remaining:
            yield tuple(prefix)
            return
        for key in keys:
            if counts[key]:
                counts[key] -= 1
                prefix.append(key)
                yield from extend(prefix, remaining - 1)
                prefix.pop()
                counts[key] += 1

    yield from extend([], len(found))


def share_diffusion(order, quiet=frozenset()):
    """Group fingers into islands whose neighbours share a diffusion net.

    An island of one device with one quiet net is turned so that the quiet
    net takes the inner strips and, where the ends differ, the right end.
    """
    islands = []
    for index, element in enumerate(order):
        following = order[index + 1] if index + 1 < len(order) else None
        island = islands[-1] if islands else None
        if island is not None and island.strips[-1] in (element.drain, element.source):
            left = island.strips[-1]
        else:
            # Start an island, turned so that its right strip suits the next finger
            island = Island()
            islands.append(island)
            ahead = (following.drain, following.source) if following else ()
            left = element.drain if element.source in ahead else element.source
            island.strips.append(left)
        right = element.source if left == element.drain else element.drain
        island.gates.append(element)
        island.strips.append(right)
    for island in islands:
        nets = set(island.strips)
        if len({element.name for element in island.gates}) == 1 and len(nets) == 2 and len(nets & quiet) == 1:
            # Put the quiet net on the odd places, inside and at an odd island's right end
            kept, other = (nets & quiet).pop(), (nets - quiet).pop()
            island.strips = [kept if place % 2 else other for place in range(len(island.strips))]
    return islands


def variant_name(kind, finger, length, count):
    return "troic_%s_w%d_l%d_ng%d" % (kind, finger * count, length, count)


def row_orders(parts):
    """Finger orders of the rows that one row of the plan becomes.

    A row that is a single long series stack folds into rows of STACK_FOLD
    devices, joined through the buses of their end nets. A row longer than
    ROW_FOLD, whose order mirrors its left half, folds in two: the left half
    below the right, so each device's centroid stays in the middle in x and
    y.
    """
    if len(parts) == 1 and parts[0].series > STACK_FOLD:
        chain = [element for element in elements(parts[0]) for _ in range(element.fingers)]
        count = -(-len(chain) // STACK_FOLD)
        size = -(-len(chain) // count)
        return [chain[start:start + size] for start in range(0, len(chain), size)]
    order = finger_order(parts)
    pitch = row_size(parts)[2] + quad.GATE_GAP
    if len(order) * pitch > ROW_FOLD and len(order) > SEARCH_ITEMS and not any(element.stack for element in order):
        # Stack the mirrored halves, so each device has fingers on both rows at both ends
        return [order[:len(order) // 2], order[len(order) // 2:]]
    return [order]


def row_variants(parts):
    """Kit PCell variants of one row of the plan: its islands and its dummy."""
    kind, finger, length = row_size(parts)
    counts = {len(island.gates) for order in row_orders(parts) for island in share_diffusion(order)} | {1}
    return [{"name": variant_name(kind, finger, length, count), "device": kind,
             "params": {"w": "%gu" % (finger * count / 1000), "l": "%gu" % (length / 1000), "ng": str(count)}}
            for count in sorted(counts)]


def boxes(cell, layer):
    return [tuple(int(round(v * 1000)) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=None)]


def pcell_shape(cell, count):
    """Active box, gate boxes and strip boxes of a PCell, checked against its finger count."""
    activ = draw.bbox_nm(cell, layers.ACTIV)
    gates = sorted(set(boxes(cell, layers.GATPOLY)))
    strips = {}
    for x0, y0, x1, y1 in boxes(cell, layers.METAL1):
        low, high = strips.get((x0, x1), (y0, y1))
        strips[(x0, x1)] = (min(low, y0), max(high, y1))
    strips = sorted((x0, y0, x1, y1) for (x0, x1), (y0, y1) in strips.items())
    if len(gates) != count or len(strips) != count + 1:
        raise ValueError("PCell %s has %d gates and %d strips; %d fingers need %d and %d"
                         % (cell.name, len(gates), len(strips), count, count, count + 1))
    return activ, gates, strips


def cell_nets(parts_by_row, quiet=frozenset()):
    # Count the strips of each net in a cell and collect its gate nets.
    strips, gates = {}, set()
    for parts in parts_by_row:
        for order in row_orders(parts):
            for island in share_diffusion(order, quiet):
                for net in island.strips:
                    strips[net] = strips.get(net, 0) + 1
                gates.update(element.gate for element in island.gates)
    return strips, gates


def track_levels(nets, quiet, quiet_first):
    """Track of each net, counted from the row outwards, with free tracks beside each quiet net.

    nets come in the order of their tracks. Quiet nets go nearest the row
    when quiet_first is set, else outermost, and QUIET_TRACKS free tracks
    part each of them from any other net of the row.
    """
    others = [net for net in nets if net not in quiet]
    kept = [net for net in nets if net in quiet]
    levels, level, previous = {}, 0, None
    for net in kept + others if quiet_first else others + kept:
        if previous is not None and (net in quiet or previous in quiet):
            level += QUIET_TRACKS
        levels[net] = level
        level += 1
        previous = net
    return levels


def draw_row(cell, parts, order, pcells, base, connect, lines, quiet=frozenset()):
    """Draw one row with its active bottom at y = base and x from 0; return its extents and ends.

    connect(net) tells whether a net leaves the row. lines collects the
    Metal2 lines of each net as {net: [(y, x_start)]}. Quiet nets get their
    band nearest the row and their bus outermost, each with free tracks
    beside it.
    """
    kind, finger, length = row_size(parts)
    islands = share_diffusion(order, quiet)
    dummy = pcells[variant_name(kind, finger, length, 1)]
    dummy_activ, dummy_gates, dummy_strips = pcell_shape(dummy, 1)

    # Place dummies and islands left to right
    placed, implants = [], []
    x = 0
    for index, island in enumerate([None] + islands + [None]):
        cell_for = dummy if island is None else pcells[variant_name(kind, finger, length, len(island.gates))]
        activ, gates, strips = pcell_shape(cell_for, 1 if island is None else len(island.gates))
        if index:
            x += DUMMY_GAP if island is None or index == 1 else ISLAND_GAP
        origin = x - activ[0]
        cell.add(gdstk.Reference(cell_for, (origin / 1000, base / 1000)))
        placed.append((island, origin, activ, gates, strips))
        implant = draw.bbox_nm(cell_for, layers.PSD)
        if implant is not None:
            implants.append((origin + implant[0], base + implant[1], origin + implant[2], base + implant[3]))
        x = origin + activ[2]
    # Merge the implant of a PMOS row, whose islands stand closer than pSD.b allows
    if implants:
        draw.rect(cell, layers.PSD, min(box[0] for box in implants), min(box[1] for box in implants),
                  max(box[2] for box in implants), max(box[3] for box in implants))
    activ_low = base + min(entry[2][1] for entry in placed)
    activ_high = base + max(entry[2][3] for entry in placed)
    poly_low = base + min(gate[1] for entry in placed for gate in entry[3])

    # Gate bands below, one per gate net, the most used nearest
    gate_nets = {}
    for island, origin, _, gates, _ in placed[1:-1]:
        for element, gate in zip(island.gates, gates):
            gate_nets.setdefault(element.gate, []).append((origin + gate[0], origin + gate[2]))
    band_order = sorted(gate_nets, key=lambda net: (-len(gate_nets[net]), net))
    band_levels = track_levels(band_order, quiet, True)
    contact_of = {net: activ_low - HEAD_CONTACT - layers.CONT_SIZE - band_levels[net] * BAND_PITCH
                  for net in band_order}
    for net in band_order:
        contact = contact_of[net]
        heads = sorted(gate_nets[net])
        if net in quiet or any(band_levels[other] < band_levels[net] for other in band_order if other in quiet):
            # Narrow the heads of a quiet band and those that pass under one to a contact's width
            heads = [(draw.snap((x0 + x1 - NECK) / 2), draw.snap((x0 + x1 - NECK) / 2) + NECK) if x1 - x0 > NECK
                     else (x0, x1) for x0, x1 in heads]
        for x0, x1 in heads:
            draw.rect(cell, layers.GATPOLY, x0, contact - layers.CONT_POLY_ENCLOSURE, x1, poly_low + POLY_OVERLAP)
            draw.contact_row(cell, x0 + layers.CONT_POLY_ENCLOSURE, x1 - layers.CONT_POLY_ENCLOSURE, contact)
        low = contact - layers.CONT_POLY_ENCLOSURE
        high = contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
        draw.rect(cell, layers.METAL1, heads[0][0], low, heads[-1][1], high)
        centre = (low + high) // 2
        via_x = heads[-1][1] - VIA_REACH
        draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, via_x, centre, WIRE_SIDE, WIRE_SIDE)
        lines.setdefault(net, []).append((centre, via_x))
    bottom = min(contact_of.values()) - layers.CONT_POLY_ENCLOSURE

    # Diffusion buses above, one per net that leaves its strip
    strip_nets = {}
    for island, origin, _, _, strips in placed[1:-1]:
        for net, strip in zip(island.strips, strips):
            strip_nets.setdefault(net, []).append((origin + strip[0], base + strip[3], origin + strip[2]))
    bused = sorted((net for net, found in strip_nets.items() if len(found) > 1 or connect(net)),
                   key=lambda net: (-len(strip_nets[net]), net))
    bus_levels = track_levels(bused, quiet, False)
    top = activ_high
    for net in sorted(bused, key=bus_levels.get):
        y = activ_high + BUS_START + bus_levels[net] * BUS_PITCH
        first = None
        for x0, strip_top, x1 in strip_nets[net]:
            centre = draw.snap((x0 + x1) / 2)
            draw.rect(cell, layers.METAL1, x0, strip_top - 10, x1, y)
            draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, centre, y, STRIP_SIDE, WIRE_SIDE)
            first = centre if first is None else min(first, centre)
        lines.setdefault(net, []).append((y, first))
        top = y + BUS_WIDTH // 2
    if not bused:
        top = max(top, base + max(gate[3] for entry in placed for gate in entry[3]))

    # Lengthen a strip that stays alone, as in a stack, to the Metal1 minimum area
    for net in set(strip_nets) - set(bused):
        for x0, strip_top, x1 in strip_nets[net]:
            height = -(-METAL1_AREA // (x1 - x0))
            draw.rect(cell, layers.METAL1, x0, strip_top - 10, x1, strip_top - 10 + draw.snap(height + 2 * layers.GRID))

    # Dummy gate heads, to be tied to the ring with their strips
    dummies = []
    for island, origin, activ, gates, strips in (placed[0], placed[-1]):
        x0, _, x1, _ = gates[0]
        contact = activ_low - HEAD_CONTACT - layers.CONT_SIZE
        draw.rect(cell, layers.GATPOLY, origin + x0, contact - layers.CONT_POLY_ENCLOSURE, origin + x1,
                  poly_low + POLY_OVERLAP)
        draw.contact_row(cell, origin + x0 + layers.CONT_POLY_ENCLOSURE, origin + x1 - layers.CONT_POLY_ENCLOSURE,
                         contact)
        dummies.append((origin + strips[0][0], contact - layers.CONT_POLY_ENCLOSURE, origin + strips[-1][2],
                        base + max(strip[3] for strip in strips)))
    outermost = max(bused, key=bus_levels.get) if bused else None
    return {"bottom": bottom, "top": top, "left": placed[0][1] + placed[0][2][0],
            "right": placed[-1][1] + placed[-1][2][2], "dummies": dummies,
            "quiet_bottom": max(band_order, key=band_levels.get) in quiet, "quiet_top": outermost in quiet}


def region_rows(parts_by_row, quiet=frozenset()):
    """Group rows into regions: NMOS, PMOS on VDD, and one for each PMOS row on its own well.

    Rows that carry a quiet net go to the side of their region that faces
    the other regions: the top of the NMOS region and the bottom of the
    others, so that the quiet net's straps stay short.
    """
    regions = []
    for parts in parts_by_row:
        kind = row_size(parts)[0]
        bulks = {part.nodes[3] for part in parts}
        if len(bulks) != 1:
            raise ValueError("the row of %s mixes bulks %s" % (", ".join(p.name for p in parts), sorted(bulks)))
        bulk = bulks.pop()
        if kind == "nmos" and bulk != "VSS":
            raise ValueError("%s: an NMOS bulk must be VSS, not %s" % (parts[0].name, bulk))
        key = (kind, bulk)
        for region in regions:
            if region["key"] == key and bulk == KINDS[kind]["rail"]:
                region["rows"].append(parts)
                break
        else:
            regions.append({"key": key, "rows": [parts]})
    for region in regions:
        lowest = region["key"][0] == "nmos"
        region["rows"].sort(key=lambda parts: carries(parts, quiet) == lowest)
    # NMOS at the bottom, wells of their own next, PMOS on VDD at the top
    rank = {("nmos", "VSS"): 0, ("pmos", "VDD"): 2}
    return sorted(regions, key=lambda region: rank.get(region["key"], 1))


def carries(parts, quiet):
    # Tell whether any device of a row has a terminal on a quiet net.
    return any(net in quiet for part in parts for element in elements(part)
               for net in (element.drain, element.gate, element.source))


def pcell_variants(parts_by_row):
    """Every kit PCell variant that one MOS cell needs, rings included."""
    variants = {}
    for parts in parts_by_row:
        for variant in row_variants(parts):
            variants[variant["name"]] = variant
    return list(variants.values())


def mos_cell(name, parts_by_row, pcells, ports, draw_rings=True, quiet=()):
    """Lay out a MOS leaf cell. Returns {"cell", "ring_variants"}; the cell is complete only with draw_rings.

    quiet names the nets whose wiring capacitance the cell keeps low.
    """
    quiet = frozenset(quiet)
    cell = gdstk.Cell(name)
    strips, gates = cell_nets(parts_by_row, quiet)
    lines = {}
    ring_variants = []
    rings = []
    y = 0
    for region in region_rows(parts_by_row, quiet):
        kind, bulk = region["key"]
        tap = KINDS[kind]["tap"]
        width = ring.TAP[tap]["width"]
        bulk_lines = len(lines.get(bulk, []))
        apart = 0 if bulk in quiet else QUIET_RING_TRACKS * BUS_PITCH
        # Rows bottom up inside the ring, free tracks beside a quiet band or bus
        inner_bottom = y + width
        extents = []
        for parts, order in [(parts, order) for parts in region["rows"] for order in row_orders(parts)]:
            shape = draw_row(gdstk.Cell("probe"), parts, order, pcells, 0, lambda net: True, {}, quiet)
            if not extents:
                floor = inner_bottom + RING_CLEARANCE + (apart if shape["quiet_bottom"] else 0)
            else:
                floor = extents[-1]["top"] + ROW_GAP
                if extents[-1]["quiet_top"] or shape["quiet_bottom"]:
                    floor += QUIET_TRACKS * BUS_PITCH
            extent = draw_row(cell, parts, order, pcells, floor - shape["bottom"],
                              lambda net: net in ports or strips[net] > 1 or net in gates or net == bulk, lines,
                              quiet)
            extents.append(extent)
        inner = ring.fit_inner(tap, (min(extent["left"] for extent in extents) - RING_CLEARANCE, inner_bottom,
                                     max(extent["right"] for extent in extents) + RING_CLEARANCE,
                                     extents[-1]["top"] + RING_CLEARANCE
                                     + (apart if extents[-1]["quiet_top"] else 0)))
        ring_variants += ring.ring_variants(tap, inner)
        rings.append({"tap": tap, "inner": inner, "extents": extents, "kind": kind, "bulk": bulk,
                      "bulk_lines": lines.get(bulk, [])[bulk_lines:]})
        y = inner[3] + width + REGION_GAP
    if not draw_rings:
        return {"cell": cell, "ring_variants": ring_variants}

    # Rings, wells and dummy ties
    right_edge = max(entry["inner"][2] + ring.TAP[entry["tap"]]["width"] for entry in rings)
    for entry in rings:
        outer = ring.guard_ring(cell, pcells, entry["tap"], entry["inner"])
        if entry["kind"] == "pmos":
            draw.rect(cell, layers.NWELL, outer[0] - NWELL_OVER_TAP, outer[1] - NWELL_OVER_TAP,
                      outer[2] + NWELL_OVER_TAP, outer[3] + NWELL_OVER_TAP)
        metal_left, metal_right = ring.ring_metal(entry["tap"], entry["inner"])
        for extent in entry["extents"]:
            (lx0, ly0, lx1, ly1), (rx0, ry0, rx1, ry1) = extent["dummies"]
            draw.rect(cell, layers.METAL1, metal_left, ly0, lx1, ly1)
            draw.rect(cell, layers.METAL1, rx0, ry0, metal_right + layers.METAL1_SPACE, ry1)
        # Join the ring to its net's strap over the top side
        side = ring.TAP[entry["tap"]]["width"]
        rail_y = entry["inner"][3] + side // 2
        rail_x = metal_right + (side - 2 * ring.TAP[entry["tap"]]["metal_side"]) // 2
        if entry["bulk"] in quiet and entry["bulk_lines"]:
            # Join a quiet ring where its net's own line crosses the right side, with no line of its own
            draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, rail_x,
                         min(entry["bulk_lines"])[0], WIRE_SIDE, WIRE_SIDE)
            continue
        draw.via_pad(cell, layers.VIA1, layers.METAL1, layers.METAL2, rail_x, rail_y, WIRE_SIDE, WIRE_SIDE)
        lines.setdefault(entry["bulk"], []).append((rail_y, rail_x))

    # Metal3 straps right of the rings, quiet ports first, then the other ports
    missing = [net for net in ports if net not in lines]
    if missing:
        raise ValueError("%s: the ports %s reach no line of the cell" % (name, ", ".join(missing)))
    strapped = sorted(ports, key=lambda net: net not in quiet)
    strapped += sorted(net for net in lines if net not in ports)
    # A quiet strap that joins lines at several heights gets free tracks; one of a single line is short
    long_quiet = {net for net in quiet if len({line_y for line_y, _ in lines.get(net, [])}) > 1}
    slot, previous = 0, None
    for net in strapped:
        if previous is not None:
            slot += 1 + (QUIET_TRACKS if net in long_quiet or previous in long_quiet else 0)
        previous = net
        strap_x = right_edge + STRAP_OFFSET + slot * STRAP_PITCH + STRAP_WIDTH // 2
        ys = []
        for line_y, start in lines[net]:
            draw.rect(cell, layers.METAL2, start - VIA_REACH, line_y - BUS_WIDTH // 2, strap_x + VIA_REACH,
                      line_y + BUS_WIDTH // 2)
            draw.via_pad(cell, layers.VIA2, layers.METAL2, layers.METAL3, strap_x, line_y, WIRE_SIDE, WIRE_SIDE)
            ys.append(line_y)
        low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
        if high - low < STRAP_MINIMUM:
            low, high = low - (STRAP_MINIMUM - (high - low)) // 2, low + (STRAP_MINIMUM + (high - low)) // 2
        if net in ports:
            draw.pin(cell, layers.METAL3, net, strap_x - STRAP_WIDTH // 2, low, strap_x + STRAP_WIDTH // 2, high)
        else:
            draw.rect(cell, layers.METAL3, strap_x - STRAP_WIDTH // 2, low, strap_x + STRAP_WIDTH // 2, high)
    return {"cell": cell, "ring_variants": ring_variants}
