# Layout generator and PCell bridge tests

import concurrent.futures
import tempfile

import gdstk
import pytest

from troic.layout import amp, bridge, quad

CELLS = ("input_quad_n", "input_quad_p")


# Common-centroid order

@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_both_devices_share_one_centroid(fingers):
    positions = {"A": [], "B": []}
    for row in (0, 1):
        order = quad.row_order(fingers, row)
        assert len(order) == fingers
        assert order.count("A") == order.count("B") == fingers // 2
        for index, letter in enumerate(order):
            positions[letter].append((index, row))
    centroid = {letter: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                for letter, points in positions.items()}
    assert centroid["A"] == centroid["B"]


def test_quad_of_four_reads_abba_baab():
    assert "".join(quad.row_order(4, 0)) == "ABBA"
    assert "".join(quad.row_order(4, 1)) == "BAAB"


def test_diffusions_alternate_tail_and_drain():
    # Four fingers: the drains sit at the row ends and in the middle.
    assert quad.diffusion_nets(quad.row_order(4, 0)) == ["DA", "TAIL", "DB", "TAIL", "DA"]
    assert quad.diffusion_nets(quad.row_order(4, 1)) == ["DB", "TAIL", "DA", "TAIL", "DB"]
    # Eight fingers: the tail sits at the row ends.
    assert quad.diffusion_nets(quad.row_order(8, 0)) == [
        "TAIL", "DA", "TAIL", "DB", "TAIL", "DB", "TAIL", "DA", "TAIL"]


# Size checks

@pytest.mark.parametrize("size, message", [
    (quad.PairSize(w=12.5e-6, l=2e-6, fingers=6), "multiple of 4"),
    (quad.PairSize(w=12.5e-6, l=2e-6, fingers=0), "multiple of 4"),
    (quad.PairSize(w=12.51e-6, l=2e-6, fingers=4), "grid"),
    (quad.PairSize(w=1.16e-6, l=2e-6, fingers=4), "finger width"),
    (quad.PairSize(w=12.5e-6, l=0.295e-6, fingers=4), "length"),
])
def test_sizes_out_of_range_are_refused(size, message):
    with pytest.raises(ValueError, match=message):
        size.unit_nm()


def test_smallest_sizes_are_taken():
    # 300 nm is the least finger width and length the heads take.
    assert quad.PairSize(w=1.2e-6, l=0.3e-6, fingers=4).unit_nm() == (300, 300)


# PCell bridge

def test_bridge_makes_the_requested_device(tmp_path):
    cells = bridge.make_pcells(
        [{"name": "probe_nmos", "device": "nmos", "params": {"w": "2u", "l": "1u", "ng": "2"}}],
        tmp_path / "probe.gds")
    gates = cells["probe_nmos"].get_polygons(layer=5, datatype=0)
    assert len(gates) == 2


@pytest.mark.parametrize("variant, message", [
    ({"name": "bad", "device": "nokit", "params": {}}, "unknown device 'nokit'"),
    ({"name": "bad", "device": "nmos", "params": {"width": "2u"}}, "unknown parameter"),
    ({"name": "bad", "device": "nmos", "params": {"w": "abc", "l": "1u", "ng": "1"}}, "drew no active area"),
])
def test_bridge_refuses_bad_variants(tmp_path, variant, message):
    with pytest.raises(bridge.BridgeError, match=message):
        bridge.make_pcells([variant], tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


def test_bridge_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bridge.BridgeError, match="klayout folder"):
        bridge.make_pcells([{"name": "n", "device": "nmos", "params": {}}], tmp_path / "n.gds")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bridge.BridgeError, match="PDK_ROOT is not set"):
        bridge.make_pcells([{"name": "n", "device": "nmos", "params": {}}], tmp_path / "n.gds")


def test_bridge_needs_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bridge.BridgeError, match="klayout is not on PATH"):
        bridge.make_pcells([{"name": "n", "device": "nmos", "params": {}}], tmp_path / "n.gds")


def test_bridge_keeps_the_kit_out_of_the_shared_temporary_folder(tmp_path, monkeypatch):
    # Block the name the kit's library writes under the temporary folder.
    shared = tmp_path / "shared"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    monkeypatch.setenv("TMPDIR", str(shared))
    monkeypatch.setattr(tempfile, "tempdir", None)
    print("making one nmos with the shared temporary folder blocked", flush=True)
    cells = bridge.make_pcells(
        [{"name": "probe_nmos", "device": "nmos", "params": {"w": "1u", "l": "1u", "ng": "1"}}],
        tmp_path / "probe.gds")
    assert "probe_nmos" in cells
    assert [path.name for path in shared.iterdir()] == ["via_stack_code_pre.py"]


def test_bridges_that_start_together_all_load_the_kit(tmp_path):
    # Start six KLayout runs at once, as the test workers and make do.
    variant = {"name": "probe_cmim", "device": "cmim", "params": {"w": "5u", "l": "5u"}}
    print("making the cmim PCell in six runs at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        runs = [pool.submit(bridge.make_pcells, [variant], tmp_path / ("run%d" % index) / "cmim.gds")
                for index in range(6)]
        cells = [run.result() for run in runs]
    assert all("probe_cmim" in made for made in cells)


def test_bridge_reports_the_error_of_a_library_that_did_not_load(tmp_path, monkeypatch):
    # Imitate a kit library that failed to load with a stub klayout.
    stub = tmp_path / "bin" / "klayout"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'ERROR: autorun.lym:8: broken kit library' >&2\n"
                    "echo 'pcell bridge: library SG13_dev not found' >&2\nexit 2\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(stub.parent))
    with pytest.raises(bridge.BridgeError, match="(?s)exit 2.*broken kit library.*SG13_dev not found"):
        bridge.make_pcells([{"name": "n", "device": "nmos", "params": {}}], tmp_path / "n.gds")


# Generated quads

@pytest.fixture(scope="module")
def quads(generated):
    return {name: gdstk.read_gds(str(path)) for name, path in generated[1].items() if name in CELLS}


@pytest.mark.parametrize("name, rail", [("input_quad_n", "VSS"), ("input_quad_p", "VDD")])
def test_quad_pins_are_labelled_in_the_top_cell(quads, name, rail):
    top = quads[name].top_level()
    assert [cell.name for cell in top] == [name]
    labels = {label.text for label in top[0].labels}
    assert labels == {"INP", "INN", "DP", "DN", "TAIL", rail}


@pytest.mark.parametrize("name, unit, fingers", [("input_quad_n", 3.125, 4), ("input_quad_p", 6.25, 4)])
def test_quad_has_its_fingers_and_dummies(quads, name, unit, fingers):
    # Count the gates over active area: two rows of fingers and a dummy at each row end.
    # The kit's pmos PCell draws some shapes twice, so count distinct ones.
    top = quads[name].top_level()[0]
    boxes = {tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
             for p in top.get_polygons(layer=5, datatype=0, depth=None)}
    gates = [box for box in boxes if abs((box[3] - box[1]) - unit - 0.36) < 1e-6]
    assert len(gates) == 2 * fingers + 4


def test_layout_needs_the_device_table(tmp_path):
    with pytest.raises(RuntimeError, match="device table"):
        amp.layout_amp(tmp_path)


def test_layout_refuses_a_garbled_device_table(tmp_path):
    # A row without its nodes cannot be placed in a cell.
    path = tmp_path / "size" / "bb_buffer.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"devices": [{"name": "MN1", "kind": "nmos", "w": 1e-6, "l": 1e-6, "fingers": 4}]}')
    with pytest.raises(RuntimeError, match="garbled"):
        amp.layout_amp(tmp_path)
