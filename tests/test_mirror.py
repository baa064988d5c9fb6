# Mirror row and leaf cell tests
#
# The order, diffusion sharing and refusals run on made-up parts; the
# generated cells come from the project's device table through the kit's
# PCells, once for the session. One made-up cell of two rows is drawn from
# PCells of its own, for the free tracks between rows.
import gdstk
import klayout.db as db
import pytest

from troic.layout import amp, bridge, layers, mirror
from troic.sizing import cells, netlist
from troic.sizing.amp import Part


def part(name, kind, nodes, w, l, fingers=1, series=1):
    return Part(name, kind, tuple(nodes), "test", w=w, l=l, fingers=fingers, series=series)


def centroids(order):
    # Centroid of each part's fingers, in finger pitches from the row's left end.
    places = {}
    for index, element in enumerate(order):
        places.setdefault(element.stack or element.name, []).append(index)
    return {name: sum(found) / len(found) for name, found in places.items()}


# Finger order

def test_two_cascodes_and_a_replica_share_one_centroid():
    # 3 + 3 + 1 fingers: only an order such as A B B R A A B puts all three on the centre.
    row = [part("MP5", "pmos", ("FL", "VCP", "TL", "VDD"), 14.46e-6, 2e-6, 3),
           part("MP6", "pmos", ("A", "VCP", "TR", "VDD"), 14.46e-6, 2e-6, 3),
           part("MPR", "pmos", ("RP", "RP", "VDD", "VDD"), 4.82e-6, 2e-6, 1)]
    order = mirror.finger_order(row)
    found = centroids(order)
    print("\norder %s, centroids %s" % (" ".join(element.name for element in order), found))
    assert len(order) == 7
    assert found == {"MP5": 3.0, "MP6": 3.0, "MPR": 3.0}


def test_a_long_row_mirrors_its_halves_about_the_centre():
    units = [part(name, "pmos", (drain, "VBP", "VDD", "VDD"), 3.3e-6 * count, 5.5e-6, count)
             for name, drain, count in (("MB3", "VBP", 1), ("MB4", "N1", 1), ("MPT", "TP", 4), ("MP3", "TL", 4),
                                        ("MP4", "TR", 4), ("MBN", "VCN", 1), ("MBABN", "VABN", 1))]
    order = mirror.finger_order(units)
    found = centroids(order)
    print("\norder %s" % " ".join(element.name for element in order))
    assert len(order) == 16
    for name in ("MPT", "MP3", "MP4"):
        assert found[name] == 7.5, name
    names = [element.name for element in order]
    assert names[:6] == names[-6:][::-1]


def test_a_row_too_long_folds_with_both_halves_on_one_centroid():
    # Sixteen fingers of 5.5 um exceed ROW_FOLD; each half becomes a row of its own.
    units = [part(name, "pmos", (drain, "VBP", "VDD", "VDD"), 3.3e-6 * count, 5.5e-6, count)
             for name, drain, count in (("MB3", "VBP", 1), ("MB4", "N1", 1), ("MPT", "TP", 4), ("MP3", "TL", 4),
                                        ("MP4", "TR", 4), ("MBN", "VCN", 1), ("MBABN", "VABN", 1))]
    rows = mirror.row_orders(units)
    assert [len(row) for row in rows] == [8, 8]
    for name in ("MPT", "MP3", "MP4"):
        places = [index for row in rows for index, element in enumerate(row) if element.name == name]
        counts = [sum(element.name == name for element in row) for row in rows]
        assert counts == [2, 2] and sum(places) / len(places) == 3.5, name
    # A row of the same fingers at 1 um stays one row.
    short = [part(unit.name, "pmos", unit.nodes, unit.w, 1e-6, unit.fingers) for unit in units]
    assert len(mirror.row_orders(short)) == 1


def test_diffusion_is_shared_where_the_nets_allow():
    # A diode and a copy on one source share it; a device on another source starts its own island.
    order = [mirror.Element("MN7", "SW", "SW", "VSS", "VSS", 1, ""),
             mirror.Element("MNT", "TN", "SW", "VSS", "VSS", 1, ""),
             mirror.Element("MN5", "D5", "VCN", "BL", "VSS", 1, "")]
    islands = mirror.share_diffusion(order)
    assert [island.strips for island in islands] == [["SW", "VSS", "TN"], ["BL", "D5"]]
    for island in islands:
        for index, element in enumerate(island.gates):
            assert {island.strips[index], island.strips[index + 1]} == {element.drain, element.source}


def test_a_long_stack_folds_into_rows_that_chain():
    stack = part("MS2", "pmos", ("SU", "VSS", "VDD", "VDD"), 0.15e-6, 10e-6, 1, 16)
    rows = mirror.row_orders([stack])
    assert [len(row) for row in rows] == [4, 4, 4, 4]
    chain = [element for row in rows for element in row]
    assert chain[0].drain == "SU" and chain[-1].source == "VDD"
    for first, second in zip(chain, chain[1:]):
        assert first.source == second.drain


# Refusals

@pytest.mark.parametrize("row, message", [
    ([part("MA", "nmos", ("A", "G", "VSS", "VSS"), 1e-6, 1e-6), part("MB", "nmos", ("B", "G", "VSS", "VSS"), 1e-6,
                                                                       1.01e-6)], "one device type"),
    ([part("MA", "nmos", ("A", "G", "VSS", "VSS"), 1e-6, 1e-6), part("MB", "pmos", ("B", "G", "VDD", "VDD"), 1e-6,
                                                                       1e-6)], "one device type"),
    ([part("MA", "nmos", ("A", "G", "VSS", "VSS"), 1.002e-6, 1e-6)], "grid"),
    ([part("MA", "nmos", ("A", "G", "VSS", "VSS"), 1e-6, 1e-6, 3)], "whole finger width"),
    ([part("MA", "rppd", ("A", "B"), 1e-6, 1e-6)], "nmos or pmos"),
])
def test_a_row_that_cannot_be_drawn_is_refused(row, message):
    with pytest.raises(ValueError, match=message):
        mirror.row_size(row)


def test_an_nmos_off_the_substrate_is_refused():
    with pytest.raises(ValueError, match="bulk must be VSS"):
        mirror.region_rows([[part("MA", "nmos", ("A", "G", "S", "S"), 1e-6, 1e-6)]])


def test_a_pmos_on_its_own_well_gets_a_region_of_its_own():
    rows = [[part("MPOUT", "pmos", ("OUT", "A", "VDD", "VDD"), 1e-6, 1e-6)],
            [part("MPAB", "pmos", ("A", "VABP", "B", "A"), 1e-6, 1e-6)],
            [part("MNOUT", "nmos", ("OUT", "B", "VSS", "VSS"), 1e-6, 1e-6)],
            [part("MPF", "pmos", ("FL", "VABP", "D5", "FL"), 1e-6, 1e-6)]]
    regions = mirror.region_rows(rows)
    assert [region["key"] for region in regions] == [("nmos", "VSS"), ("pmos", "A"), ("pmos", "FL"),
                                                     ("pmos", "VDD")]


# Generated leaf cells

@pytest.fixture(scope="module")
def leaf_cells(generated):
    build, paths = generated
    return {name: gdstk.read_gds(str(path)) for name, path in paths.items()}, amp.device_table(build)


@pytest.mark.parametrize("name", list(cells.MOS_CELLS))
def test_each_mos_cell_labels_its_ports_and_draws_its_fingers(leaf_cells, name):
    libraries, parts = leaf_cells
    top = libraries[name].top_level()
    assert [cell.name for cell in top] == [name]
    labels = {label.text for label in top[0].labels}
    ports = cells.ports(parts, name, netlist.TOP_PORTS)
    print("\n%s: ports %s" % (name, " ".join(ports)))
    assert labels == set(ports)
    # Count the fingers: every device's, and two dummies a row
    members = [parts[member] for member in cells.members()[name]]
    working = sum(member.fingers * member.series for member in members)
    rows = sum(len(mirror.row_orders([parts[member] for member in row])) for row in cells.MOS_CELLS[name])
    variants = {cell.name: cell for cell in libraries[name].cells}
    gates = 0
    for reference in top[0].references:
        if reference.cell.name.startswith("troic_nmos") or reference.cell.name.startswith("troic_pmos"):
            gates += int(reference.cell.name.rsplit("_ng", 1)[1])
    assert variants
    assert gates == working + 2 * rows


# Quiet nets

def test_quiet_bands_come_nearest_the_row_and_quiet_buses_outermost():
    gap = mirror.QUIET_TRACKS
    bands = mirror.track_levels(["N2", "B", "P1"], {"B"}, True)
    buses = mirror.track_levels(["B", "D5", "BR", "BL"], {"B"}, False)
    print("\nbands %s, buses %s" % (bands, buses))
    assert bands == {"B": 0, "N2": 1 + gap, "P1": 2 + gap}
    assert buses == {"D5": 0, "BR": 1, "BL": 2, "B": 3 + gap}
    # Two quiet nets keep the free tracks between them too
    assert mirror.track_levels(["A", "B", "D5"], {"A", "B"}, False) == {"D5": 0, "A": 1 + gap, "B": 2 + 2 * gap}
    assert mirror.track_levels(["D5", "FL"], set(), False) == {"D5": 0, "FL": 1}


def test_an_island_turns_its_quiet_net_inwards_and_to_the_right():
    pair = [mirror.Element("MN6", "B", "VCN", "BR", "VSS", 1, "")] * 2
    single = [mirror.Element("MN6", "B", "VCN", "BR", "VSS", 1, "")]
    assert [island.strips for island in mirror.share_diffusion(pair)] == [["B", "BR", "B"]]
    assert [island.strips for island in mirror.share_diffusion(pair, {"B"})] == [["BR", "B", "BR"]]
    assert [island.strips for island in mirror.share_diffusion(single, {"B"})] == [["BR", "B"]]
    # Both nets quiet, or two devices in one island: the island stays as it is
    both = [mirror.Element("MNAB", "A", "VABN", "B", "VSS", 1, "")] * 2
    assert [island.strips for island in mirror.share_diffusion(both, {"A", "B"})] == [["A", "B", "A"]]
    mixed = [mirror.Element("MN7", "SW", "SW", "VSS", "VSS", 1, ""),
             mirror.Element("MNT", "TN", "SW", "VSS", "VSS", 1, "")]
    assert [island.strips for island in mirror.share_diffusion(mixed, {"TN"})] == [["SW", "VSS", "TN"]]


def test_rows_with_a_quiet_net_face_the_other_regions():
    rows = [[part("MNAB", "nmos", ("A", "VABN", "B", "VSS"), 1e-6, 1e-6)],
            [part("MNABR", "nmos", ("VABN", "VABN", "N2", "VSS"), 1e-6, 1e-6)],
            [part("MPX", "pmos", ("X", "G", "VDD", "VDD"), 1e-6, 1e-6)],
            [part("MPOUT", "pmos", ("OUT", "A", "VDD", "VDD"), 1e-6, 1e-6)]]
    names = lambda regions: [[parts[0].name for parts in region["rows"]] for region in regions]
    assert names(mirror.region_rows(rows)) == [["MNAB", "MNABR"], ["MPX", "MPOUT"]]
    assert names(mirror.region_rows(rows, {"A", "B"})) == [["MNABR", "MNAB"], ["MPOUT", "MPX"]]


def net_shapes(path, layer):
    """Merged shapes of each labelled net on one metal of a generated cell, and of every net together."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [extractor.make_layer(layout.layer(*metal), name) for metal, name in
              ((layers.METAL1, "m1"), (layers.METAL2, "m2"), (layers.METAL3, "m3"))]
    vias = [extractor.make_layer(layout.layer(*via), name) for via, name in ((layers.VIA1, "v1"), (layers.VIA2, "v2"))]
    text = extractor.make_text_layer(layout.layer(*layers.METAL3_TEXT), "t3")
    for metal in metals:
        extractor.connect(metal)
    for below, via, above in zip(metals, vias, metals[1:]):
        extractor.connect(below, via)
        extractor.connect(via, above)
    extractor.connect(metals[2], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    chosen = metals[[layers.METAL1, layers.METAL2, layers.METAL3].index(layer)]
    shapes = {net.name: extractor.shapes_of_net(net, chosen, True).merged() for net in circuit.each_net() if net.name}
    return shapes, db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def gaps(quiet, others):
    # Edge-to-edge gaps (nm) to the other shapes that share the quiet shape's x span, below and above it.
    box = quiet.bbox()
    below, above = [], []
    for polygon in others.each():
        other = polygon.bbox()
        if other.right <= box.left or other.left >= box.right:
            continue
        if other.top <= box.bottom:
            below.append(box.bottom - other.top)
        elif other.bottom >= box.top:
            above.append(other.bottom - box.top)
    return min(below, default=None), min(above, default=None)


def test_the_quiet_bus_has_free_tracks_below_and_the_ring_apart_above(generated):
    shapes, every = net_shapes(generated[1]["summing_mirror"], layers.METAL2)
    bus = shapes["B"]
    below, above = gaps(bus, every - bus)
    print("\nsumming_mirror: B's bus %s, %s nm above the next bus, %s nm below the next Metal2"
          % (bus.bbox(), below, above))
    assert bus.count() == 1
    # D5, BL and BR are quiet too, so the bus below B may lie further off than the two free tracks
    assert below >= (mirror.QUIET_TRACKS + 1) * mirror.BUS_PITCH - mirror.BUS_WIDTH
    assert above >= mirror.RING_CLEARANCE + mirror.QUIET_RING_TRACKS * mirror.BUS_PITCH


def test_a_long_quiet_strap_has_free_tracks_beside_it(generated):
    shapes, every = net_shapes(generated[1]["classab_control"], layers.METAL3)
    least = (mirror.QUIET_TRACKS + 1) * mirror.STRAP_PITCH - mirror.STRAP_WIDTH
    for net in ("A", "B"):
        strap = shapes[net]
        box = strap.bbox()
        beside = [abs(other.bbox().center().x - box.center().x) - mirror.STRAP_WIDTH
                  for other in (every - strap).each() if other.bbox().top > box.bottom and other.bbox().bottom < box.top]
        print("\nclassab_control: strap %s %s, nearest strap beside it %d nm" % (net, box, min(beside)))
        assert box.height() > mirror.STRAP_MINIMUM
        assert min(beside) >= least


def test_a_quiet_gate_band_has_narrow_heads(generated):
    # Each gate of MNOUT is 3 um long; its head below the row is one contact wide.
    layout = db.Layout()
    layout.read(str(generated[1]["output_stage"]))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    heads = [box for box in (polygon.bbox() for polygon in poly.each()) if box.width() == mirror.NECK]
    print("\noutput_stage: %d poly heads of %d nm" % (len(heads), mirror.NECK))
    assert len(heads) >= 18 + 9


def test_a_quiet_bus_below_another_row_keeps_free_tracks_to_its_band(tmp_path):
    # Two PMOS rows on VDD: the row with the quiet drain A goes to the bottom, under the row of MPX.
    rows = [[part("MPX", "pmos", ("X", "H", "VDD", "VDD"), 2e-6, 1e-6)],
            [part("MPQ", "pmos", ("A", "G", "VDD", "VDD"), 4e-6, 1e-6, 2)]]
    ports = ["A", "G", "H", "X", "VDD"]
    pcells = bridge.make_pcells(mirror.pcell_variants(rows), tmp_path / "devices.gds")
    rings = mirror.mos_cell("probe", rows, pcells, ports, draw_rings=False, quiet={"A"})["ring_variants"]
    pcells.update(bridge.make_pcells(rings, tmp_path / "rings.gds"))
    cell = mirror.mos_cell("probe", rows, pcells, ports, quiet={"A"})["cell"]
    path = tmp_path / "probe.gds"
    amp.write_cell(cell, path)
    buses, _ = net_shapes(path, layers.METAL2)
    bands, _ = net_shapes(path, layers.METAL1)
    gap = bands["H"].bbox().bottom - buses["A"].bbox().top
    print("\nA's bus to H's band: %d nm" % gap)
    assert gap == mirror.ROW_GAP + mirror.QUIET_TRACKS * mirror.BUS_PITCH
