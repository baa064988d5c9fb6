# Sizing report and outputs
#
# Turns a sized and predicted design into the device table, the netlists and
# the markdown report, and writes them only when every one of them is made.
import json
import os
from pathlib import Path

from troic.sizing import cells, netlist, predict

SENSITIVITY_POINT = ("ff", 85.0)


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
    lines = ["| Device | Role | Value | W (um) | L (um) | Drawn as |", "|---|---|---|---|---|---|"]
    for part in design.parts.values():
        if part.kind == "rppd":
            value = "%.1f kohm" % (part.value * 1e-3)
            drawn = "%d segments in series" % part.series
        elif part.kind == "cap_cmim":
            value = "%.3f pF" % (part.value * 1e12)
            drawn = "%d units in parallel" % part.units
        else:
            continue
        lines.append("| %s | %s | %s | %.3f | %.3f | %s |" % (part.name, part.role, value, part.w * 1e6, part.l * 1e6,
                                                             drawn))
    return lines


def point_lines(points):
    # Markdown table of the predicted core and currents at every corner.
    keys = list(points[0].currents)
    lines = ["| Corner | Temp (°C) | IB (nA) | VNS (mV) | " + " | ".join("%s (uA)" % key for key in keys) +
             " | Total (uA) | Split to NMOS pair |",
             "|---|---|---|---|" + "---|" * len(keys) + "---|---|"]
    for point in points:
        lines.append("| %s | %g | %.1f | %.2f | %s | %.2f | %.2f |" % (
            point.corner, point.temp, point.nodes["IB"] * 1e9, point.nodes["VNS"] * 1e3,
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


def common_lines(points):
    # Markdown table of the input stage over the common mode.
    lines = ["| Corner | Temp (°C) | MPSW at 10% (V) | MPSW at 50% (V) | MPSW at 90% (V) | Least Gm (uS) | "
             "at (V) | Greatest Gm (uS) | at (V) | Gm at mid-supply (uS) | Least Gm over the pairs' gm | "
             "Deviation (%) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        common = point.common
        gm, cm = common["gm_us"], common["cm_v"]
        least, greatest = gm.index(min(gm)), gm.index(max(gm))
        middle = min(range(len(cm)), key=lambda index: abs(cm[index] - point.vdd / 2))
        lines.append("| %s | %g | %.3f | %.3f | %.3f | %.2f | %.3f | %.2f | %.3f | %.2f | %.3f | %.1f |" % (
            point.corner, point.temp, common["cm_start_v"], common["cm_switch_v"], common["cm_end_v"],
            gm[least], cm[least], gm[greatest], cm[greatest], gm[middle], min(common["gm_ratio"]),
            common["gm_dev_pct"]))
    return lines


def loop_lines(design, points):
    # Markdown tables of the predicted loop against the design targets, and of the phase margin's sensitivity.
    targets, vdd = design.spec["targets"], design.spec["supply"]["vdd"]
    missed = {(point.corner, point.temp): predict.shortfalls(point, targets) for point in points}
    short = sum(1 for names in missed.values() if names)
    lines = ["## Predicted loop at %g V" % vdd, "",
             "The loop gain of the unity-gain follower comes from the nodal model of the whole circuit but its core. "
             "troic's design targets are a DC gain of at least %g dB, a GBW of at least %g MHz, a phase margin of at "
             "least %g° and a total current of at most %g uA. %d of %d points fall short of a target." % (
                 targets["dc_gain"], targets["gbw"] * 1e-6, targets["phase_margin"], predict.TOTAL_LIMIT * 1e6,
                 short, len(points)), "",
             "| Corner | Temp (°C) | DC gain (dB) | GBW (MHz) | Phase margin (°) | Total (uA) | Short of |",
             "|---|---|---|---|---|---|---|"]
    for point in points:
        lines.append("| %s | %g | %.2f | %.3f | %.2f | %.2f | %s |" % (
            point.corner, point.temp, point.loop["gain_db"], point.loop["gbw_mhz"], point.loop["pm_deg"],
            point.total * 1e6, ", ".join(missed[(point.corner, point.temp)]) or "none"))
    lines += ["", "| Figure | Worst | Where | Target |", "|---|---|---|---|"]
    for label, key, form, target in (("DC gain", "gain_db", "%.2f dB", "%g dB" % targets["dc_gain"]),
                                     ("GBW", "gbw_mhz", "%.3f MHz", "%g MHz" % (targets["gbw"] * 1e-6)),
                                     ("Phase margin", "pm_deg", "%.2f°", "%g°" % targets["phase_margin"])):
        worst = predict.lowest(points, key)
        lines.append("| %s | %s | %s, %g °C | at least %s |" % (label, form % worst.loop[key], worst.corner,
                                                               worst.temp, target))
    worst = max(points, key=lambda point: point.total)
    lines.append("| Total current | %.2f uA | %s, %g °C | at most %g uA |" % (
        worst.total * 1e6, worst.corner, worst.temp, predict.TOTAL_LIMIT * 1e6))

    # Sensitivity where the loop bench finds the smallest phase margin
    hot = [point for point in points if (point.corner, point.temp) == SENSITIVITY_POINT]
    if len(hot) != 1:
        raise ValueError("the predictions hold %d points at %s, %g °C, not one" % ((len(hot),) + SENSITIVITY_POINT))
    lines += ["", "## Phase margin sensitivity at %s, %g °C" % SENSITIVITY_POINT, "",
              "The change of the predicted phase margin when capacitance to VSS is added on node A, node B or both. "
              "Each figure is the change for %g fF on each node, divided by %g." % (
                  predict.SENSITIVITY_STEP * 1e15, predict.SENSITIVITY_STEP * 1e15), "",
              "| Capacitance added on | Phase margin (° per fF) |", "|---|---|"]
    for label, key in (("A", "pm_per_ff_a"), ("B", "pm_per_ff_b"), ("A and B, each", "pm_per_ff_ab")):
        lines.append("| %s | %+.4f |" % (label, hot[0].loop[key]))
    return lines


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
    lines += ["", "## Input stage over the common mode", "",
              "Gm is the input stage's effective transconductance into nodes A and B: each pair's gm times the "
              "share of its signal that the cascode takes at the folding nodes. The common mode runs from 0 to "
              "%g V in %g mV, as the cmgm bench steps it. The hand-over runs from 10%% to 90%% of MPT's current in "
              "MPSW, as troic's op check reads it. The section Current switch gives where the NMOS tail, which MNT "
              "copies from MPSW, takes half of it. The deviation is 100·(max − min)/(max + min) of Gm, the figure of the gm_flatness row."
              % (points[0].vdd, predict.COMMON_STEP * 1e3), ""] + common_lines(points)
    lines += [""] + loop_lines(design, points)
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
            "figures": point.figures, "loop": point.loop, "devices": point.devices,
            "common": point.common}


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
    for cell in cells.members():
        outputs[build / "cells" / ("%s.spice" % cell)] = netlist.leaf_netlist(design, cell, command)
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
