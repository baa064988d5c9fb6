# Ring and dummy check
#
# Fails a layout unless every MOS gate is NMOS or PMOS, a closed tap ring of
# the matching kind encloses each polarity's gates, and each row of gates
# starts and ends with a dummy whose gate, source and drain sit on the ring's
# net. Nets come from KLayout's netlist extraction, run flat over the top
# cell; the cells this checks are leaf cells of a few hundred shapes.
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
        if polarity == "PMOS" and not one_well(regions["nwell"], polarity_gates):
            report.findings.append("PMOS: the PMOS gates do not all lie in one NWell polygon")
        ring = enclosing_ring(regions[spec["tap"]], polarity_gates)
        if ring is None:
            report.findings.append(ring_fault(polarity, spec, regions[spec["tap"]], polarity_gates))
            report.findings.append("%s: dummies not judged, as no closed ring gives the rail net" % polarity)
            continue
        rail = extraction.probe_net(regions[spec["tap"]], inside_point(ring, layout.dbu))
        if rail is None:
            report.findings.append("%s: the %s ring carries no net" % (polarity, spec["tap"]))
            continue
        rows = group_rows(own)
        check_rows(polarity, rows, rail, layout.dbu, report)
        notes.append("%d %s gates in %d rows, %s ring on %s"
                     % (len(own), polarity, len(rows), spec["tap"], net_name(rail)))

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


def enclosing_ring(taps, gates):
    # Return the tap polygon whose hole holds all the gates, or None.
    for polygon in taps.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (gates - inside).is_empty():
                return polygon
    return None


def ring_fault(polarity, spec, taps, gates):
    # Name what keeps a polarity's gates out of a closed ring.
    if taps.is_empty():
        return "%s: no guard ring, no %s" % (polarity, spec["tap_words"])
    if not any(polygon.holes() for polygon in taps.each_merged()):
        return "%s: the %s ring is open (its tap active closes no loop)" % (polarity, spec["tap"])
    return "%s: no closed %s ring encloses all %d %s gates" % (polarity, spec["tap"], gates.merged().count(), polarity)


def one_well(nwell, gates):
    return any((gates - db.Region(polygon)).is_empty() for polygon in nwell.each_merged())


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


def check_rows(polarity, rows, rail, database_unit, report):
    # Require a dummy at both ends of each row, working gates between, and matching lengths.
    for number, row in enumerate(rows, 1):
        name = "%s row %d (y %.3f to %.3f um)" % (polarity, number, row[0].box.bottom * database_unit,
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


def where(box, database_unit):
    return "(%.3f, %.3f) um" % (box.center().x * database_unit, box.center().y * database_unit)
