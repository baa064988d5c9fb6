# Operating-point check
#
# Runs the op bench's follower on the schematic netlists at every corner and
# temperature of the sizing, one ngspice process a point, and reads what the
# op bench cannot read on the extracted netlist: the saturation margin
# |VDS| - |VDSsat| of the summing and output stacks, the core current and the
# hand-over of the tail between the input pairs. Any margin below zero, any
# failed run and any figure that cannot be read fails the check.
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from troic import spice
from troic.sizing import cells as leaf_cells
from troic.sizing import predict

VDD = 1.2
LIMIT = 0.0     # least saturation margin, V
BENCH = Path("benches/op.sp")
LIMITS = Path("signoff/bb_buffer.limits.toml")
CELLS = Path("cells")
FOLDER = "check_op"

# Devices judged on their saturation margin, with their instance paths
STACK = (("MP3", "xunit_sources.xmp3", "sg13_lv_pmos"), ("MP4", "xunit_sources.xmp4", "sg13_lv_pmos"),
         ("MP5", "xpmos_cascodes.xmp5", "sg13_lv_pmos"), ("MP6", "xpmos_cascodes.xmp6", "sg13_lv_pmos"),
         ("MN5", "xsumming_mirror.xmn5", "sg13_lv_nmos"), ("MN6", "xsumming_mirror.xmn6", "sg13_lv_nmos"),
         ("MPOUT", "xoutput_stage.xmpout", "sg13_lv_pmos"), ("MNOUT", "xoutput_stage.xmnout", "sg13_lv_nmos"))
CORE = ("MB1", "xbias_core.xmb1", "sg13_lv_nmos")
SWITCH = ("MPSW", "xcurrent_switch.xmpsw", "sg13_lv_pmos")
TAIL = ("MPT", "xunit_sources.xmpt", "sg13_lv_pmos")

# Nets printed beside the devices, as a second reading of some of them: name and node
NETS = (("b", "xdut.b"), ("br", "xdut.br"), ("out", "out"))
# Hand-over of the tail: the input swept down and up from mid-supply, in V, and
# the switch's share of the tail that marks each figure
SWEEP = (0.2, 1.0, 0.002)
HANDOVER = (("cm_start_v", "vos_start_mv", 0.1), ("cm_switch_v", None, 0.5), ("cm_end_v", "vos_end_mv", 0.9))
SWEEP_FILES = ("sweep_down.raw", "sweep_up.raw")


class CheckError(RuntimeError):
    """The check cannot run, or a point cannot be read."""


@dataclass
class Point:
    """One corner and temperature: its figures as printed, its margins in V, or the reason it failed."""

    corner: str
    temp: float
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    error: str = ""

    @property
    def key(self):
        return "%s, %g °C" % (self.corner, self.temp)


@dataclass
class Verdict:
    passed: bool
    least: tuple = None             # (margin in V, device, point) of the least margin over every point
    misses: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def probe(device, parameter):
    # Name one operating-point parameter of a device inside xdut.
    return "@n.xdut.%s.n%s[%s]" % (device[1], device[2], parameter)


def figure_names():
    """Every figure that a point's log must print once."""
    names = []
    for device in STACK:
        names += ["%s_vds" % device[0].lower(), "%s_vdss" % device[0].lower()]
    return names + ["mb1_ids"] + ["%s_v" % net for net, _ in NETS]


def follower(bench):
    """The circuit of the op bench: its lines between the title and the control section, without comments."""
    lines = []
    for line in Path(bench).read_text().splitlines()[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    if not any(line.lower().startswith("xdut ") for line in lines):
        raise CheckError("%s holds no xdut instance before its control section" % bench)
    return lines


def corner_load(limits, corner):
    """rload and cload of one corner of the specification."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        parameters = next(item["params"] for item in data["corner"] if item["name"] == corner)
        return float(parameters["rload"]), float(parameters["cload"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise CheckError("%s gives no rload and cload of corner %s: %s: %s"
                         % (limits, corner, type(error).__name__, error))


def point_deck(corner, temp, netlists, circuit, load):
    """The deck of one point: the follower at mid-supply, its operating point and a sweep of the input."""
    name, mos, res, cap = corner
    lines = ["* troic check op: %s, %g C, %g V" % (name, temp, VDD),
             ".lib cornerMOSlv.lib %s" % mos, ".lib cornerRES.lib %s" % res, ".lib cornerCAP.lib %s" % cap,
             ".temp %g" % temp, ".param vdd=%g rload=%g cload=%g" % ((VDD,) + tuple(load))]
    lines += [".include %s" % Path(path).resolve() for path in netlists] + circuit

    # Operating point at mid-supply
    lines += [".control", "op"]
    for device in STACK:
        label = device[0].lower()
        lines += ["let %s_vds = %s" % (label, probe(device, "vds")),
                  "let %s_vdss = %s" % (label, probe(device, "vdss"))]
    lines.append("let mb1_ids = %s" % probe(CORE, "ids"))
    lines += ["let %s_v = v(%s)" % net for net in NETS]
    lines.append("print %s" % " ".join(figure_names()))

    # Hand-over: the switch's share of the tail over two sweeps of the input.
    # Both start at mid-supply, where the operating point above converged,
    # because a sweep's first point starts cold: from 0.2 V the solver
    # needed source stepping and met a missing pivot at tt, 85 °C.
    lines.append("save all %s %s" % (probe(SWITCH, "ids"), probe(TAIL, "ids")))
    middle = VDD / 2
    for (start, stop, step), path in zip(((middle, SWEEP[0], -SWEEP[2]), (middle, SWEEP[1], SWEEP[2])),
                                         SWEEP_FILES):
        lines += ["dc vinp %g %g %g" % (start, stop, step),
                  "let share = %s / %s" % (probe(SWITCH, "ids"), probe(TAIL, "ids")),
                  "let offset = v(out) - v(inp)", "let input = v(inp)", "settype notype share offset input",
                  "write %s input share offset" % path]
    return "\n".join(lines + [".endc", ".end", ""])


def read_figures(log, names):
    """The figures of a point's log by name; a name missing, printed twice or not a finite number fails."""
    found = {}
    for line in log.splitlines():
        for name in names:
            if not re.match(r"^\s*%s\s*=" % re.escape(name), line, re.IGNORECASE):
                continue
            match = spice.FIGURE.match(line)
            if not match or not math.isfinite(float(match.group(2))):
                raise CheckError("the line of %s cannot be read: %s" % (name, line.strip()))
            if name in found:
                raise CheckError("%s is printed twice" % name)
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError("no line of %s" % ", ".join(missing))
    return found


def margins(figures):
    """|VDS| - |VDSsat| of each stack device, in V."""
    return {device: abs(figures["%s_vds" % device.lower()]) - abs(figures["%s_vdss" % device.lower()])
            for device, _, _ in STACK}


def crossing(inputs, values, level):
    """The first input, going up, at which values reach a level, by linear interpolation; None if they never do."""
    for index in range(1, len(inputs)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after:
            return inputs[index - 1] + (inputs[index] - inputs[index - 1]) * before / (before - after)
    return None


def handover(inputs, shares, offsets):
    """The hand-over figures from a sweep of the input in rising order: common modes in V, offsets in mV.

    A sweep whose inputs do not rise, that holds a value that is no number,
    or whose share never rises through a level fails.
    """
    if not (len(inputs) == len(shares) == len(offsets) and len(inputs) > 1):
        raise CheckError("the sweep holds %d inputs, %d shares and %d offsets" % (len(inputs), len(shares),
                                                                                  len(offsets)))
    if not all(math.isfinite(value) for series in (inputs, shares, offsets) for value in series):
        raise CheckError("the sweep holds a value that is no number")
    if not all(later > earlier for earlier, later in zip(inputs, inputs[1:])):
        raise CheckError("the sweep's inputs do not rise")
    figures = {}
    for common, offset, level in HANDOVER:
        point = crossing(inputs, shares, level)
        if point is None:
            raise CheckError("the switch's share never rises through %g from %g to %g V" % (level, inputs[0],
                                                                                          inputs[-1]))
        figures[common] = point
        if offset:
            figures[offset] = 1e3 * float(np.interp(point, inputs, offsets))
    return figures


def read_sweeps(folder):
    """The two sweeps of a run joined in rising order of the input: inputs, shares and offsets."""
    rows = round((SWEEP[1] - SWEEP[0]) / 2 / SWEEP[2]) + 1
    down, up = (spice.read_raw(Path(folder) / name) for name in SWEEP_FILES)
    for name, vectors in zip(SWEEP_FILES, (down, up)):
        for key in ("input", "share", "offset"):
            if key not in vectors or len(vectors[key]) != rows:
                raise CheckError("%s holds no %d points of %s" % (Path(folder) / name, rows, key))
    return [[float(value) for value in list(down[key][::-1]) + list(up[key][1:])]
            for key in ("input", "share", "offset")]


def judge(points, expected, limit=LIMIT):
    """Judge the points against the least margin.

    A point that is missing from the expected corners and temperatures, one
    that failed, one without a margin of every device and a margin below the
    limit or that is no number each fail the check.
    """
    failures = []
    found = {(point.corner, point.temp) for point in points}
    for corner, temp in expected:
        if (corner, temp) not in found:
            failures.append("%s, %g °C: no point was run" % (corner, temp))
    misses, least = [], None
    for point in points:
        if point.error:
            failures.append("%s: %s" % (point.key, point.error))
            continue
        absent = [device for device, _, _ in STACK if device not in point.margins]
        if absent:
            failures.append("%s: no margin of %s" % (point.key, ", ".join(absent)))
            continue
        for device, _, _ in STACK:
            margin = point.margins[device]
            # Write the test so that a margin that is no number misses too
            if not margin >= limit:
                misses.append((margin, device, point))
            if least is None or not margin >= least[0]:
                least = (margin, device, point)
    if not points:
        failures.append("no point was run")
    return Verdict(passed=not failures and not misses, least=least, misses=misses, failures=failures)


def run_point(corner, temp, folder, netlists, circuit, load):
    """Run one point in its folder and return it with its figures and margins, or with the reason it failed."""
    point = Point(corner[0], temp)
    # Remove the sweeps of an earlier run, which this one must write again
    for name in SWEEP_FILES:
        (Path(folder) / name).unlink(missing_ok=True)
    try:
        log = spice.execute(point_deck(corner, temp, netlists, circuit, load), folder, raw=False)
        point.figures = read_figures(log, figure_names())
        point.margins = margins(point.figures)
        point.figures.update(handover(*read_sweeps(folder)))
    except (spice.SpiceError, CheckError) as error:
        point.error = "; ".join(line.strip() for line in str(error).splitlines() if line.strip())
        point.error = "%s (run in %s)" % (point.error or type(error).__name__, folder)
    return point


def netlist_files(cells=CELLS):
    """The schematic netlists: bb_buffer and every leaf cell; a missing one stops the check."""
    paths = [Path(cells) / ("%s.spice" % name) for name in ("bb_buffer",) + tuple(leaf_cells.members())]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CheckError("the schematic netlists %s are missing" % ", ".join(missing))
    return paths


def run_check(build="build", cells=CELLS, bench=BENCH, limits=LIMITS, corners=predict.CORNERS,
              temps=predict.TEMPERATURES, jobs=None, say=print):
    """Run every point, jobs of them at once, and return the verdict and the points in order."""
    netlists, circuit = netlist_files(cells), follower(bench)
    tasks = [(corner, temp, corner_load(limits, corner[0])) for corner in corners for temp in temps]
    jobs = jobs or len(os.sched_getaffinity(0))
    say("check op: %d points on %s, %d at once" % (len(tasks), Path(cells) / "bb_buffer.spice", jobs), flush=True)

    def work(task):
        corner, temp, load = task
        folder = Path(build) / FOLDER / ("%s_%g" % (corner[0], temp))
        point = run_point(corner, temp, folder, netlists, circuit, load)
        say("check op: %s %s" % (point.key, "failed" if point.error else "run"), flush=True)
        return point

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(work, tasks))
    return judge(points, [(corner[0], temp) for corner, temp, _ in tasks]), points


def table_lines(points):
    """A markdown table of every point, margins in mV."""
    lines = ["| Corner | Temp (°C) | IB (nA) | " + " | ".join("%s (mV)" % device for device, _, _ in STACK) +
             " | Least (mV) | Least at | cm_start_v | cm_switch_v | cm_end_v | vos_start_mv | vos_end_mv |",
             "|---|---|---|" + "---|" * len(STACK) + "---|---|---|---|---|---|---|"]
    for point in points:
        if point.error:
            lines.append("| %s | %g | failed: %s |" % (point.corner, point.temp, point.error.replace("|", "/")))
            continue
        figures = point.figures
        least = min(point.margins, key=point.margins.get)
        lines.append("| %s | %g | %.1f | %s | %+.1f | %s | %.3f | %.3f | %.3f | %+.3f | %+.3f |" % (
            point.corner, point.temp, figures["mb1_ids"] * 1e9,
            " | ".join("%+.1f" % (point.margins[device] * 1e3) for device, _, _ in STACK),
            point.margins[least] * 1e3, least, figures["cm_start_v"], figures["cm_switch_v"], figures["cm_end_v"],
            figures["vos_start_mv"], figures["vos_end_mv"]))
    return lines


def verdict_lines(verdict):
    # The least margin, each miss and failure, then the verdict.
    lines = []
    if verdict.least is not None:
        margin, device, point = verdict.least
        lines.append("least margin %+.1f mV, %s at %s" % (margin * 1e3, device, point.key))
    lines += ["miss: %s at %s, %+.1f mV" % (device, point.key, margin * 1e3)
              for margin, device, point in verdict.misses]
    lines += ["failed: %s" % failure for failure in verdict.failures]
    if verdict.passed:
        lines.append("PASS")
    else:
        lines.append("FAIL, %d margins under %g mV and %d points without figures"
                     % (len(verdict.misses), LIMIT * 1e3, len(verdict.failures)))
    return lines


def report(verdict, points, build="build", command="troic check op", say=print):
    """Print the table and the verdict, and write them to build/check_op/report.md."""
    table, verdicts = table_lines(points), verdict_lines(verdict)
    for line in table:
        say(line, flush=True)
    for line in verdicts:
        say("check op: %s" % line, flush=True)
    text = ["# Operating-point check of bb_buffer", "",
            "Written by `%s`. Each point runs the op bench's follower at mid-supply at %g V on the schematic "
            "netlists, in its own folder under %s. A margin is |VDS| - |VDSsat| of that device at the "
            "operating point, and IB is the drain current of MB1. The hand-over figures come from two sweeps of the "
            "input from mid-supply, down to %g V and up to %g V, at the common modes where MPSW carries 10%%, 50%% "
            "and 90%% of MPT's current. A margin under %g mV, a failed run or a figure that cannot be read fails "
            "the check." % (command, VDD, Path(build) / FOLDER, SWEEP[0], SWEEP[1], LIMIT * 1e3), "",
            "## Points", ""] + table + ["", "## Verdict", ""]
    text += ["- %s" % line for line in verdicts]
    path = Path(build) / FOLDER / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path
