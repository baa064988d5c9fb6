# Serpentine resistor generator tests
import gdstk
import pytest

from troic.layout import bridge, layers, resistor, ring

# The trial segments of bb_buffer's two resistor cells
CELLS = {
    "bias_resistors": [
        resistor.Resistor("RB", ("NS", "VSS"), 0.5e-6, 21.4e-6, 16),
        resistor.Resistor("RCN", ("VCN", "RN"), 0.5e-6, 27.575e-6, 40),
        resistor.Resistor("RCP", ("RP", "VCP"), 0.5e-6, 29.975e-6, 40),
        resistor.Resistor("RSW", ("VDD", "W1"), 0.5e-6, 33.58e-6, 50),
    ],
    "zero_resistors": [
        resistor.Resistor("RZ1", ("Z1", "A"), 0.5e-6, 26.9e-6, 14),
        resistor.Resistor("RZ2", ("Z2", "B"), 0.5e-6, 26.9e-6, 14),
    ],
}
# Sizes whose head and ring centres fall between grid points unless snapped
ODD = [resistor.Resistor("RODD", ("P", "M"), 0.505e-6, 10.005e-6, 3)]
PORTS = {"bias_resistors": {"NS", "VSS", "VCN", "RN", "RP", "VCP", "VDD", "W1"},
         "zero_resistors": {"Z1", "A", "Z2", "B", "VSS"}}
BAND = ring.TAP[resistor.TAP]["width"]


def nm(value):
    return int(round(value * 1000))


@pytest.fixture(scope="session")
def cells(tmp_path_factory):
    # Make the PCells of both cells in one KLayout run; a missing kit or klayout fails here.
    variants = {}
    for rows in list(CELLS.values()) + [ODD]:
        for variant in resistor.pcell_variants(rows):
            variants[variant["name"]] = variant
    print("\nmaking %d kit PCell variants for both resistor cells" % len(variants), flush=True)
    pcells = bridge.make_pcells(list(variants.values()), tmp_path_factory.mktemp("pcells") / "resistors.gds")
    made = {name: resistor.resistor_cell(name, rows, pcells) for name, rows in CELLS.items()}
    made["odd"] = resistor.resistor_cell("odd", ODD, pcells)
    return {"pcells": pcells, "cells": made}


def metal1_islands(cell):
    # Merge the cell's Metal1 into connected islands.
    shapes = cell.get_polygons(layer=layers.METAL1[0], datatype=layers.METAL1[1], depth=None)
    return gdstk.boolean(shapes, [], "or")


def island_of(islands, x, y):
    # Index of the Metal1 island that holds the point (nm).
    found = [index for index, island in enumerate(islands) if island.contain((x / 1000, y / 1000))]
    assert len(found) == 1, "point (%d, %d) nm lies on %d Metal1 islands" % (x, y, len(found))
    return found[0]


# PCell variants

def test_variants_name_one_segment_cell_per_size_and_the_ring():
    variants = resistor.pcell_variants(CELLS["zero_resistors"])
    devices = sorted((variant["device"], variant["name"]) for variant in variants)
    assert [device for device, _ in devices] == ["ptap1", "ptap1", "rppd"]
    rppd = [variant for variant in variants if variant["device"] == "rppd"][0]
    assert rppd["params"] == {"w": "0.5u", "l": "26.9u", "b": "0"}
    lengths = {variant["params"]["l"] for variant in resistor.pcell_variants(CELLS["bias_resistors"])
               if variant["device"] == "rppd"}
    assert lengths == {"21.4u", "27.575u", "29.975u", "33.58u"}


@pytest.mark.parametrize("value, text", [(500, "0.5u"), (21400, "21.4u"), (1234565, "1234.565u"), (2000, "2u")])
def test_lengths_are_written_exactly(value, text):
    assert resistor.micrometres(value) == text


# Drawn cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_resistor_has_its_segments_and_a_dummy_at_each_end(cells, name):
    cell = cells["cells"][name]
    placed = sorted((nm(reference.origin[0]), reference.cell.name) for reference in cell.references
                    if reference.cell.name.startswith("troic_rppd_"))
    rows = resistor.geometry(CELLS[name])["rows"]
    assert len(placed) == sum(row["resistor"].series + 2 for row in rows)
    for row in rows:
        first, last = row["columns"][0], row["columns"][-1]
        mine = [variant for x, variant in placed if first <= x <= last]
        print("%s %s: %d PCells of %s" % (name, row["resistor"].name, len(mine), sorted(set(mine))), flush=True)
        assert len(mine) == row["resistor"].series + 2
        assert set(mine) == {resistor.variant_name(row["width"], row["length"])}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_segments_of_a_resistor_are_equal(cells, name):
    cell = cells["cells"][name]
    bodies = [p.bounding_box() for p in cell.get_polygons(layer=resistor.BODY[0], datatype=resistor.BODY[1], depth=None)]
    shape = resistor.geometry(CELLS[name])
    for row in shape["rows"]:
        lengths = set()
        count = 0
        for (x0, y0), (x1, y1) in bodies:
            if nm(x0) in row["columns"]:
                lengths.add((nm(x1 - x0), nm(y1 - y0)))
                count += 1
        assert count == row["resistor"].series + 2
        assert lengths == {(row["width"], row["length"])}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_dummies_are_tied_to_the_ring_and_segments_join_alternately(cells, name):
    cell = cells["cells"][name]
    islands = metal1_islands(cell)
    shape = resistor.geometry(CELLS[name])
    inner = shape["inner"]
    ring_island = island_of(islands, inner[0] - BAND // 2, (inner[1] + inner[3]) // 2)
    inset, gap, height = resistor.HEAD_METAL
    for row in shape["rows"]:
        series, columns, width = row["resistor"].series, row["columns"], row["width"]
        head_y = (-gap - height // 2, row["length"] + gap + height // 2)

        def head(column, side):
            return island_of(islands, columns[column] + width // 2, head_y[side])

        # Both dummies, both heads, on the ring
        for column in (0, series + 1):
            assert head(column, 0) == head(column, 1) == ring_island
        # Segment k meets k + 1 at the top when k is odd, else at the bottom
        for segment in range(1, series):
            side = 1 if segment % 2 else 0
            assert head(segment, side) == head(segment + 1, side)
            assert head(segment, 1 - side) != head(segment + 1, 1 - side)
        # A free end on VSS goes to the ring and the others stay off it
        for node, (segment, side) in zip(row["resistor"].nodes, resistor.ends(series)):
            assert (head(segment, side) == ring_island) == (node == resistor.RAIL)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_are_on_metal3_at_the_cell_edge(cells, name):
    cell = cells["cells"][name]
    labels = [label for label in cell.labels if (label.layer, label.texttype) == layers.METAL3_TEXT]
    assert sorted(label.text for label in labels) == sorted(PORTS[name])
    x0, y0, x1, y1 = (nm(v) for corner in cell.bounding_box() for v in corner)
    pins = cell.get_polygons(layer=layers.METAL3_PIN[0], datatype=layers.METAL3_PIN[1], depth=0)
    assert len(pins) == len(PORTS[name])
    for label in labels:
        x, y = nm(label.origin[0]), nm(label.origin[1])
        print("%s pin %s at (%d, %d) nm" % (name, label.text, x, y), flush=True)
        # Each pin lies over the ring, so within one tap width of the cell's edge.
        assert min(x - x0, x1 - x, y - y0, y1 - y) < BAND
        assert any(pin.contain((x / 1000, y / 1000)) for pin in pins)


@pytest.mark.parametrize("name", sorted(CELLS) + ["odd"])
def test_drawn_shapes_lie_on_the_grid(cells, name):
    # Check the generator's own shapes; the kit's PCells keep to the grid themselves.
    off = [(polygon.layer, polygon.datatype, tuple(point)) for polygon in cells["cells"][name].polygons
           for point in polygon.points if any(nm(v) % layers.GRID or abs(v * 1000 - nm(v)) > 1e-6 for v in point)]
    assert off == []


def test_pcell_of_another_size_is_refused(cells):
    rows = CELLS["zero_resistors"]
    shape = resistor.geometry(rows)
    pcells = dict(cells["pcells"])
    wanted = resistor.variant_name(shape["rows"][0]["width"], shape["rows"][0]["length"])
    pcells[wanted] = pcells[resistor.variant_name(500, 21400)]
    with pytest.raises(ValueError, match="has the body"):
        resistor.resistor_cell("zero_resistors", rows, pcells)


# Refusals

def trial(**changes):
    values = {"name": "RT", "nodes": ("P", "M"), "w": 0.5e-6, "l": 10e-6, "series": 4}
    values.update(changes)
    return resistor.Resistor(**values)


@pytest.mark.parametrize("changes, message", [
    ({"l": 10.001e-6}, "RT: segment length 10001.000 nm is off"),
    ({"l": 10.004e-6}, "RT: segment length 10004.000 nm is off"),
    ({"w": 0.501e-6}, "RT: width 501.000 nm is off"),
    ({"w": 0.495e-6}, "RT: width 495 nm is under the kit's 500 nm"),
    ({"l": 0.495e-6}, "RT: segment length 495 nm is under the kit's 500 nm"),
    ({"series": 0}, "resistor RT needs a whole number of segments"),
    ({"series": -1}, "resistor RT needs a whole number of segments"),
    ({"series": 2.0}, "resistor RT needs a whole number of segments"),
    ({"nodes": ("P",)}, "resistor RT is garbled"),
    ({"nodes": ("P", "")}, "resistor RT needs two node names"),
    ({"w": None}, "resistor RT is garbled"),
])
def test_sizes_out_of_range_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        resistor.segment_nm(trial(**changes))
    with pytest.raises(ValueError, match=message):
        resistor.pcell_variants([trial(**changes)])


def test_smallest_sizes_are_taken():
    assert resistor.segment_nm(trial(w=0.5e-6, l=0.5e-6, series=1)) == (500, 500)


def test_a_net_on_two_ends_is_refused():
    rows = [trial(name="RA", nodes=("P", "M")), trial(name="RB", nodes=("M", "Q"))]
    with pytest.raises(ValueError, match="net M meets the ends of both RA and RB"):
        resistor.resistor_cell("shared", rows, {})


@pytest.mark.parametrize("rows, message", [
    ([], "at least one resistor"),
    ([trial(), trial()], "RT given twice"),
])
def test_bad_resistor_lists_are_refused(rows, message):
    with pytest.raises(ValueError, match=message):
        resistor.geometry(rows)


@pytest.mark.parametrize("lengths", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_ring_clears_the_longest_resistor_in_either_order(lengths):
    rows = [trial(name="R%d" % index, l=length) for index, length in enumerate(lengths)]
    inner = resistor.geometry(rows)["inner"]
    assert inner[3] == 30000 + resistor.HEAD_REACH + resistor.RING_CLEARANCE
    assert inner[1] == -resistor.HEAD_REACH - resistor.RING_CLEARANCE


@pytest.mark.parametrize("series, plus, minus", [(1, (1, 0), (1, 1)), (2, (1, 0), (2, 0)), (3, (1, 0), (3, 1))])
def test_free_ends_follow_the_segment_count(series, plus, minus):
    assert resistor.ends(series) == (plus, minus)


@pytest.mark.parametrize("lengths, space", [
    ((10e-6, 10e-6), resistor.SEGMENT_SPACE),
    ((10e-6, 30e-6), resistor.RESISTOR_SPACE),
    ((30e-6, 10e-6), resistor.RESISTOR_SPACE),
])
def test_unequal_neighbours_keep_the_wider_space(lengths, space):
    rows = resistor.geometry([trial(name="R%d" % index, l=length) for index, length in enumerate(lengths)])["rows"]
    assert rows[1]["columns"][0] - rows[0]["columns"][-1] - rows[0]["width"] == space
    assert {b - a for a, b in zip(rows[0]["columns"], rows[0]["columns"][1:])} == {500 + resistor.SEGMENT_SPACE}
