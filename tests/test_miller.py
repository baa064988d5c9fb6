# Miller array generator tests
import re

import gdstk
import klayout.db as db
import pytest

from troic.layout import bridge, draw, layers, miller

SIDE = 12.355e-6
# Conductors joined by each cut, from the Metal3 pins up to the top plates
CUTS = ((layers.METAL3, layers.VIA3, layers.METAL4), (layers.METAL4, layers.VIA4, layers.METAL5),
        (layers.METAL5, layers.TOPVIA1, layers.TOPMETAL1), (layers.MIM, layers.VMIM, layers.TOPMETAL1))
CONDUCTORS = (layers.METAL1, layers.METAL2, layers.METAL3, layers.METAL4, layers.METAL5,
              layers.MIM, layers.TOPMETAL1)


def pair(units=4, side=SIDE, first=None, second=None):
    # Return CC1 and CC2 as the sizing writes them, with one field of either changed.
    capacitors = [miller.Capacitor("CC1", ("OUT", "Z1"), side, side, units),
                  miller.Capacitor("CC2", ("OUT", "Z2"), side, side, units)]
    for index, change in enumerate((first, second)):
        if change:
            fields = dict(vars(capacitors[index]), **change)
            capacitors[index] = miller.Capacitor(**fields)
    return capacitors


@pytest.fixture(scope="session")
def unit_pcells(tmp_path_factory):
    # Make the unit PCell once; a missing klayout or PDK_ROOT fails here.
    print("\nmaking the cmim unit PCell", flush=True)
    variants = miller.pcell_variants(pair())
    return bridge.make_pcells(variants, tmp_path_factory.mktemp("miller") / "pcells.gds")


class Extracted:
    """A drawn array read back into KLayout, with each pin's net traced through the cuts."""

    def __init__(self, cell, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        path = folder / ("%s.gds" % cell.name)
        library.write_gds(str(path))
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.labels = {label.text: label for label in cell.labels}
        self.shapes = {layer: self.region(layer).merged() for layer in CONDUCTORS + tuple(c[1] for c in CUTS)}
        self.nets = {name: self.trace(name) for name in self.labels}

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def trace(self, name):
        # Grow the net of one pin through the cuts until it stops growing.
        x, y = (round(v * 1000) for v in self.labels[name].origin)
        start = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        net = {layer: db.Region() for layer in CONDUCTORS}
        net[layers.METAL3] = self.shapes[layers.METAL3].interacting(start)
        size = -1
        while size != sum(region.count() for region in net.values()):
            size = sum(region.count() for region in net.values())
            for lower, cut, upper in CUTS:
                upward = self.shapes[cut].interacting(net[lower])
                net[upper] = (net[upper] + self.shapes[upper].interacting(upward)).merged()
                downward = self.shapes[cut].interacting(net[upper])
                net[lower] = (net[lower] + self.shapes[lower].interacting(downward)).merged()
        return net

    def units(self, name):
        # Centres (nm) of the MIM units whose Metal5 plate is on the net of a pin.
        plates = self.nets[name][layers.METAL5]
        return [polygon.bbox().center() for polygon in self.shapes[layers.MIM].interacting(plates).each()]


@pytest.fixture(scope="module")
def arrays(unit_pcells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    drawn = {}
    for units in (2, 4, 6, 8):
        print("drawing and tracing %d + %d units" % (units, units), flush=True)
        cell = miller.miller_array("miller_array", pair(units), unit_pcells)
        drawn[units] = Extracted(cell, folder)
    return drawn


# Common-centroid order

@pytest.mark.parametrize("units", [2, 4, 6, 8, 10, 12])
def test_rows_share_one_centroid(units):
    positions = {0: [], 1: []}
    for row in (0, 1):
        order = miller.row_order(units, row)
        assert len(order) == units
        assert order.count(0) == order.count(1) == units // 2
        for column, capacitor in enumerate(order):
            positions[capacitor].append((column, row))
    centroid = {capacitor: (sum(x for x, _ in points) / units, sum(y for _, y in points) / units)
                for capacitor, points in positions.items()}
    assert centroid[0] == centroid[1]


def test_four_and_four_read_abba_baab():
    assert miller.row_order(4, 0) == [0, 1, 1, 0]
    assert miller.row_order(4, 1) == [1, 0, 0, 1]


def test_variant_is_one_unit():
    assert miller.pcell_variants(pair()) == [
        {"name": "troic_cmim_w12355_l12355", "device": "cmim", "params": {"w": "12.355u", "l": "12.355u"}}]


# Drawn arrays

@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_each_capacitor_has_its_units(arrays, units):
    drawn = arrays[units]
    assert len(drawn.units("Z1")) == units
    assert len(drawn.units("Z2")) == units
    # Every unit's top plate is on OUT.
    assert drawn.nets["OUT"][layers.MIM].count() == 2 * units


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_both_capacitors_share_one_centroid(arrays, units):
    centroids = []
    for name in ("Z1", "Z2"):
        centres = arrays[units].units(name)
        centroids.append((sum(point.x for point in centres) / units, sum(point.y for point in centres) / units))
    assert centroids[0] == pytest.approx(centroids[1], abs=1e-3)


def foreign_metal(drawn):
    """Names of what lies over the array besides the bottom plates and the OUT sheet."""
    # Take the array as the MIM units and their Metal5 margins.
    footprint = db.Region(drawn.shapes[layers.MIM].bbox().enlarged(miller.PLATE_MARGIN, miller.PLATE_MARGIN))
    found = []
    if not (drawn.nets["OUT"][layers.METAL5] & footprint).is_empty():
        found.append("OUT on Metal5")
    plates = drawn.nets["Z1"][layers.METAL5] + drawn.nets["Z2"][layers.METAL5]
    if not ((drawn.shapes[layers.METAL5] & footprint) - plates).is_empty():
        found.append("Metal5 off Z1 and Z2")
    if not ((drawn.shapes[layers.TOPMETAL1] & footprint) - drawn.nets["OUT"][layers.TOPMETAL1]).is_empty():
        found.append("TopMetal1 off OUT")
    for name, layer in (("Metal1", layers.METAL1), ("Metal2", layers.METAL2), ("Metal3", layers.METAL3),
                        ("Metal4", layers.METAL4)):
        if not (drawn.shapes[layer] & footprint).is_empty():
            found.append(name)
    return found


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_only_plates_are_over_the_array(arrays, units):
    assert foreign_metal(arrays[units]) == []


@pytest.mark.parametrize("layer, box, found", [
    (layers.METAL4, (5000, 5000, 6000, 20000), ["Metal4"]),
    (layers.METAL5, (-3000, 13000, 1000, 13500), ["OUT on Metal5"]),
])
def test_planted_metal_over_the_array_is_found(unit_pcells, tmp_path, layer, box, found):
    # Check the check: a strip across the array, or OUT's Metal5 run onto a plate.
    cell = miller.miller_array("miller_array", pair(), unit_pcells)
    draw.rect(cell, layer, *box)
    assert foreign_metal(Extracted(cell, tmp_path)) == found


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_nets_are_apart(arrays, units):
    nets = arrays[units].nets
    for layer in CONDUCTORS:
        for first, second in (("OUT", "Z1"), ("OUT", "Z2"), ("Z1", "Z2")):
            assert (nets[first][layer] & nets[second][layer]).is_empty(), "%s and %s meet on %s" % (
                first, second, layer)


def test_pins_are_on_metal3_at_the_edge(arrays):
    drawn = arrays[4]
    edge = drawn.top.bbox()
    assert sorted(drawn.labels) == ["OUT", "Z1", "Z2"]
    pins = drawn.region(layers.METAL3_PIN).merged()
    assert pins.count() == 3
    for name, label in drawn.labels.items():
        assert (label.layer, label.texttype) == layers.METAL3_TEXT
        x, y = (round(v * 1000) for v in label.origin)
        pin = pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        assert pin.count() == 1, "%s has no pin shape under its label" % name
        box = pin.bbox()
        assert box.left == edge.left or box.right == edge.right, "%s is not at the cell's edge" % name


# Refusals, each just past its limit

@pytest.mark.parametrize("capacitors, message", [
    (pair(first={"w": 12.356e-6}), "CC1: unit width 12356.000 nm is off the kit's 5 nm grid"),
    (pair(second={"l": 12.356e-6}), "CC2: unit length 12356.000 nm is off"),
    (pair(first={"w": 1.135e-6, "l": 2e-6}), "CC1: unit width 1135 nm is under the kit's least MIM width"),
    (pair(second={"w": 2e-6, "l": 1.135e-6}), "CC2: unit length 1135 nm is under"),
    (pair(side=1.14e-6), "CC1: unit area 1.2996 um2 is under"),
    (pair(first={"w": 75e-6, "l": 75.005e-6}), "CC1: unit area 5625.4 um2 is over"),
    (pair(second={"w": 12.36e-6, "l": 12.36e-6}), "CC2: unit of 12360 x 12360 nm differs from CC1's 12355 x 12355"),
    (pair(first={"w": 12.36e-6, "l": 12.36e-6}), "CC2: unit of 12355 x 12355 nm differs from CC1's 12360 x 12360"),
    (pair(second={"l": 12.36e-6}), "CC2: unit of 12355 x 12360 nm differs"),
    (pair(first={"units": 3}), "CC1: 3 units allow no common centroid"),
    (pair(second={"units": 5}), "CC2: 5 units allow no common centroid"),
    (pair(units=0), "CC1: 0 units allow no common centroid"),
    (pair(first={"units": 6}), "CC2: 4 units against CC1's 6"),
    (pair(second={"units": 6}), "CC2: 6 units against CC1's 4"),
    (pair(first={"units": 4.0}), "CC1: unit count must be an integer"),
    (pair(second={"units": "4"}), "CC2: unit count must be an integer"),
    (pair(first={"w": "12.355u"}), "CC1: unit width must be a positive length"),
    (pair(second={"l": None}), "CC2: unit length must be a positive length"),
    (pair(second={"nodes": ("Z2", "OUT")}), "CC2: top plate on Z2, but CC1's is on OUT"),
    (pair(first={"nodes": ("OUT", "OUT")}), "CC1: top and bottom plate are both on OUT"),
    (pair(second={"nodes": ("OUT", "Z1")}), "CC2: bottom plate on Z1, as CC1's is"),
    (pair(second={"nodes": ("OUT",)}), "CC2: nodes must be two net names"),
    (pair(second={"name": "CC1"}), "both capacitors are named CC1"),
    (pair()[:1], "the Miller array takes two capacitors"),
])
def test_bad_capacitors_are_refused(capacitors, message):
    with pytest.raises(ValueError, match="^" + re.escape(message)):
        miller.pcell_variants(capacitors)


def test_missing_field_is_refused():
    class Partial:
        name, nodes, w, l = "CC2", ("OUT", "Z2"), SIDE, SIDE
    with pytest.raises(ValueError, match="^CC2: no units given"):
        miller.checked_units([pair()[0], Partial()])


@pytest.mark.parametrize("side", [1.145e-6, 75e-6])
def test_sides_at_the_limits_are_taken(side):
    assert miller.checked_units(pair(side=side))["width"] == round(side * 1e9)


def test_least_width_is_taken_with_room_to_spare():
    narrow = {"w": 1.14e-6, "l": 2e-6}
    assert miller.checked_units(pair(first=narrow, second=narrow))["width"] == 1140


def test_array_refuses_a_missing_or_wrong_pcell(unit_pcells):
    with pytest.raises(ValueError, match="no PCell troic_cmim_w12360_l12360"):
        miller.miller_array("miller_array", pair(side=12.36e-6), unit_pcells)
    # A unit of another size under the expected name is refused too.
    wrong = {miller.variant_name(12360, 12360): unit_pcells[miller.variant_name(12355, 12355)]}
    with pytest.raises(ValueError, match="PCell troic_cmim_w12355_l12355 has MIM"):
        miller.miller_array("miller_array", pair(side=12.36e-6), wrong)
