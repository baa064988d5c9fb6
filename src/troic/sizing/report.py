# Sizing report and outputs
#
# Turns a sized and predicted design into the device table, the netlists and
# the markdown report, and writes them only when every one of them is made.
import json
import os
from pathlib import Path

from troic.sizing import netlist, predict

def table_rows(design):
    """The device table as a list of plain rows."""
    return [part.row() for part in design.parts.values()]


def device_lines(design):
    # Markdown table of the MOS devices.
    lines = ["| Device | Role | W (um) | L (um) | Fingers | Series | ID (uA) | IC | gm/ID (1/V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for part in design.parts.values():
        if part.kind not in ("nmos", "pmos"):
            continue
        lines.append("| %s | %s | %.3f | %.2f | %d | %d | %.3f | %.3g | %.1f |" % (
            part.name, part.role, part.w * 1e6, part.l * 1e6, part.fingers, part.series, part.id * 1e6, part.ic,
            part.gm_id))
    return lines


def passive_lines(design):
    # Markdown table of the resistors and capacitors.
    lines = ["| Device | Role | Value | W (um) | L (um) |", "|---|---|---|---|---|"]
    for part in design.parts.values():
        if part.kind == "rppd":
            value = "%.1f kohm" % (part.value * 1e-3)
        elif part.kind == "cap_cmim":
            value = "%.3f pF" % (part.value * 1e12)
        else:
            continue
        lines.append("| %s | %s | %s | %.2f | %.2f |" % (part.name, part.role, value, part.w * 1e6, part.l * 1e6))
    return lines


def point_lines(points):
    # Markdown table of the predicted currents at every corner.
    keys = list(points[0].currents)
    lines = ["| Corner | Temp (°C) | IB (nA) | " + " | ".join("%s (uA)" % key for key in keys) +
             " | Total (uA) | Split to NMOS pair |",
             "|---|---|---|" + "---|" * len(keys) + "---|---|"]
    for point in points:
        lines.append("| %s | %g | %.1f | %s | %.2f | %.2f |" % (
            point.corner, point.temp, point.nodes["IB"] * 1e9,
            " | ".join("%.3f" % (value * 1e6) for value in point.currents.values()), point.total * 1e6,
            point.nodes["split"]))
    return lines


def field_lines(points, field, form):
    # Markdown table of one dict field of every point, each value written with a format function.
    keys = list(getattr(points[0], field))
    lines = ["| Corner | Temp (°C) | " + " | ".join(keys) + " |", "|---|---|" + "---|" * len(keys)]
    for point in points:
        values = getattr(point, field).values()
        lines.append("| %s | %g | %s |" % (point.corner, point.temp, " | ".join(form(value) for value in values)))
    return lines


def margin_lines(points):
    # Markdown table of the headroom margins in mV.
    return field_lines(points, "margins", lambda value: "%+.0f" % (value * 1e3))


def figure_lines(points):
    # Markdown table of the small-signal figures.
    return field_lines(points, "figures", lambda value: "%.3g" % value)


def report_text(design, points, stretch, switches, command):
    """The markdown sizing report."""
    name = design.spec["name"]
    classab = design.values["classab"]
    worst = max(points, key=lambda point: point.total)
    lines = ["# %s sizing report" % name, "",
             "Written by `%s`. Every figure is a prediction from the fitted tables; the op bench measures the "
             "circuit." % command, "",
             "## Devices", ""] + device_lines(design) + ["", "## Resistors and capacitors", ""] + \
        passive_lines(design) + [
            "", "## Currents at %g V" % design.spec["supply"]["vdd"], "",
            "The worst total is %.2f uA at %s, %g °C, against the refusal limit of %.0f uA." % (
                worst.total * 1e6, worst.corner, worst.temp, predict.TOTAL_LIMIT * 1e6), ""] + \
        point_lines(points) + ["", "## Headroom at %g V, in mV" % design.spec["supply"]["vdd"], ""] + \
        margin_lines(points) + ["", "## Current switch", "",
                                "| Corner | Temp (°C) | Common mode of an equal split (V) |", "|---|---|---|"]
    lines += ["| %s | %g | %s |" % (corner, temp, "%.3f" % value if value is not None else
                                    "no equal split from %.2f to %.2f V" % tuple(bound * design.spec["supply"]["vdd"]
                                                                                for bound in predict.SWITCH_SEARCH))
              for (corner, temp), value in switches.items()]
    lines += ["", "## Class-AB output", "",
              "| Figure | Value |", "|---|---|",
              "| Θ for a peak of %g times the quiescent current | %.4f rad |" % (
                  design.spec["output"]["peak_ratio"], classab["theta"]),
              "| IDmax | %.1f uA |" % (classab["idmax"] * 1e6),
              "| ID0 | %.2f uA |" % (classab["id0"] * 1e6),
              "| ID1 | %.2f uA |" % (classab["id1"] * 1e6),
              "| Quiescent current of each output device | %.2f uA |" % (classab["iq"] * 1e6),
              "| Width scale of the class-AB control after trimming | %.3f |" % design.values["control_scale"],
              "", "## Small-signal figures", ""] + figure_lines(points)
    lines += ["", "## Headroom at %g V, in mV, printed only" % design.spec["supply"]["stretch"], ""]
    if isinstance(stretch, str):
        lines.append(stretch)
    else:
        lines += margin_lines(stretch)
    return "\n".join(lines) + "\n"


def point_row(point):
    # One predicted point as plain values.
    return {"corner": point.corner, "temp": point.temp, "vdd": point.vdd, "ib": point.nodes["IB"],
            "total": point.total, "currents": point.currents, "nodes": point.nodes, "margins": point.margins,
            "figures": point.figures, "loop": point.loop}


def write_outputs(design, points, stretch, switches, build, command):
    """Write the device table, the netlists and the report, each through a temporary file."""
    build = Path(build)
    name = design.spec["name"]
    outputs = {
        build / "size" / ("%s.json" % name): json.dumps({
            "written_by": command, "spec": design.spec, "devices": table_rows(design),
            "values": design.values,
            "predicted": [point_row(point) for point in points],
            "predicted_stretch": [] if isinstance(stretch, str) else [point_row(point) for point in stretch],
        }, indent=1) + "\n",
        build / "cells" / ("%s.spice" % name): netlist.top_netlist(design, command),
        build / "size" / ("%s.md" % name): report_text(design, points, stretch, switches, command),
    }
    for cell in netlist.QUADS:
        outputs[build / "cells" / ("%s.spice" % cell)] = netlist.quad_netlist(design, cell, command)
    # Write every file beside its place first, then move them all
    temporary = {}
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        part = path.with_name(path.name + ".part")
        part.write_text(text)
        temporary[path] = part
    for path, part in temporary.items():
        os.replace(part, path)
    return list(outputs)
