# Ring and dummy check
#
# Fails a layout unless every MOS gate is NMOS or PMOS and lies in a closed
# tap ring of the matching kind, each ring is closed in Metal1 as well, and
# each row of a ring's gates starts and ends with a dummy whose gate, source
# and drain sit on that ring's net. Nets come from KLayout's netlist
# extraction, run flat over the top cell; the cells this checks are leaf
# cells of a few hundred shapes.
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from troic.layout import layers

# A GDS stream opens with its HEADER record: length 6, record type 0x0002.
GDS_HEADER = b"\x00\x06\x00\x02"

DRAWN = {
    "activ": layers.ACTIV, "poly": layers.GATPOLY, "cont": layers.CONT, "psd": layers.PSD,
    "nwell": layers.NWELL, "metal1": layers.METAL1, "via1": layers.VIA1, "metal2": layers.METAL2,
    "via2": layers.VIA2, "metal3": layers.METAL3,
}
LABELS = {"metal1": layers.METAL1_TEXT, "metal2": layers.METAL2_TEXT, "metal3": layers.METAL3_TEXT}
WIRING = ("cont", "metal1", "via1", "metal2", "via2", "metal3")

POLARITIES = {
    "NMOS": {"tap": "ptap", "tap_words": "p+ tap active (Activ in pSD, outside NWell)"},
    "PMOS": {"tap": "ntap", "tap_words": "n+ tap active (Activ in NWell, not pSD)"},
}


@dataclass
class LayoutReport:
    """Outcome of the check on one layout. It passes only if the check ran to its end with no finding."""

    source: str
    cell: str = ""
    findings: list = field(default_factory=list)
    summary: str = ""
    complete: bool = False

    @property
    def passed(self):
        return self.complete and not self.findings


@dataclass
class Gate:
    """One extracted transistor: its polarity, gate box (database_unit), length (um) and terminal nets."""

    polarity: str
    box: db.Box
    length: float
    nets: dict

    def on_rail(self, rail):
        return rail is not None and all(net is not None and net.cluster_id == rail.cluster_id
                                        for net in self.nets.values())


@dataclass
class Ring:
    """One closed tap ring: the tap polygon, the hole that makes it a ring, and the gates it holds."""

    tap: db.Polygon
    inside: db.Polygon
    gates: list = field(default_factory=list)


def check_layout(layout_or_path):
    """Check a GDS file or a db.Layout and return a LayoutReport."""
    if isinstance(layout_or_path, db.Layout):
        report = LayoutReport(source="layout in memory")
        layout = layout_or_path
    else:
        report = LayoutReport(source=str(layout_or_path))
        layout = read_gds(Path(layout_or_path), report)
        if layout is None:
            return report

    # Take the single top cell
    tops = layout.top_cells()
    if not tops:
        report.findings.append("the layout holds no cell")
        return report
    if len(tops) > 1:
        report.findings.append("%d top cells (%s); the check takes one"
                               % (len(tops), ", ".join(sorted(cell.name for cell in tops))))
        return report
    top = tops[0]
    report.cell = top.name

    # Flatten the drawn layers
    regions = {name: flat_region(layout, top, layer) for name, layer in DRAWN.items()}
    regions.update(polarity_regions(regions))
    gates = regions["gate"]
    if gates.is_empty():
        report.findings.append("no MOS gate (GatPoly over Activ) in %s" % top.name)
        return report

    # Classify every gate
    stray = gates - regions["NMOS gate"] - regions["PMOS gate"]
    for polygon in stray.each_merged():
        report.findings.append("gate at %s is neither NMOS (no pSD, no NWell) nor PMOS (pSD in NWell)"
                               % where(polygon.bbox(), layout.dbu))

    # Extract devices and nets
    extraction = extract(layout, top, regions)
    for entry in extraction.each_log_entry():
        if entry.severity == db.Severity.Error:
            report.findings.append("netlist extraction: %s" % entry.message)
    devices = extracted_gates(extraction)

    # Judge each polarity present
    notes = []
    for polarity, spec in POLARITIES.items():
        polarity_gates = regions["%s gate" % polarity]
        if polarity_gates.is_empty():
            continue
        own = [gate for gate in devices if gate.polarity == polarity]
        drawn = polarity_gates.merged().count()
        if len(own) != drawn:
            report.findings.append("%s: %d gates drawn but %d transistors extracted" % (polarity, drawn, len(own)))
        taps = regions[spec["tap"]]
        rings, outside = assign_rings(taps, own)
        if outside:
            report.findings.extend(ring_faults(polarity, spec, taps, outside, layout.dbu))
            report.findings.append("%s: dummies of %s not judged, as no closed ring gives their rail net"
                                   % (polarity, count_of(len(outside), "gate")))
        report.findings.extend(open_rings(polarity, spec, taps, own, layout.dbu))
        for number, ring in enumerate(rings, 1):
            name = polarity if len(rings) == 1 else "%s ring %d" % (polarity, number)
            place = "" if len(rings) == 1 else " %d (%s)" % (number, span(ring.tap.bbox(), layout.dbu))
            notes.append(judge_ring(name, polarity, spec, ring, place, regions, extraction, layout.dbu, report))

    report.summary = "; ".join(notes)
    report.complete = True
    return report


def read_gds(path, report):
    # Read a GDS file, or note why it cannot be read.
    if not path.exists():
        report.findings.append("no such file")
        return None
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        report.findings.append("cannot open: %s" % error.strerror)
        return None
    if head != GDS_HEADER:
        report.findings.append("not a GDS stream (no HEADER record at its start)")
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        report.findings.append("unreadable GDS: %s" % str(error).splitlines()[0])
        return None
    return layout


def flat_region(layout, top, layer):
    # Collect one layer of the whole hierarchy, without adding the layer to the layout.
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def flat_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def polarity_regions(regions):
    # Derive gates, diffusions and taps of each polarity from the drawn layers.
    activ, poly, psd, nwell = regions["activ"], regions["poly"], regions["psd"], regions["nwell"]
    gate = poly & activ
    return {
        "gate": gate,
        "NMOS gate": gate - psd - nwell,
        "PMOS gate": gate & psd & nwell,
        "NMOS diffusion": activ - psd - nwell - poly,
        "PMOS diffusion": (activ & psd & nwell) - poly,
        "ptap": (activ & psd) - nwell,
        "ntap": (activ & nwell) - psd,
        "substrate": db.Region(),
    }


def extract(layout, top, regions):
    # Extract both polarities' transistors and every net, flat.
    extraction = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in regions.items():
        extraction.register(region, name)
    for metal, label in LABELS.items():
        texts = flat_texts(layout, top, label)
        extraction.register(texts, metal + " label")
        extraction.connect(regions[metal], texts)
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": regions["NMOS diffusion"], "G": regions["NMOS gate"],
                         "P": regions["poly"], "W": regions["substrate"]})
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": regions["PMOS diffusion"], "G": regions["PMOS gate"],
                         "P": regions["poly"], "W": regions["nwell"]})

    # Connect the layers
    conductors = ("NMOS diffusion", "PMOS diffusion", "ptap", "ntap", "poly", "nwell") + WIRING
    for name in conductors:
        extraction.connect(regions[name])
    for name in ("NMOS diffusion", "PMOS diffusion", "ptap", "ntap", "poly"):
        extraction.connect(regions[name], regions["cont"])
    for lower, upper in zip(WIRING, WIRING[1:]):
        extraction.connect(regions[lower], regions[upper])
    extraction.connect(regions["nwell"], regions["ntap"])
    # The NMOS bulk layer is empty; the global net gives its terminal a net.
    extraction.connect_global(regions["substrate"], "SUBSTRATE")
    extraction.extract_netlist()
    return extraction


def extracted_gates(extraction):
    # List every transistor with its gate box and terminal nets.
    gates = []
    circuit = extraction.netlist().top_circuit()
    if circuit is None:
        return gates
    for device in circuit.each_device():
        terminals = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        box = db.Box()
        for region in extraction.shapes_of_terminal(device.terminal_ref("G")).values():
            box += region.bbox()
        if box.empty():
            raise RuntimeError("transistor %s at %s has no gate shape" % (device.expanded_name(), device.trans))
        nets = {name: device.net_for_terminal(terminals[name]) for name in ("S", "G", "D")}
        gates.append(Gate(device.device_class().name, box, device.parameter("L"), nets))
    return gates


def assign_rings(taps, gates):
    # Give each gate to the innermost closed ring around it. Return the rings with gates and the gates left out.
    rings = []
    for polygon in taps.each_merged():
        for hole in range(polygon.holes()):
            rings.append(Ring(polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
    outside = []
    for gate in gates:
        holders = [ring for ring in rings if encloses(ring.inside, gate.box)]
        if not holders:
            outside.append(gate)
            continue
        min(holders, key=lambda ring: ring.inside.area()).gates.append(gate)
    used = [ring for ring in rings if ring.gates]
    return sorted(used, key=lambda ring: (ring.tap.bbox().bottom, ring.tap.bbox().left)), outside


def encloses(polygon, box):
    return (db.Region(box) - db.Region(polygon)).is_empty()


def encloses_all(polygon, gates):
    return all(encloses(polygon, gate.box) for gate in gates)


def ring_faults(polarity, spec, taps, gates, database_unit):
    # Name what keeps gates out of every closed ring of their kind.
    if taps.is_empty():
        return ["%s: no guard ring, no %s" % (polarity, spec["tap_words"])]
    return ["%s: %s at %s lie in no closed %s ring"
            % (polarity, count_of(len(gates), "gate"), span(boxes_of(gates), database_unit), spec["tap"])]


def open_rings(polarity, spec, taps, gates, database_unit):
    # Report each tap shape that spans gates of its kind but closes no loop around them.
    # A ring cut open inside a larger closed ring of the same kind fails here, though its gates have a ring.
    findings = []
    for polygon in taps.each_merged():
        holes = [db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]
        spanned = [gate for gate in gates if gate.box.inside(polygon.bbox())
                   and not any(encloses(hole, gate.box) for hole in holes)]
        if spanned:
            findings.append("%s: the %s ring is open around %s at %s (its tap active closes no loop)"
                            % (polarity, spec["tap"], count_of(len(spanned), "gate"),
                               span(boxes_of(spanned), database_unit)))
    return findings


def judge_ring(name, polarity, spec, ring, place, regions, extraction, database_unit, report):
    # Check one ring's well, net, Metal1 loop and rows, and return its summary.
    if polarity == "PMOS" and not one_well(regions["nwell"], ring.gates):
        report.findings.append("%s: the ring's gates do not all lie in one NWell polygon" % name)
    rail = extraction.probe_net(regions[spec["tap"]], inside_point(ring.tap, database_unit))
    if rail is None:
        report.findings.append("%s: the %s ring carries no net" % (name, spec["tap"]))
        return "%s in the %s ring%s, which carries no net" % (count_of(len(ring.gates), polarity + " gate"),
                                                              spec["tap"], place)
    metal_fault = metal_loop_fault(ring, rail, regions, extraction, database_unit)
    if metal_fault:
        report.findings.append("%s: %s" % (name, metal_fault))
    rows = group_rows(ring.gates)
    check_rows(name, rows, rail, database_unit, report)
    return "%s in %s, %s ring%s on %s" % (count_of(len(ring.gates), polarity + " gate"),
                                          count_of(len(rows), "row"), spec["tap"], place, net_name(rail))


def metal_loop_fault(ring, rail, regions, extraction, database_unit):
    # Require a Metal1 loop over the ring's tap around its gates, on the ring's net.
    over = regions["metal1"] & db.Region(ring.tap)
    other = None
    for polygon in over.each_merged():
        for hole in range(polygon.holes()):
            if not encloses_all(db.Polygon(list(polygon.each_point_hole(hole))), ring.gates):
                continue
            net = extraction.probe_net(regions["metal1"], inside_point(polygon, database_unit))
            if net is not None and net.cluster_id == rail.cluster_id:
                return None
            other = net
    if other is not None:
        return "the Metal1 loop over the ring is on %s, not on the ring's net %s" % (net_name(other), net_name(rail))
    return "the ring's Metal1 is open (no Metal1 loop over its tap encloses its gates)"


def one_well(nwell, gates):
    return any(encloses_all(polygon, gates) for polygon in nwell.each_merged())


def boxes_of(gates):
    box = db.Box()
    for gate in gates:
        box += gate.box
    return box


def inside_point(polygon, database_unit):
    # Return a point in um inside a polygon: the vertex mean of a convex piece.
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * database_unit, y * database_unit)


def group_rows(gates):
    # Group gates whose y-extents overlap into rows, bottom up, each sorted left to right.
    rows = []
    for gate in sorted(gates, key=lambda item: (item.box.bottom, item.box.left)):
        if rows and gate.box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.box.top)
        else:
            rows.append({"top": gate.box.top, "gates": [gate]})
    return [sorted(row["gates"], key=lambda item: item.box.center().x) for row in rows]


def check_rows(ring_name, rows, rail, database_unit, report):
    # Require a dummy at both ends of each row, working gates between, and matching lengths.
    for number, row in enumerate(rows, 1):
        name = "%s row %d (y %.3f to %.3f um)" % (ring_name, number, row[0].box.bottom * database_unit,
                                                   max(gate.box.top for gate in row) * database_unit)
        ends = [("left", row[0]), ("right", row[-1])] if len(row) > 1 else [("only", row[0])]
        for side, gate in ends:
            if not gate.on_rail(rail):
                report.findings.append("%s: %s end gate at x %.3f um is not a dummy on %s (%s)"
                                       % (name, side, gate.box.center().x * database_unit, net_name(rail),
                                          terminal_nets(gate)))
        working = [gate for gate in row[1:-1] if not gate.on_rail(rail)]
        if not working:
            report.findings.append("%s: no working gate between the row's ends" % name)
            continue
        lengths = sorted({round(gate.length / database_unit) for gate in working})
        for side, gate in ends:
            if gate.on_rail(rail) and lengths != [round(gate.length / database_unit)]:
                report.findings.append("%s: %s dummy has L %.3f um, the row's gates %s um"
                                       % (name, side, gate.length,
                                          ", ".join("%.3f" % (length * database_unit) for length in lengths)))


def terminal_nets(gate):
    return ", ".join("%s on %s" % (terminal, net_name(net)) for terminal, net in gate.nets.items())


def net_name(net):
    return "no net" if net is None else net.expanded_name()


def count_of(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def span(box, database_unit):
    return "x %.3f to %.3f um, y %.3f to %.3f um" % (box.left * database_unit, box.right * database_unit,
                                                     box.bottom * database_unit, box.top * database_unit)


def where(box, database_unit):
    return "(%.3f, %.3f) um" % (box.center().x * database_unit, box.center().y * database_unit)
