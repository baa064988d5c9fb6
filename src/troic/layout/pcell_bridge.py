# Kit PCell bridge
#
# Run by `klayout -zz -r` with KLAYOUT_PATH set to the kit's klayout folder.
# It reads a JSON request (variable `request`) listing device variants and
# writes them as static cells into one GDS (variable `output`).
import json
import sys

import pya

LIBRARY = "SG13_dev"
DEVICES = ("nmos", "pmos", "ptap1", "ntap1", "rppd", "cmim")
# The layer that holds each device's body: Activ, GatPoly or MIM
BODY = {"nmos": ("active area", 1), "pmos": ("active area", 1), "ptap1": ("active area", 1),
        "ntap1": ("active area", 1), "rppd": ("poly body", 5), "cmim": ("MIM plate", 36)}


def fail(message):
    # Report and stop; KLayout returns the exit code of sys.exit.
    sys.stderr.write("pcell bridge: " + message + "\n")
    sys.exit(2)


def read_request(path):
    try:
        with open(path) as handle:
            variants = json.load(handle)["variants"]
    except (OSError, ValueError, KeyError) as error:
        fail("cannot read request %s: %s" % (path, error))
    if not variants:
        fail("the request lists no variant")
    return variants


def make_variant(layout, library, variant):
    name = variant.get("name")
    device = variant.get("device")
    params = variant.get("params", {})
    if device not in DEVICES:
        fail("unknown device %r for %s; known: %s" % (device, name, ", ".join(DEVICES)))
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        fail("library %s has no PCell %s" % (LIBRARY, device))

    # Check every parameter name against the declaration
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        fail("%s: unknown parameter(s) %s for %s; known: %s"
             % (name, ", ".join(unknown), device, ", ".join(sorted(known))))

    # Make the variant and copy it as a static cell
    try:
        variant_cell = layout.create_cell(device, LIBRARY, params)
    except Exception as error:  # KLayout raises RuntimeError or its own types
        fail("%s: the PCell %s refused %s: %s" % (name, device, params, error))
    if variant_cell is None:
        fail("%s: the PCell %s made no cell for %s" % (name, device, params))
    static_index = layout.convert_cell_to_static(variant_cell.cell_index())
    static = layout.cell(static_index)
    static.name = name

    # Refuse an empty or broken device
    layer_name, number = BODY[device]
    body = layout.find_layer(number, 0)
    if body is None or pya.Region(static.begin_shapes_rec(body)).is_empty():
        fail("%s: the PCell %s drew no %s for %s" % (name, device, layer_name, params))
    if device in ("nmos", "pmos"):
        contacts = layout.find_layer(6, 0)
        if contacts is None or pya.Region(static.begin_shapes_rec(contacts)).is_empty():
            fail("%s: the PCell %s drew no contacts for %s" % (name, device, params))
    return static


def main():
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail("library %s not found; set KLAYOUT_PATH to the kit's klayout folder" % LIBRARY)
    variants = read_request(request)  # noqa: F821 (set by klayout -rd)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    names = set()
    for variant in variants:
        if variant.get("name") in names:
            fail("variant name %r given twice" % variant.get("name"))
        names.add(variant.get("name"))
        make_variant(layout, library, variant)

    # Keep only the static cells
    for cell in list(layout.each_cell()):
        if cell.name not in names:
            layout.delete_cell(cell.cell_index())
    layout.write(output)  # noqa: F821 (set by klayout -rd)
    print("pcell bridge: wrote %d cells to %s" % (len(names), output))  # noqa: F821


main()
