# Ring and dummy check tests
#
# The two input quads are generated once from the kit's PCells; every fault
# is drawn into an in-memory copy read from that GDS, never written back.
import os
import random
import shutil

import klayout.db as db
import pytest

from conftest import QUAD_SIZES, write_device_table
from troic import cli
from troic.checks.layout import check_layout
from troic.layout import amp, layers, quad, ring

CELLS = {"n": "input_quad_n", "p": "input_quad_p"}


@pytest.fixture(scope="session")
def quads(tmp_path_factory):
    # Generate both quads; a missing tool or kit is a failure, not a skip.
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH; the quads cannot be generated")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the quads cannot be generated")
    paths = amp.layout_amp(build=write_device_table(tmp_path_factory.mktemp("build")))
    return {kind: next(path for path in paths if path.stem == cell) for kind, cell in CELLS.items()}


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
