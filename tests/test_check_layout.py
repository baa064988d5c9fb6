# Ring and dummy check tests
#
# The two input quads are generated once from the kit's PCells; every fault
# is drawn into an in-memory copy read from that GDS, never written back.
import random

import gdstk
import klayout.db as db
import pytest

from conftest import QUAD_SIZES
from troic import cli
from troic.checks.layout import check_layout
from troic.layout import amp, bridge, draw, layers, quad, ring
from troic.sizing import cells

CELLS = {"n": "input_quad_n", "p": "input_quad_p"}
GENERATED = {}

# Own-well PMOS (nm): one working device MP between two dummies, in an ntap ring on its source
OWN_WELL = {"unit": 1000, "length": 1000, "width": 2 * quad.DIFFUSION_END + 1000}
OWN_WELL_NETS = {"source": "MPS", "gate": "MPG", "drain": "MPD"}
PLACEMENT_GAP = 2000    # bounding box to bounding box between placed cells
OUTER_CLEARANCE = 1000  # placed cells to the outer ptap ring's inner edge


@pytest.fixture(scope="session")
def quads(generated):
    GENERATED.update(generated[1])
    return {kind: GENERATED[cell] for kind, cell in CELLS.items()}


@pytest.fixture(scope="session")
def leaf_cells(quads):
    """Every generated leaf cell with MOS rows, by name."""
    return {name: GENERATED[name] for name in list(cells.QUAD_CELLS) + list(cells.MOS_CELLS)}


def fresh(quads, kind):
    # Read a quad into a new in-memory layout.
    layout = db.Layout()
    layout.read(str(quads[kind]))
    return layout


def size_of(kind):
    return QUAD_SIZES[kind]


def geometry_of(kind):
    return quad.geometry(kind, size_of(kind))


def flat_top(layout):
    top = layout.top_cell()
    top.flatten(-1, True)
    return top


def clip(layout, top, layer, box):
    # Remove one layer's shapes inside a box.
    shapes = top.shapes(layout.layer(*layer))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def add_box(layout, top, layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def delete_instances(layout, wanted):
    # Delete the instances a predicate picks, then the cells left without a parent.
    doomed = [instance for instance in layout.top_cell().each_inst() if wanted(instance)]
    orphans = {instance.cell_index for instance in doomed}
    for instance in doomed:
        instance.delete()
    for index in orphans:
        if layout.cell(index).parent_cells() == 0:
            layout.prune_cell(index, -1)


def dummy_instances(layout, kind):
    dummy_cell = quad.variant_names(kind, size_of(kind))[1]
    return [instance for instance in layout.top_cell().each_inst() if instance.cell.name == dummy_cell]


def assert_fails_with(report, *words):
    # Require a failure and one finding that holds every word.
    assert not report.passed, "the check passed: %s" % report.summary
    assert any(all(word in finding for word in words) for finding in report.findings), report.findings


# Layouts of several rings, composed from the quads and two small cells
def own_well_geometry():
    # Place the dummies, the ring and its n-well of the own-well PMOS cell.
    width = OWN_WELL["width"]
    left = -quad.DUMMY_GAP - width
    right = width + quad.DUMMY_GAP
    contact = -quad.HEAD_CONTACT - layers.CONT_SIZE
    head = contact - layers.CONT_POLY_ENCLOSURE
    inner = (left - quad.RING_CLEARANCE, head - quad.RING_CLEARANCE,
             right + width + quad.RING_CLEARANCE, OWN_WELL["unit"] + quad.RING_CLEARANCE)
    return {"dummies": (left, right), "contact": contact, "head": head, "inner": inner}


def own_well_variants():
    spec = {"w": "%gu" % (OWN_WELL["unit"] / 1000), "l": "%gu" % (OWN_WELL["length"] / 1000), "ng": "1"}
    return [{"name": "own_well_pmos", "device": "pmos", "params": spec}] + \
        ring.ring_variants("ntap1", own_well_geometry()["inner"])


def own_well_cell(pcells):
    # Draw MP in its own n-well, its ring and dummies on MP's source.
    shape = own_well_geometry()
    device = pcells["own_well_pmos"]
    gate = (quad.DIFFUSION_END, quad.DIFFUSION_END + OWN_WELL["length"])
    width, unit = OWN_WELL["width"], OWN_WELL["unit"]
    contact, head = shape["contact"], shape["head"]
    strip_left = (quad.STRIP_INSET, quad.STRIP_INSET + quad.STRIP_WIDTH)
    strip_right = (width - quad.STRIP_INSET - quad.STRIP_WIDTH, width - quad.STRIP_INSET)
    ring_left, ring_right = ring.ring_metal("ntap1", shape["inner"])
    cell = gdstk.Cell("own_well")

    # Place the three devices with gate heads below the row
    for origin in (shape["dummies"][0], 0, shape["dummies"][1]):
        cell.add(gdstk.Reference(device, (origin / 1000, 0)))
        draw.rect(cell, layers.GATPOLY, origin + gate[0], head,
                  origin + gate[1], -layers.CONT_POLY_ENCLOSURE - quad.POLY_OVERLAP)
        draw.contact_row(cell, origin + gate[0] + layers.CONT_POLY_ENCLOSURE,
                         origin + gate[1] - layers.CONT_POLY_ENCLOSURE, contact)

    # Tie each dummy to the ring with one Metal1 plate
    left, right = shape["dummies"]
    draw.rect(cell, layers.METAL1, ring_left, head, left + strip_right[1], unit)
    draw.rect(cell, layers.METAL1, right + strip_left[0], head, ring_right + layers.METAL1_SPACE, unit)

    # Wire MP: gate bar, drain strip, source up to the ring's top side
    bar_top = contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
    draw.pin(cell, layers.METAL1, OWN_WELL_NETS["gate"], gate[0], head, gate[1], bar_top)
    draw.pin(cell, layers.METAL1, OWN_WELL_NETS["drain"], strip_right[0], 0, strip_right[1], unit)
    top = shape["inner"][3]
    draw.rect(cell, layers.METAL1, strip_left[0], unit - 100, strip_left[1], top + 2 * ring.TAP["ntap1"]["metal_side"])

    # Ring, n-well and the source label on the ring
    outer = ring.guard_ring(cell, pcells, "ntap1", shape["inner"])
    draw.rect(cell, layers.NWELL, outer[0] - quad.NWELL_OVER_TAP, outer[1] - quad.NWELL_OVER_TAP,
              outer[2] + quad.NWELL_OVER_TAP, outer[3] + quad.NWELL_OVER_TAP)
    draw.pin(cell, layers.METAL1, OWN_WELL_NETS["source"], outer[0] + 200, outer[3] - 500,
             outer[2] - 200, outer[3] - 300)
    return cell


def quad_boxes(quads):
    boxes = {}
    for kind in CELLS:
        layout = fresh(quads, kind)
        box = layout.top_cell().bbox()
        boxes[kind] = (box.left, box.bottom, box.right, box.top)
    return boxes


def two_kinds_geometry(quads):
    # Set the p quad right of the n quad and an outer ptap ring around both.
    n_box, p_box = quad_boxes(quads)["n"], quad_boxes(quads)["p"]
    shift = (n_box[2] + PLACEMENT_GAP - p_box[0], n_box[1] - p_box[1])
    union = (n_box[0], n_box[1], p_box[2] + shift[0], max(n_box[3], p_box[3] + shift[1]))
    inner = (union[0] - OUTER_CLEARANCE, union[1] - OUTER_CLEARANCE,
             union[2] + OUTER_CLEARANCE, union[3] + OUTER_CLEARANCE)
    return {"p_shift": shift, "outer_inner": inner}


def outer_ring_cell(pcells, inner):
    # Draw a ptap ring on its own net, SUB, around both quads.
    cell = gdstk.Cell("outer_ring")
    outer = ring.guard_ring(cell, pcells, "ptap1", inner)
    draw.pin(cell, layers.METAL1, "SUB", outer[0] + 200, outer[3] - 500, outer[2] - 200, outer[3] - 300)
    return cell


@pytest.fixture(scope="session")
def extra_cells(quads, tmp_path_factory):
    # Make the own-well PMOS and the outer ring from the kit's PCells in one KLayout run.
    folder = tmp_path_factory.mktemp("extra")
    outer_inner = two_kinds_geometry(quads)["outer_inner"]
    variants = own_well_variants() + ring.ring_variants("ptap1", outer_inner)
    print("\nmaking %d PCell variants for the own-well PMOS and the outer ring" % len(variants), flush=True)
    pcells = bridge.make_pcells(variants, folder / "pcells.gds")
    paths = {}
    for name, cell in (("own_well", own_well_cell(pcells)), ("outer_ring", outer_ring_cell(pcells, outer_inner))):
        paths[name] = folder / ("%s.gds" % name)
        amp.write_cell(cell, paths[name])
    return paths


def compose(name, parts):
    # Read each part's GDS into one layout and place its top cell under a new top cell.
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    top = layout.create_cell(name)
    for path, shift in parts:
        before = {cell.cell_index() for cell in layout.top_cells()}
        layout.read(str(path), options)
        new = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        assert len(new) == 1, "%s holds %d top cells" % (path, len(new))
        top.insert(db.CellInstArray(new[0].cell_index(), db.Trans(*shift)))
    return layout


def two_kinds(quads, extra_cells):
    # The n and p quads side by side inside the outer ptap ring.
    shift = two_kinds_geometry(quads)["p_shift"]
    return compose("two_kinds", [(quads["n"], (0, 0)), (quads["p"], shift), (extra_cells["outer_ring"], (0, 0))])


def own_well_shift(quads):
    # Set the own-well cell left of the p quad, rows level.
    box = own_well_geometry()["inner"]
    own_right = box[2] + ring.TAP["ntap1"]["width"] + quad.NWELL_OVER_TAP
    return (quad_boxes(quads)["p"][0] - PLACEMENT_GAP - own_right, 0)


def own_well_beside_quad(quads, extra_cells):
    return compose("own_well_beside_quad", [(extra_cells["own_well"], own_well_shift(quads)), (quads["p"], (0, 0))])


def tie_by_metal2(layout, top, start, end_x):
    # Join the Metal1 under (start) to the Metal1 under (end_x, start y) with a Metal2 wire.
    x0, y = start
    half = layers.VIA_SIZE // 2
    reach = half + layers.VIA_ENDCAP
    for x in (x0, end_x):
        add_box(layout, top, layers.VIA1, x - half, y - half, x + half, y + half)
        add_box(layout, top, layers.METAL1, x - reach, y - half - 10, x + reach, y + half + 10)
    add_box(layout, top, layers.METAL2, min(x0, end_x) - reach, y - quad.WIRE_SIDE - half,
            max(x0, end_x) + reach, y + quad.WIRE_SIDE + half)


def move_n_dummy_to_outer_ring(layout, quads):
    # Cut the n quad's row 1 left dummy from its ring and tie it to the outer ring (SUB).
    top = flat_top(layout)
    geometry = geometry_of("n")
    inner_left = geometry["inner"][0]
    origin = -quad.DUMMY_GAP - geometry["dummy_width"]
    clip(layout, top, layers.METAL1, db.Box(inner_left + 100, geometry["inner"][1] + 100, origin - 100,
                                            geometry["unit"] + quad.ROW_GAP // 2))
    outer_left = two_kinds_geometry(quads)["outer_inner"][0] - ring.TAP["ptap1"]["width"] // 2
    tie_by_metal2(layout, top, (origin + geometry["dummy_width"] // 2, draw.snap(geometry["unit"] / 2)), outer_left)


def move_own_well_dummy_to_vdd(layout, quads):
    # Cut the own-well right dummy from its ring and tie it to the p quad's ring (VDD).
    top = flat_top(layout)
    shape = own_well_geometry()
    dx = own_well_shift(quads)[0]
    right = shape["dummies"][1] + OWN_WELL["width"]
    clip(layout, top, layers.METAL1, db.Box(dx + right + 100, shape["inner"][1] + 100,
                                            dx + shape["inner"][2] - 100, shape["inner"][3] - 100))
    quad_left = geometry_of("p")["inner"][0] - ring.TAP["ntap1"]["width"] // 2
    centre = dx + shape["dummies"][1] + OWN_WELL["width"] // 2
    tie_by_metal2(layout, top, (centre, OWN_WELL["unit"] // 2), quad_left)


def ring_side_gap(x_inner, width, y):
    # One grid step across a ring's left side, with the ring's inner edge at x_inner.
    return db.Box(x_inner - width - 100, y, x_inner, y + layers.GRID)


def quad_side_gap(kind):
    # One grid step across a quad ring's left side, between the rows.
    geometry = geometry_of(kind)
    width = ring.TAP[quad.KINDS[kind]["tap"]]["width"]
    return ring_side_gap(geometry["inner"][0], width, (geometry["unit"] + geometry["row1"]) // 2)


# Generated quads
@pytest.mark.parametrize("kind", ["n", "p"])
def test_generated_quad_passes(quads, kind):
    report = check_layout(quads[kind])
    assert report.passed, report.findings
    assert "2 rows" in report.summary


# Guard ring faults
@pytest.mark.parametrize("kind", ["n", "p"])
def test_quad_without_ring_fails(quads, kind):
    layout = fresh(quads, kind)
    tap = quad.KINDS[kind]["tap"]
    delete_instances(layout, lambda instance: tap in instance.cell.name)
    assert_fails_with(check_layout(layout), "no guard ring")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_with_one_grid_step_gap_fails(quads, kind):
    # Cut the ring's left side between the rows, one grid step wide.
    layout = fresh(quads, kind)
    top = flat_top(layout)
    geometry = geometry_of(kind)
    inner_left = geometry["inner"][0]
    width = ring.TAP[quad.KINDS[kind]["tap"]]["width"]
    cut_y = (geometry["unit"] + geometry["row1"]) // 2
    gap = db.Box(inner_left - width - 100, cut_y, inner_left, cut_y + layers.GRID)
    for layer in (layers.ACTIV, layers.PSD, layers.METAL1):
        clip(layout, top, layer, gap)
    assert_fails_with(check_layout(layout), "ring is open")



@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("layer", ["activ", "metal1"])
def test_ring_cut_in_one_layer_alone_fails(quads, kind, layer):
    # Cut only one layer of the ring's left side; the other layers stay closed.
    layout = fresh(quads, kind)
    top = flat_top(layout)
    clip(layout, top, {"activ": layers.ACTIV, "metal1": layers.METAL1}[layer], quad_side_gap(kind))
    report = check_layout(layout)
    if layer == "activ":
        assert_fails_with(report, "ring is open")
    else:
        polarity = {"n": "NMOS", "p": "PMOS"}[kind]
        assert_fails_with(report, "%s: the ring's Metal1 is open" % polarity)
        assert not any("ring is open" in finding for finding in report.findings), report.findings


def test_ring_without_contacts_fails(quads):
    # Remove every contact over the n quad's ring, so its Metal1 loop leaves the tap's net.
    layout = fresh(quads, "n")
    top = flat_top(layout)
    x0, y0, x1, y1 = geometry_of("n")["inner"]
    width = ring.TAP["ptap1"]["width"]
    band = db.Region(db.Box(x0 - width, y0 - width, x1 + width, y1 + width)) - db.Region(db.Box(x0, y0, x1, y1))
    shapes = top.shapes(layout.layer(*layers.CONT))
    kept = db.Region(shapes) - band
    shapes.clear()
    shapes.insert(kept)
    assert_fails_with(check_layout(layout), "NMOS: the Metal1 loop over the ring is on VSS")


# Several rings in one layout
def test_two_kinds_pass(quads, extra_cells):
    report = check_layout(two_kinds(quads, extra_cells))
    assert report.passed, report.findings
    print("two kinds: %s" % report.summary)
    assert "12 NMOS gates in 2 rows, ptap ring on VSS" in report.summary
    assert "12 PMOS gates in 2 rows, ntap ring on VDD" in report.summary


def test_dummy_on_outer_ring_fails(quads, extra_cells):
    # The outer ptap ring also encloses the n quad; its dummies belong to the inner ring on VSS.
    layout = two_kinds(quads, extra_cells)
    move_n_dummy_to_outer_ring(layout, quads)
    report = check_layout(layout)
    assert_fails_with(report, "NMOS row 1", "left end gate", "not a dummy on VSS", "G on SUB")
    assert len(report.findings) == 1, report.findings


def test_inner_ring_cut_in_outer_ring_fails(quads, extra_cells):
    # Cut the n quad's ring in active; the outer ring still encloses its gates.
    layout = two_kinds(quads, extra_cells)
    top = flat_top(layout)
    clip(layout, top, layers.ACTIV, quad_side_gap("n"))
    assert_fails_with(check_layout(layout), "NMOS: the ptap ring is open around 12 gates")


def test_own_well_passes(quads, extra_cells):
    report = check_layout(own_well_beside_quad(quads, extra_cells))
    assert report.passed, report.findings
    print("own well: %s" % report.summary)
    assert "3 PMOS gates in 1 row, ntap ring 1" in report.summary and "on MPS" in report.summary
    assert "12 PMOS gates in 2 rows, ntap ring 2" in report.summary and "on VDD" in report.summary


def test_own_well_dummy_on_vdd_fails(quads, extra_cells):
    layout = own_well_beside_quad(quads, extra_cells)
    move_own_well_dummy_to_vdd(layout, quads)
    report = check_layout(layout)
    assert_fails_with(report, "PMOS ring 1 row 1", "right end gate", "not a dummy on MPS", "G on VDD")
    assert len(report.findings) == 1, report.findings


@pytest.mark.parametrize("layer", ["activ", "metal1"])
def test_own_well_ring_cut_fails(quads, extra_cells, layer):
    # Cut the own-well ring's left side one grid step, in one layer only.
    layout = own_well_beside_quad(quads, extra_cells)
    top = flat_top(layout)
    dx = own_well_shift(quads)[0]
    gap = ring_side_gap(dx + own_well_geometry()["inner"][0], ring.TAP["ntap1"]["width"], OWN_WELL["unit"] // 2)
    clip(layout, top, {"activ": layers.ACTIV, "metal1": layers.METAL1}[layer], gap)
    words = {"activ": ["PMOS: the ntap ring is open around 3 gates"], "metal1": ["PMOS ring 1", "Metal1 is open"]}
    assert_fails_with(check_layout(layout), *words[layer])


def test_own_well_missing_dummy_fails(quads, extra_cells):
    layout = own_well_beside_quad(quads, extra_cells)
    cell = layout.cell("own_well")
    right = own_well_geometry()["dummies"][1]
    doomed = [instance for instance in cell.each_inst() if instance.trans.disp.x == right]
    assert len(doomed) == 1
    doomed[0].delete()
    assert_fails_with(check_layout(layout), "PMOS ring 1 row 1", "right end gate", "not a dummy on MPS", "G on MPG")


# Dummy faults
@pytest.mark.parametrize("kind, row, side", [
    ("n", 1, "left"), ("n", 1, "right"), ("n", 2, "left"), ("n", 2, "right"), ("p", 2, "right"),
], ids=["nmos-row1-left", "nmos-row1-right", "nmos-row2-left", "nmos-row2-right", "pmos-row2-right"])
def test_missing_dummy_fails(quads, kind, row, side):
    layout = fresh(quads, kind)
    dummies = dummy_instances(layout, kind)
    rows = sorted({instance.trans.disp.y for instance in dummies})
    in_row = [instance for instance in dummies if instance.trans.disp.y == rows[row - 1]]
    pick = min if side == "left" else max
    doomed = pick(in_row, key=lambda instance: instance.trans.disp.x)
    doomed.delete()
    polarity = {"n": "NMOS", "p": "PMOS"}[kind]
    assert_fails_with(check_layout(layout), "%s row %d" % (polarity, row), "%s end gate" % side, "not a dummy")


def test_dummy_gate_on_signal_net_fails(quads):
    # Detach the row 1 left dummy's gate head from the rail and join it to the INP bar.
    layout = fresh(quads, "n")
    top = flat_top(layout)
    geometry = geometry_of("n")
    origin = -quad.DUMMY_GAP - geometry["dummy_width"]
    gate_left = origin + quad.DIFFUSION_END
    contact = -quad.HEAD_CONTACT - layers.CONT_SIZE
    low = contact - layers.CONT_POLY_ENCLOSURE
    high = contact + layers.CONT_SIZE + layers.CONT_POLY_ENCLOSURE
    clip(layout, top, layers.METAL1, db.Box(geometry["inner"][0], low - 100, -quad.DUMMY_GAP, 0))
    add_box(layout, top, layers.METAL1, gate_left, low, quad.DIFFUSION_END + geometry["length"], high)
    assert_fails_with(check_layout(layout), "NMOS row 1", "left end gate", "G on INP")


def test_dummy_of_other_length_fails(quads):
    # Lengthen the row 2 right dummy's gate by one grid step.
    layout = fresh(quads, "n")
    geometry = geometry_of("n")
    gate_right = geometry["row_width"] + quad.DUMMY_GAP + quad.DIFFUSION_END + geometry["length"]
    row1 = geometry["row1"]
    add_box(layout, layout.top_cell(), layers.GATPOLY, gate_right, row1, gate_right + layers.GRID,
            row1 + geometry["unit"])
    assert_fails_with(check_layout(layout), "NMOS row 2", "right dummy has L 2.005")


# Gate classification and unusable layouts
def test_pmos_gates_without_nwell_fail(quads):
    layout = fresh(quads, "p")
    top = flat_top(layout)
    top.shapes(layout.layer(*layers.NWELL)).clear()
    assert_fails_with(check_layout(layout), "neither NMOS", "nor PMOS")



def test_pmos_ring_over_two_wells_fails(quads):
    # Part the n-well inside the p quad's ring into one island a row, away from the ring's own well.
    layout = fresh(quads, "p")
    top = flat_top(layout)
    x0, y0, x1, y1 = geometry_of("p")["inner"]
    outside = db.Box(x0 + 100, y0 + 100, x1 - 100, y1 - 100)
    frame = db.Region(outside) - db.Region(outside.enlarged(-layers.GRID, -layers.GRID))
    between = (geometry_of("p")["unit"] + geometry_of("p")["row1"]) // 2
    cuts = frame + db.Region(db.Box(x0, between, x1, between + layers.GRID))
    shapes = top.shapes(layout.layer(*layers.NWELL))
    kept = db.Region(shapes) - cuts
    shapes.clear()
    shapes.insert(kept)
    assert_fails_with(check_layout(layout), "PMOS: the ring's gates do not all lie in one NWell polygon")


def test_empty_layout_fails():
    assert_fails_with(check_layout(db.Layout()), "no cell")


def test_two_top_cells_fail(quads):
    layout = fresh(quads, "n")
    layout.create_cell("spare")
    assert_fails_with(check_layout(layout), "2 top cells")


def test_layout_without_gates_fails(quads):
    layout = fresh(quads, "n")
    delete_instances(layout, lambda instance: "nmos" in instance.cell.name)
    assert_fails_with(check_layout(layout), "no MOS gate")


# Command line
def test_cli_passes_generated_quads(quads, capsys):
    assert cli.main(["check", "layout", str(quads["n"]), str(quads["p"])]) == 0
    output = capsys.readouterr().out
    assert output.count("PASS ") == 2 and "FAIL" not in output


def test_cli_fails_on_missing_gds(quads, tmp_path, capsys):
    missing = tmp_path / "nokit_quad.gds"
    assert cli.main(["check", "layout", str(quads["n"]), str(missing)]) != 0
    output = capsys.readouterr().out
    assert "FAIL %s" % missing in output and "no such file" in output


@pytest.mark.parametrize("damage", ["random-bytes", "truncated"])
def test_cli_fails_on_garbled_gds(quads, tmp_path, capsys, damage):
    garbled = tmp_path / ("%s.gds" % damage)
    if damage == "random-bytes":
        garbled.write_bytes(random.Random(7).randbytes(4096))
    else:
        whole = quads["n"].read_bytes()
        garbled.write_bytes(whole[:len(whole) // 2])
    assert cli.main(["check", "layout", str(garbled)]) != 0
    assert "FAIL %s" % garbled in capsys.readouterr().out


# Generated mirror-row cells
def rings_of(layout, tap):
    # Closed tap rings of one kind, as merged polygons with a hole.
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    activ, psd, nwell = region(layers.ACTIV), region(layers.PSD), region(layers.NWELL)
    taps = (activ & psd) - nwell if tap == "ptap" else (activ & nwell) - psd
    return sorted((polygon for polygon in taps.merged().each() if polygon.holes()),
                  key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def side_gap(polygon):
    # One grid step across a ring's left side, at the middle of its hole.
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    y = (hole.bottom + hole.top) // 2
    return db.Box(polygon.bbox().left - 100, y, hole.left, y + layers.GRID)


@pytest.mark.parametrize("name", list(cells.QUAD_CELLS) + list(cells.MOS_CELLS))
def test_every_generated_leaf_cell_passes(leaf_cells, name):
    report = check_layout(leaf_cells[name])
    print("\n%s: %s" % (name, report.summary))
    assert report.passed, report.findings


# One case for each ring kind and layer: the NMOS ring of the bias core and the own n-well of MPAB on A
@pytest.mark.parametrize("name, tap, layer, words", [
    ("bias_core", "ptap", "activ", "NMOS: the ptap ring is open"),
    ("classab_control", "ntap", "activ", "ring is open"),
    ("bias_core", "ptap", "metal1", "NMOS: the ring's Metal1 is open"),
    ("classab_control", "ntap", "metal1", "PMOS ring 1: the ring's Metal1 is open"),
])
def test_mirror_ring_cut_in_one_layer_alone_fails(leaf_cells, name, tap, layer, words):
    layout = db.Layout()
    layout.read(str(leaf_cells[name]))
    ring_polygon = rings_of(layout, tap)[0]
    top = flat_top(layout)
    clip(layout, top, {"activ": layers.ACTIV, "metal1": layers.METAL1}[layer], side_gap(ring_polygon))
    report = check_layout(layout)
    assert_fails_with(report, words)
    # A cut in Metal1 alone leaves the tap active closed.
    if layer == "metal1":
        assert not any("ring is open" in finding for finding in report.findings), report.findings


@pytest.mark.parametrize("name", ["bias_core", "output_stage", "startup_stack"])
def test_mirror_row_without_its_left_dummy_fails(leaf_cells, name):
    # Delete the leftmost one-finger PCell of the lowest row, which is that row's left dummy.
    layout = db.Layout()
    layout.read(str(leaf_cells[name]))
    singles = [instance for instance in layout.top_cell().each_inst() if instance.cell.name.endswith("_ng1")]
    lowest = min(instance.trans.disp.y for instance in singles)
    doomed = min((instance for instance in singles if instance.trans.disp.y == lowest),
                 key=lambda instance: instance.trans.disp.x)
    doomed.delete()
    assert_fails_with(check_layout(layout), "row 1", "left end gate", "not a dummy")
