# Mirror row and leaf cell tests
#
# The order, diffusion sharing and refusals run on made-up parts; the
# generated cells come from the project's device table through the kit's
# PCells, once for the session.
import gdstk
import pytest

from troic.layout import amp, mirror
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
