# bb_buffer top level
#
# Places the leaf cells in the floor plan of the troic architecture (section
# Layout), brings every leaf pin out to the routing grid, and routes the
# nets on Metal2 (vertical) and Metal3 (horizontal) between the cells, with
# a VDD rail on Metal3 along the top and a VSS rail along the bottom. The
# quiet nets of troic.sizing.cells are routed first, and the other nets pay
# for running beside them.
import math
from dataclasses import dataclass

import gdstk

from troic.layout import draw, layers, router
from troic.sizing.cells import MOS_CELLS, QUAD_CELLS, QUIET_NETS

# Routing grid and margins (nm)
PITCH = 600             # track pitch; a 300 nm wire leaves 300 nm to the next
WIRE = 300
HALF = WIRE // 2
HALO = HALF + layers.METAL_SPACE    # least distance of a node from a foreign shape
GAP = 4200              # cell box to cell box, over REGION_GAP for the buried n layer (NBL.c)
CHANNEL = 12000         # the routing channel between the two core columns
MARGIN = 6000           # cell boxes to the block's edge, room for a rail and a track beside it
RAIL = 2000             # VDD and VSS rails on Metal3
PORT = 1000             # side of a port pad
PORT_ROOM = 3           # free tracks round a port when it is placed

QUIET_COST = 6          # cost of a node beside a quiet net, in track lengths
ROUTE_ATTEMPTS = 8
SUPPLIES = ("VDD", "VSS")
PORTS = ("VDD", "VSS", "INP", "INN", "OUT")

# Orientations as (x reflection, quarter turns), applied as gdstk does
ORIENTATIONS = {"N": (False, 0), "S": (False, 2), "R90": (False, 1), "R270": (False, 3),
                "FS": (True, 0), "FN": (True, 2)}

# Leaf cells whose Metal3 pins are straps beside the rows, reached from their right
STRAP_CELLS = tuple(QUAD_CELLS) + tuple(MOS_CELLS)


class TopError(RuntimeError):
    """The top level could not be built."""


@dataclass(frozen=True)
class Pin:
    net: str
    layer: tuple
    box: tuple          # nm, in the cell's own coordinates


def transform(orientation, origin, point):
    """A point of a cell (nm) in top coordinates."""
    reflect, turns = ORIENTATIONS[orientation]
    x, y = point
    if reflect:
        y = -y
    for _ in range(turns):
        x, y = -y, x
    return (x + origin[0], y + origin[1])


def transform_box(orientation, origin, box):
    x0, y0, x1, y1 = box
    corners = [transform(orientation, origin, corner) for corner in ((x0, y0), (x1, y1))]
    xs, ys = [c[0] for c in corners], [c[1] for c in corners]
    return (min(xs), min(ys), max(xs), max(ys))


def cell_pins(cell):
    """The labelled pin shapes of a leaf cell, in nm."""
    pins = []
    for metal, (pin_layer, text_layer) in layers.PIN_LAYERS.items():
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == pin_layer]
        for label in cell.labels:
            if (label.layer, label.texttype) != text_layer:
                continue
            found = [p for p in shapes if p.contain(label.origin)]
            if len(found) != 1:
                raise TopError("%s: label %s lies on %d pin shapes, not one" % (cell.name, label.text, len(found)))
            (x0, y0), (x1, y1) = found[0].bounding_box()
            pins.append(Pin(label.text, metal, tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1))))
    return pins


def layer_boxes(cell, layer):
    # Every shape of a layer in a cell and its subcells, as boxes in nm.
    return [tuple(int(round(v * 1000)) for corner in polygon.bounding_box() for v in corner)
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def apart(box, others, space):
    # True when a box keeps `space` from every other box.
    x0, y0, x1, y1 = box
    return all(x1 + space <= a0 or a1 + space <= x0 or y1 + space <= b0 or b1 + space <= y0
               for a0, b0, a1, b1 in others)


def up_to_grid(value):
    return -(-value // PITCH) * PITCH


def down_to_grid(value):
    return (value // PITCH) * PITCH


def near_grid(value):
    return int(round(value / PITCH)) * PITCH


def beyond_high(edge):
    # The first grid line more than HALO above or right of an edge.
    return up_to_grid(edge + HALO + 1)


def beyond_low(edge):
    # The first grid line more than HALO below or left of an edge.
    return down_to_grid(edge - HALO - 1)


def strap_access(cell_box, pins, metal2, vias):
    """Reach each Metal3 strap from the cell's right side on Metal2, at a free grid row.

    Returns {net: (shapes, (x, y))} in the cell's own coordinates. The
    Metal2 stub runs under the straps to the right of its own, clear of
    every Metal2 and Via2 shape there, the strap's own lines included, so
    that it makes no notch with them. Stubs keep a free row between them,
    so that each access node can leave on Metal2 as well as on Metal3.
    """
    access_x = beyond_high(cell_box[2])
    taken = []
    found = {}
    for pin in sorted(pins, key=lambda pin: pin.box[0]):
        x0, y0, x1, y1 = pin.box
        centre = (x0 + x1) // 2
        in_the_way = [box for box in metal2 if box[2] > x0 - layers.METAL_SPACE] + taken
        middle = (y0 + y1) / 2
        rows = range(up_to_grid(cell_box[1] + PITCH), down_to_grid(cell_box[3] - PITCH) + 1, PITCH)
        # Rows inside the strap first, then the nearest outside it
        ranked = sorted(rows, key=lambda y: (0 if y0 + HALF <= y <= y1 - HALF else 1,
                                             abs(y - middle), y))
        for y in ranked:
            stub = (centre - layers.VIA_SIZE // 2 - layers.VIA_ENDCAP, y - HALF, access_x + HALF, y + HALF)
            if (apart(stub, in_the_way, layers.METAL_SPACE) and apart(via_box(centre, y), vias, layers.VIA_SPACE)
                    and all(abs(y - other[1] - HALF) >= 2 * PITCH for other in taken)):
                break
        else:
            raise TopError("no free Metal2 row reaches the strap of %s" % pin.net)
        shapes = [(layers.METAL2, stub), (layers.VIA2, via_box(centre, y))]
        # Lengthen the strap over the via if the row lies beyond it
        shapes.append((layers.METAL3, (x0, min(y0, y - HALF), x1, max(y1, y + HALF))))
        taken.append(stub)
        found[pin.net] = (shapes, (access_x, y))
    return found


def via_box(x, y, size=layers.VIA_SIZE):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def edge_access(cell_box, pin):
    """Run a pad's own metal straight out of the cell's nearest side to a grid node."""
    x0, y0, x1, y1 = pin.box
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    distances = {"left": x0 - cell_box[0], "right": cell_box[2] - x1,
                 "bottom": y0 - cell_box[1], "top": cell_box[3] - y1}
    side = min(distances, key=lambda key: (distances[key], key))
    metal = pin.layer
    if side in ("bottom", "top"):
        y = beyond_low(cell_box[1]) if side == "bottom" else beyond_high(cell_box[3])
        x = near_grid(cx)
        stub = (cx - HALF, min(y, cy) - HALF, cx + HALF, max(y, cy) + HALF)
        jog = (min(x, cx) - HALF, y - HALF, max(x, cx) + HALF, y + HALF)
    else:
        x = beyond_low(cell_box[0]) if side == "left" else beyond_high(cell_box[2])
        y = near_grid(cy)
        stub = (min(x, cx) - HALF, cy - HALF, max(x, cx) + HALF, cy + HALF)
        jog = (x - HALF, min(y, cy) - HALF, x + HALF, max(y, cy) + HALF)
    return [(metal, stub), (metal, jog)], (x, y)


def ring_access(cell_box, pin):
    """Bring a ring's Metal1 pin up out of the cell and onto Metal2 through a via."""
    x0, y0, x1, y1 = pin.box
    x = down_to_grid(x1 - PITCH)
    if x < x0 + HALF:
        raise TopError("the ring pin %s is too short to reach" % pin.net)
    y = beyond_high(cell_box[3])
    # The Metal2 pad runs one track up, so that it keeps the Metal2 minimum area (M2.d) alone.
    shapes = [(layers.METAL1, (x - HALF, y0, x + HALF, y + HALF)), (layers.VIA1, via_box(x, y)),
              (layers.METAL2, (x - HALF, y - HALF, x + HALF, y + PITCH - HALF))]
    return shapes, (x, y)


def terminals_of(name, cell, orientation, origin, joined):
    """Each pin of a placed leaf cell as a terminal on the grid, with the shapes that reach it.

    `joined` maps the cell's ports to the top-level nets of its instance.
    """
    box = draw.bbox_nm(cell)
    pins = cell_pins(cell)
    labelled = sorted(pin.net for pin in pins)
    if labelled != sorted(joined):
        raise TopError("%s: the layout's pins %s differ from the schematic's ports %s"
                       % (name, " ".join(labelled), " ".join(sorted(joined))))
    reached = {}
    if name in STRAP_CELLS:
        straps = [pin for pin in pins if pin.layer == layers.METAL3]
        reached.update({net: (shapes, point, router.METAL2)
                        for net, (shapes, point) in strap_access(box, straps, layer_boxes(cell, layers.METAL2),
                                                          layer_boxes(cell, layers.VIA2)).items()})
        for pin in pins:
            if pin.layer == layers.METAL1:
                shapes, point = ring_access(box, pin)
                reached[pin.net] = (shapes, point, router.METAL2)
    else:
        for pin in pins:
            shapes, point = edge_access(box, pin)
            reached[pin.net] = (shapes, point, router.METAL3)
    terminals = []
    for net, (shapes, point, layer) in sorted(reached.items()):
        placed = [(shape_layer, transform_box(orientation, origin, shape)) for shape_layer, shape in shapes]
        # Keep a Metal3 node one track outwards for the net, so that no other net walls the access in
        escape = escape_point(box, point)
        placed.append((None, transform_box(orientation, origin, (escape[0], escape[1], escape[0], escape[1]))))
        terminals.append((joined[net], placed, transform(orientation, origin, point), layer))
    return terminals


def escape_point(cell_box, point):
    # The grid point one track further from the cell's box than an access point.
    x, y = point
    distances = {(-PITCH, 0): x - cell_box[0], (PITCH, 0): cell_box[2] - x,
                 (0, -PITCH): y - cell_box[1], (0, PITCH): cell_box[3] - y}
    dx, dy = min(distances, key=lambda step: distances[step])
    return (x + dx, y + dy)


def block_box(cells, placements):
    """Each placed cell's box in top coordinates (nm)."""
    boxes = {}
    for name, (orientation, origin) in placements.items():
        box = draw.bbox_nm(cells[name])
        boxes[name] = transform_box(orientation, origin, box)
    return boxes


def size_of(cell, orientation):
    # Width and height of a cell in an orientation (nm).
    box = draw.bbox_nm(cell)
    x0, y0, x1, y1 = transform_box(orientation, (0, 0), box)
    return x1 - x0, y1 - y0


def origin_for(cell, orientation, x, y, from_right=False, from_top=False):
    """The grid origin that puts a cell's box edge on (x, y) or just inside the free side of it.

    By default the box's left and bottom edges go at or beyond x and y;
    from_right and from_top put its right or top edge at or short of them.
    """
    box = draw.bbox_nm(cell)
    x0, y0, x1, y1 = transform_box(orientation, (0, 0), box)
    origin_x = down_to_grid(x - x1) if from_right else up_to_grid(x - x0)
    origin_y = down_to_grid(y - y1) if from_top else up_to_grid(y - y0)
    return (orientation, (origin_x, origin_y))


def floorplan(cells):
    """Cell orientations and origins (nm).

    Two core columns face a routing channel, the hub. The left column's
    straps lie on its right; the right column is mirrored so that its
    straps lie on its left. The class-AB control, the output stage, the
    PMOS cascodes, the summing mirror and the zero resistors hold nodes A
    and B, so they gather round one stretch of the hub, and each input pair
    lies beside the cells that take its drains, the folding nodes TL, TR,
    BL and BR. The PMOS sources sit at the top and the NMOS mirrors at the
    bottom, the bias at the left, and the bias resistors and the Miller
    array along the bottom edge. Every position follows from the boxes
    placed before it, GAP apart.
    """
    width = {name: size_of(cell, "N")[0] for name, cell in cells.items()}
    placements = {}
    boxes = {}

    def put(name, orientation, x, y, **sides):
        placements[name] = origin_for(cells[name], orientation, x, y, **sides)
        boxes[name] = block_box(cells, {name: placements[name]})[name]
        return boxes[name]

    # Bias resistors and Miller array along the bottom, pins facing up
    resistors = put("bias_resistors", "FS", 0, 0)
    put("miller_array", "FS", resistors[2] + GAP, 0)

    # Left column from the bottom up, right-aligned to the hub
    hub_left = max(width["summing_mirror"], width["startup_stack"], width["unit_sources"],
                   width["bias_core"] + GAP + width["classab_control"])
    startup = put("startup_stack", "N", hub_left, resistors[3] + GAP, from_right=True)
    summing = put("summing_mirror", "N", hub_left, startup[3] + GAP, from_right=True)
    control = put("classab_control", "N", hub_left, summing[3] + GAP, from_right=True)
    put("bias_core", "N", control[0] - GAP, control[1], from_right=True)
    put("unit_sources", "N", hub_left, control[3] + GAP, from_right=True)

    # Right column, mirrored, left-aligned to the hub. The output stage lies level with the
    # control's A and B straps. The NMOS pair sits high, by the PMOS sources and cascodes that
    # take its drains, and the PMOS pair low, by the summing mirror that takes its drains.
    hub_right = hub_left + CHANNEL
    output = put("output_stage", "FN", hub_right, control[1])
    pair_p = put("input_quad_p", "FN", hub_right, output[1] - GAP, from_top=True)
    zero = put("zero_resistors", "FN", pair_p[2] + GAP, output[1] - GAP, from_top=True)
    cascodes = put("pmos_cascodes", "FN", hub_right, output[3] + GAP)
    pair_n = put("input_quad_n", "FN", hub_right, cascodes[3] + GAP)
    put("current_switch", "FN", max(cascodes[2], pair_n[2]) + GAP, cascodes[1])
    return placements


def build(cells, connections, name="bb_buffer"):
    """The top cell of bb_buffer from its leaf cells (gdstk cells by name).

    `connections` maps each cell to {port: top-level net} of its instance.
    """
    placements = floorplan(cells)
    boxes = block_box(cells, placements)

    # Block outline
    x0 = min(box[0] for box in boxes.values()) - MARGIN
    y0 = min(box[1] for box in boxes.values()) - MARGIN
    x1 = max(box[2] for box in boxes.values()) + MARGIN
    y1 = max(box[3] for box in boxes.values()) + MARGIN
    x0, y0, x1, y1 = down_to_grid(x0), down_to_grid(y0), up_to_grid(x1), up_to_grid(y1)
    grid = router.Grid((x0, y0), PITCH, (x1 - x0) // PITCH + 1, (y1 - y0) // PITCH + 1)

    # Cells block both routing layers
    for box in boxes.values():
        for layer in (router.METAL2, router.METAL3):
            grid.block(layer, box, HALO)

    # Leaf pins out to the grid
    nets = {}
    fixed = []
    for cell_name, (orientation, origin) in sorted(placements.items()):
        for net, shapes, point, layer in terminals_of(cell_name, cells[cell_name], orientation, origin,
                                                      connections[cell_name]):
            nets.setdefault(net, []).append((point, layer))
            fixed.append((net, shapes))

    # Rails
    index = {net: number for number, net in enumerate(sorted(set(nets) | set(PORTS)))}
    rails = {"VDD": (x0, y1 - RAIL, x1, y1), "VSS": (x0, y0, x1, y0 + RAIL)}
    ports = {}
    for net, rail in rails.items():
        fixed.append((net, [(layers.METAL3, rail)]))
        ports[net] = (rail[0], rail[1], rail[0] + 4 * RAIL, rail[3])

    # Claim every fixed shape's nodes for its net
    for net, shapes in fixed:
        claim_shapes(grid, index[net], shapes)

    # Signal ports at the side nearest their pins, each claimed before the next is placed
    for net in ("INP", "INN", "OUT"):
        points = [point for point, _ in nets[net]]
        middle_y = near_grid(sum(y for _, y in points) / len(points))
        middle_x = sum(x for x, _ in points) / len(points)
        x = x0 + PITCH if middle_x - x0 < x1 - middle_x else x1 - PITCH
        y = pick_port_row(grid, x, middle_y)
        pad = (x - PORT // 2, y - PORT // 2, x + PORT // 2, y + PORT // 2)
        fixed.append((net, [(layers.METAL3, pad)]))
        claim_shapes(grid, index[net], fixed[-1][1])
        ports[net] = pad
        nets[net].append(((x, y), router.METAL3))

    # Terminals: grid nodes of each pin, and of the rails
    terminals = {net: [[grid.node(layer, *point)] for point, layer in found] for net, found in nets.items()}
    for net, rail in rails.items():
        first, last = grid.span(rail[0], rail[2], 0)
        low, high = grid.span(rail[1], rail[3], 1)
        # Start a supply's tree from its rail
        terminals[net].insert(0, [(router.METAL3, column, row) for column in range(first, last + 1)
                                  for row in range(low, high + 1)])

    # Route the quiet nets first, then the rest, the supplies last
    order = [net for net in QUIET_NETS if net in terminals]
    order += sorted((net for net in terminals if net not in QUIET_NETS and net not in SUPPLIES),
                    key=lambda net: (-len(terminals[net]), net))
    order += [net for net in SUPPLIES if net in terminals]
    routed = route_all(grid, order, terminals, index)

    # Draw
    top = gdstk.Cell(name)
    for cell_name, (orientation, origin) in placements.items():
        reflect, turns = ORIENTATIONS[orientation]
        top.add(gdstk.Reference(cells[cell_name], (origin[0] / 1000, origin[1] / 1000),
                                rotation=turns * math.pi / 2, x_reflection=reflect))
    for _, shapes in fixed:
        for layer, box in shapes:
            if layer is not None:
                draw.rect(top, layer, *box)
    for net, paths in routed.items():
        for path in paths:
            draw_path(top, grid, path)
    for net, box in ports.items():
        draw.pin(top, layers.METAL3, net, *box)
    return {"cell": top, "placements": placements, "boxes": boxes, "outline": (x0, y0, x1, y1),
            "routed": routed, "grid": grid, "rails": rails}


def route_all(grid, order, terminals, index):
    """Route the nets in order on a copy of the grid; a net that finds no path moves up and all start again."""
    order = list(order)
    for attempt in range(1, ROUTE_ATTEMPTS + 1):
        trial = grid.copy()
        routed = {}
        try:
            for net in order:
                routed[net] = router.route_net(trial, index[net], net, terminals[net])
                if net in QUIET_NETS:
                    keep_clear(trial, routed[net])
        except router.RouteError as error:
            if attempt == ROUTE_ATTEMPTS:
                raise TopError("routing failed after %d attempts: %s" % (attempt, error))
            # Move the blocked net just behind the quiet nets
            failed = order.pop(len(routed))
            order.insert(len([net for net in order if net in QUIET_NETS]), failed)
            print("layout: attempt %d blocked %s; routing it earlier" % (attempt, failed), flush=True)
            continue
        grid.owner[...] = trial.owner
        grid.extra[...] = trial.extra
        print("layout: routed %d nets in attempt %d" % (len(routed), attempt), flush=True)
        return routed


def claim_shapes(grid, net, shapes):
    # Give the grid nodes near a net's fixed Metal2 and Metal3 shapes to that net; a shape of no layer
    # is a point that only reserves its Metal3 node.
    for layer, box in shapes:
        if layer is None:
            grid.block(router.METAL3, box, 0, net)
        elif layer == layers.METAL2:
            grid.block(router.METAL2, box, HALO, net)
        elif layer == layers.METAL3:
            grid.block(router.METAL3, box, HALO, net)


def pick_port_row(grid, x, y):
    """The grid row nearest y where a port pad at the block's side has free nodes around it.

    A port keeps PORT_ROOM tracks free on each side and inwards on both
    layers, so that a neighbouring port's wire cannot wall it in.
    """
    rows = sorted(range(grid.origin[1] + 4 * PITCH, grid.origin[1] + (grid.shape[1] - 4) * PITCH, PITCH),
                  key=lambda row: (abs(row - y), row))
    reach = range(-PORT_ROOM, PORT_ROOM + 1)
    for row in rows:
        nodes = [grid.node(layer, x + dx * PITCH, row + dy * PITCH) for layer in (router.METAL2, router.METAL3)
                 for dx in reach for dy in reach
                 if 0 <= x + dx * PITCH - grid.origin[0] < grid.shape[0] * PITCH]
        if all(grid.owner[node] == router.FREE for node in nodes):
            return row
    raise TopError("no free row for a port pad at x = %d nm" % x)


def keep_clear(grid, paths):
    # Make the tracks beside a quiet net's wires dear for the nets routed later.
    for path in paths:
        for layer, column, row in path:
            steps = ((1, 0), (-1, 0)) if layer == router.METAL2 else ((0, 1), (0, -1))
            for dx, dy in steps:
                c, r = column + dx, row + dy
                if 0 <= c < grid.shape[0] and 0 <= r < grid.shape[1]:
                    grid.extra[layer, c, r] += QUIET_COST


def draw_path(cell, grid, path):
    # Draw a routed path: one-track wires and a Via2 with its pads at each layer change.
    runs, vias = router.segments(path)
    for layer, first, last in runs:
        (ax, ay), (bx, by) = grid.point(first), grid.point(last)
        metal = layers.METAL2 if layer == router.METAL2 else layers.METAL3
        draw.rect(cell, metal, min(ax, bx) - HALF, min(ay, by) - HALF, max(ax, bx) + HALF, max(ay, by) + HALF)
    for column, row in vias:
        x, y = grid.point((0, column, row))
        draw.rect(cell, layers.VIA2, *via_box(x, y))
        for metal in (layers.METAL2, layers.METAL3):
            draw.rect(cell, metal, x - HALF, y - HALF, x + HALF, y + HALF)
