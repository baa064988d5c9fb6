# Top-level layout tests
import math

import gdstk
import pytest

from troic.layout import amp, layers, router, top
from troic.sizing import netlist

ORIENTATIONS = sorted(top.ORIENTATIONS)


@pytest.fixture(scope="module")
def built(generated):
    # Place and route the generated leaf cells once more, keeping the router's result.
    build, paths = generated
    leaves = {name: gdstk.read_gds(str(path)).cells for name, path in paths.items() if name != "bb_buffer"}
    cells = {}
    for name, found in leaves.items():
        cells[name] = next(cell for cell in found if cell.name == name)
    parts = amp.device_table(build)
    joined = {name: dict(netlist.connections(parts, name)) for name in cells}
    print("top: placing and routing %d leaf cells" % len(cells))
    return cells, joined, top.build(cells, joined)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_transform_agrees_with_gdstk(orientation):
    # A second reading: gdstk's own reference transform of a marked box.
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((1.0, 2.0), (4.0, 3.0)))
    reflect, turns = top.ORIENTATIONS[orientation]
    holder = gdstk.Cell("holder")
    holder.add(gdstk.Reference(cell, (6.0, -1.2), rotation=turns * math.pi / 2, x_reflection=reflect))
    (x0, y0), (x1, y1) = holder.bounding_box()
    expected = tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1))
    assert top.transform_box(orientation, (6000, -1200), (1000, 2000, 4000, 3000)) == expected


def test_a_label_off_every_pin_shape_is_refused():
    cell = gdstk.Cell("stray")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=layers.METAL3_PIN[0], datatype=layers.METAL3_PIN[1]))
    cell.add(gdstk.Label("A", (5, 5), layer=layers.METAL3_TEXT[0], texttype=layers.METAL3_TEXT[1]))
    with pytest.raises(top.TopError, match="on 0 pin shapes"):
        top.cell_pins(cell)


def strap(net, x, low, high):
    return top.Pin(net, layers.METAL3, (x - 150, low, x + 150, high))


def test_strap_stubs_keep_clear_of_metal2_and_of_each_other():
    box = (0, 0, 12000, 12000)
    pins = [strap("P", 10150, 3000, 9000), strap("Q", 10750, 3000, 9000)]
    # A Metal2 line of another net passes under both straps at 6 um
    line = (2000, 5850, 11000, 6150)
    found = top.strap_access(box, pins, [line], [])
    rows = []
    for net, (shapes, (x, y)) in found.items():
        stub = next(shape for layer, shape in shapes if layer == layers.METAL2)
        print("top: strap %s reached at row %d" % (net, y))
        assert top.apart(stub, [line], layers.METAL_SPACE)
        assert x > box[2] + top.HALO and x % top.PITCH == 0 and y % top.PITCH == 0
        rows.append(y)
    assert abs(rows[0] - rows[1]) >= 2 * top.PITCH


def test_a_strap_with_no_free_row_is_refused():
    box = (0, 0, 12000, 3000)
    # Metal2 covers every row of the cell beside the strap
    with pytest.raises(top.TopError, match="no free Metal2 row"):
        top.strap_access(box, [strap("P", 10150, 600, 2400)], [(9000, -500, 11000, 3500)], [])


@pytest.mark.parametrize("side, pad, step", [
    ("bottom", (4000, 100, 4300, 700), (0, -1)),
    ("top", (4000, 9300, 4300, 9900), (0, 1)),
    ("left", (100, 4000, 700, 4300), (-1, 0)),
    ("right", (9300, 4000, 9900, 4300), (1, 0)),
])
def test_an_edge_pad_leaves_by_its_nearest_side(side, pad, step):
    box = (0, 0, 10000, 10000)
    shapes, (x, y) = top.edge_access(box, top.Pin("P", layers.METAL3, pad))
    print("top: a pad at the %s leaves to (%d, %d)" % (side, x, y))
    inside = {(0, -1): y < box[1] - top.HALO, (0, 1): y > box[3] + top.HALO,
              (-1, 0): x < box[0] - top.HALO, (1, 0): x > box[2] + top.HALO}
    assert inside[step]
    # The stub and its jog reach from the pad to the grid node
    covered = [shape for _, shape in shapes]
    assert any(s[0] <= x <= s[2] and s[1] <= y <= s[3] for s in covered)


def test_every_net_is_one_tree_on_its_own_nodes(built):
    cells, joined, result = built
    grid, routed = result["grid"], result["routed"]
    nets = {net for connection in joined.values() for net in connection.values()}
    assert set(routed) == nets
    owner = {}
    for net, paths in routed.items():
        for path in paths:
            for node in path:
                assert owner.setdefault(node, net) == net, "node %s carries %s and %s" % (node, owner[node], net)
                assert grid.owner[node] != router.FREE
        # Each path ends on the tree of the paths before it, which a supply starts from its rail
        if net in result["rails"]:
            rail = result["rails"][net]
            tree = {(router.METAL3, column, row) for column in range(grid.shape[0]) for row in range(grid.shape[1])
                    if rail[1] <= grid.point((0, column, row))[1] <= rail[3]}
        else:
            tree = set(paths[0])
            paths = paths[1:]
        for path in paths:
            assert path[-1] in tree
            tree.update(path)
    print("top: %d nets routed on %d nodes" % (len(routed), len(owner)))


def test_the_top_cell_labels_its_five_ports_on_metal3(built):
    _, _, result = built
    cell = result["cell"]
    labels = {label.text for label in cell.labels
              if (label.layer, label.texttype) == layers.METAL3_TEXT}
    assert labels == set(top.PORTS)
    pins = cell.get_polygons(layer=layers.METAL3_PIN[0], datatype=layers.METAL3_PIN[1], depth=0)
    for label in cell.labels:
        assert sum(1 for pin in pins if pin.contain(label.origin)) == 1


def test_cells_keep_their_gap_and_lie_inside_the_outline(built):
    _, _, result = built
    boxes = list(result["boxes"].items())
    x0, y0, x1, y1 = result["outline"]
    for index, (name, box) in enumerate(boxes):
        assert x0 < box[0] and box[2] < x1 and y0 < box[1] and box[3] < y1, name
        for other, box_other in boxes[index + 1:]:
            assert top.apart(box, [box_other], top.GAP), "%s and %s" % (name, other)


def test_quiet_nets_stay_short(built):
    # The floor plan gathers the cells of A and B; their routed track length stays under 100 um each.
    _, _, result = built
    for net in ("A", "B"):
        length = 0
        for path in result["routed"][net]:
            runs, _ = router.segments(path)
            length += sum(abs(a[1] - b[1]) + abs(a[2] - b[2]) for _, a, b in runs) * top.PITCH / 1000
        print("top: %s routed over %.1f um" % (net, length))
        assert length < 100
