# Sizing tests
import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import fitted_build

from troic import classab, cli, fit, spice
from troic.sizing import amp, cells, loop, netlist, passives, predict, report
from troic.sizing.spec import SpecError, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bb_buffer.toml"
LEAF_FILES = tuple("%s.spice" % cell for cell in cells.members())
OUTPUTS = ("size/bb_buffer.json", "size/bb_buffer.md", "cells/bb_buffer.spice") + tuple(
    "cells/%s" % name for name in LEAF_FILES)
KIT_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"} | set(cells.members())
CORE = ("MB3", "MB4", "MB1C", "MB2C", "MB1", "MB2", "RB", "MS2", "MS3", "MS1")
STACK_A = "A: MPOUT VSG over MP4 and MP6"
BOLTZMANN, CHARGE, ZERO_CELSIUS = 1.380649e-23, 1.602176634e-19, 273.15
TYPICAL_CORNER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27"]


@dataclasses.dataclass
class Sized:
    """bb_buffer as `troic size amp` wrote it, with the tt, 27 °C tables."""

    build: Path
    data: dict
    design: amp.Design
    points: list
    tables: predict.Tables
    resistors: dict

    def point(self, corner="tt", temp=27.0):
        return next(point for point in self.points if point.corner == corner and point.temp == temp)


def say(text, **keywords):
    # Print a progress line of the sizing at once.
    print(text, flush=True)


def point_from_row(row):
    # Rebuild a predicted point from its row of the device table.
    return predict.Point(row["corner"], row["temp"], row["vdd"], currents=dict(row["currents"]),
                         nodes=dict(row["nodes"]), margins=dict(row["margins"]), figures=dict(row["figures"]),
                         loop=dict(row["loop"]))


def design_from_table(data):
    # Rebuild the Design from the device table that the command wrote.
    parts = {row["name"]: amp.Part(**dict(row, nodes=tuple(row["nodes"]))) for row in data["devices"]}
    return amp.Design(data["spec"], parts, data["values"])


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Size bb_buffer once through the command into its own build folder."""
    build = tmp_path_factory.mktemp("sized")

    # Read the project's tables of every corner and temperature
    (build / "lut").symlink_to(fitted_build(fit.TEMPERATURES) / "lut", target_is_directory=True)

    # Sizing, predictions and outputs
    print("sizing: troic size amp %s --build %s" % (SPEC, build), flush=True)
    assert cli.main(["size", "amp", str(SPEC), "--build", str(build)]) == 0
    data = json.loads((build / "size" / "bb_buffer.json").read_text())
    return Sized(build, data, design_from_table(data), [point_from_row(row) for row in data["predicted"]],
                 predict.Tables(build, "mos_tt", 27.0, say),
                 passives.resistor_table(build, data["spec"]["resistors"]["width"], predict.TEMPERATURES))


def spec_copy(folder, old, new):
    # Write a copy of the bb_buffer specification with one piece of text changed.
    text = SPEC.read_text()
    assert old in text, "the specification holds no %r" % old
    path = Path(folder) / "bb_buffer.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def written(build):
    # List the files under a build folder.
    return sorted(str(path.relative_to(build)) for path in Path(build).rglob("*") if path.is_file())


def saturation_by_rule(tables, part, current):
    # Work out VDSsat = UT·(2·sqrt(IC + 0.25) + 3) as a hand calculation does.
    thermal = BOLTZMANN * (tables.temp + ZERO_CELSIUS) / CHARGE
    return thermal * (2.0 * math.sqrt(tables.ic(part, current) + 0.25) + 3.0)


def summing_currents(point):
    # Return the currents of MP4 and MP6 at a predicted point.
    top = point.currents["summing"] / 2
    return top, top - point.nodes["split"] * point.currents["input tail"] / 2


# Headroom

def test_output_stack_margin_is_vsg_less_two_saturation_voltages(sized):
    point, tables, parts = sized.point(), sized.tables, sized.design.parts
    top, control = summing_currents(point)
    saturation_top = tables.saturation(parts["MP4"], top)
    saturation_cascode = tables.saturation(parts["MP6"], control)
    source_gate = tables.gate(parts["MPOUT"], point.currents["output"])
    recomputed = source_gate - saturation_top - saturation_cascode
    print("\nMP4 %.3f uA: VDSsat %.2f mV (rule %.2f mV); MP6 %.3f uA: VDSsat %.2f mV (rule %.2f mV)" % (
        top * 1e6, saturation_top * 1e3, saturation_by_rule(tables, parts["MP4"], top) * 1e3, control * 1e6,
        saturation_cascode * 1e3, saturation_by_rule(tables, parts["MP6"], control) * 1e3))
    print("VSG(MPOUT) %.2f mV; margin %.3f mV predicted, %.3f mV recomputed" % (
        source_gate * 1e3, point.margins[STACK_A] * 1e3, recomputed * 1e3))
    assert saturation_top == pytest.approx(saturation_by_rule(tables, parts["MP4"], top), rel=1e-9)
    assert saturation_cascode == pytest.approx(saturation_by_rule(tables, parts["MP6"], control), rel=1e-9)
    assert point.vdd - point.nodes["A"] == pytest.approx(source_gate, abs=1e-6)
    assert point.margins[STACK_A] == pytest.approx(recomputed, abs=1e-6)


def test_a_stack_one_millivolt_past_its_limit_is_refused_and_one_inside_passes(sized):
    point, tables, parts = sized.point(), sized.tables, sized.design.parts
    top, control = summing_currents(point)
    # Find the smallest VSG of MPOUT that keeps MP4 and MP6 saturated
    limit = tables.saturation(parts["MP4"], top) + tables.saturation(parts["MP6"], control)
    print("\nsmallest VSG(MPOUT) at tt, 27 °C: %.2f mV" % (limit * 1e3))
    margins = {}
    for offset in (-1e-3, 1e-3):
        source_gate = limit + offset
        margins[offset] = source_gate - tables.saturation(parts["MP4"], top) - tables.saturation(parts["MP6"], control)
        print("VSG %.2f mV gives a margin of %+.3f mV" % (source_gate * 1e3, margins[offset] * 1e3))
    assert margins[-1e-3] < 0 < margins[1e-3]

    # Refuse the stack past its limit
    past = dataclasses.replace(point, margins=dict(point.margins, **{STACK_A: margins[-1e-3]}))
    with pytest.raises(predict.PredictionError, match=re.escape("at tt, 27 °C: %s is -1 mV" % STACK_A)):
        predict.check([past])

    # Pass the stack inside its limit
    inside = dataclasses.replace(point, margins=dict(point.margins, **{STACK_A: margins[1e-3]}))
    predict.check([inside])


@pytest.mark.xfail(strict=True, reason="listed miss: MN3 and MN4 run below their VDSsat at every corner by design; "
                                      "the troic architecture, section Offset budget, asks for their VDS to be equal "
                                      "with MN5 and MN6 saturated, not for their saturation")
def test_the_bottom_mirror_stays_saturated_at_every_corner(sized):
    # The B and D5 rows take the VDS of MN4 and MN3, and no row holds their own VDSsat.
    parts = sized.design.parts
    libraries = {corner[0]: corner[1] for corner in predict.CORNERS}
    margins = {}
    print()
    for point in sized.points:
        tables = predict.Tables(sized.build, libraries[point.corner], point.temp, say)
        tail = point.currents["input tail"]
        nmos_tail = point.nodes["split"] * tail
        mirror = point.currents["summing"] / 2 - nmos_tail / 2 + (tail - nmos_tail) / 2
        saturation = saturation_by_rule(tables, parts["MN3"], mirror)
        margins[(point.corner, point.temp)] = point.nodes["VDS(MN3)"] - saturation
        print("%s, %g °C: MN3 at %.3f uA, VDS %.1f mV, VDSsat %.1f mV, margin %+.1f mV" % (
            point.corner, point.temp, mirror * 1e6, point.nodes["VDS(MN3)"] * 1e3, saturation * 1e3,
            margins[(point.corner, point.temp)] * 1e3))
    worst = min(margins, key=margins.get)
    assert margins[worst] >= 0, "MN3 leaves saturation at %s, %g °C" % worst


# Total current

def total_point(corner, temp, total):
    # Make a point whose currents add up to a total.
    return predict.Point(corner, temp, 1.2, currents={"core": 0.5e-6, "output": total - 0.5e-6})


def test_a_total_just_above_the_limit_is_refused():
    points = [total_point("tt", 27.0, 13.0e-6), total_point("ss", -40.0, 14.01e-6)]
    print("\ntotals %s uA against %g uA" % (", ".join("%.2f" % (point.total * 1e6) for point in points),
                                          predict.TOTAL_LIMIT * 1e6))
    with pytest.raises(predict.PredictionError, match=re.escape("14.01 uA at ss, -40 °C exceeds 14 uA")):
        predict.check(points)


def test_a_total_just_below_the_limit_passes():
    points = [total_point("tt", 27.0, 13.0e-6), total_point("ff", 85.0, 13.99e-6)]
    print("\ntotals %s uA against %g uA" % (", ".join("%.2f" % (point.total * 1e6) for point in points),
                                          predict.TOTAL_LIMIT * 1e6))
    predict.check(points)


def test_the_command_refuses_a_design_over_the_total_and_writes_nothing(sized, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "size").mkdir(parents=True)
    (build / "lut").symlink_to(sized.build / "lut", target_is_directory=True)
    for path in (sized.build / "size").glob("rppd_*.json"):
        shutil.copyfile(path, build / "size" / path.name)
    # Raise the quiescent current so that the worst corner draws over 14 uA
    present = re.search(r"^quiescent = \S+$", SPEC.read_text(), re.MULTILINE).group(0)
    spec = spec_copy(tmp_path, present, "quiescent = 5.5e-6")
    status = cli.main(["size", "amp", str(spec), "--build", str(build)])
    error = capsys.readouterr().err
    print("\nexit %d: %s" % (status, error.strip()))
    assert status == 1
    assert re.search(r"troic: error: .*(negative headroom|total current of [\d.]+ uA) at (tt|ss|ff|sf|fs), "
                     r"(-40|27|85) °C", error)
    for name in OUTPUTS:
        assert not (build / name).exists(), name
    assert not list(build.rglob("*.part"))


# Specification file

SPEC_FAULTS = {
    "missing file": (None, None, r"bb_buffer\.toml does not exist"),
    "malformed": ("[supply]", "[supply", r"cannot be read"),
    "unknown section": ("[resistors]", "[extra]\nvalue = 1\n\n[resistors]", r"unknown sections extra"),
    "missing section": ("[resistors]\nwidth = 0.5e-6\nsegment = 25e-6\n", "", r"lacks the section \[resistors\]"),
    "missing key": ("startup_leak = 50e-9\n", "", r"lacks startup_leak in \[bias\]"),
    "unknown key": ("[load]\n", "[load]\ngain = 3\n", r"unknown keys gain in \[load\]"),
    "negative": ("current = 250e-9", "current = -250e-9", r"\[bias\] current = -2\.5e-07 is not a positive number"),
    "zero": ("capacitance = 10e-12", "capacitance = 0", r"\[load\] capacitance = 0 is not a positive number"),
    "fractional core ratio": ("core_ratio = 4\n", "core_ratio = 4.5\n", r"\[bias\] core_ratio = 4\.5 must be a whole"),
    "unknown device": ('nmos = "sg13_lv_nmos"', 'nmos = "nokit"', r"\[devices\] nmos = 'nokit' is no NMOS device"),
    "missing target": ("phase_margin = 60\n", "", r"lacks phase_margin in \[targets\]"),
    "garbled target": ("gbw = 1.15e6", 'gbw = "fast"', r"\[targets\] gbw = 'fast' is not a positive number"),
    "negative target": ("dc_gain = 64", "dc_gain = -64", r"\[targets\] dc_gain = -64 is not a positive number"),
    "unknown target": ("[targets]\n", "[targets]\nslew = 1\n", r"unknown keys slew in \[targets\]"),
}


@pytest.mark.parametrize("fault", SPEC_FAULTS)
def test_a_faulty_specification_is_refused(fault, tmp_path, capsys):
    old, new, message = SPEC_FAULTS[fault]
    spec = tmp_path / "bb_buffer.toml" if old is None else spec_copy(tmp_path, old, new)
    # Read it directly
    with pytest.raises(SpecError, match=message):
        read_spec(spec)

    # Run it through the command
    build = tmp_path / "build"
    status = cli.main(["size", "amp", str(spec), "--build", str(build)])
    error = capsys.readouterr().err
    print("\n%s: exit %d: %s" % (fault, status, error.strip()))
    assert status == 1
    assert error.startswith("troic: error: ") and re.search(message, error)
    assert written(build) == []


# Missing kit

def test_a_table_that_cannot_be_fitted_stops_the_command(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "kit"
    kit.mkdir()
    build = tmp_path / "build"
    build.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    status = cli.main(["size", "amp", str(SPEC), "--build", str(build)])
    error = capsys.readouterr().err
    print("\nexit %d: %s" % (status, error.strip()))
    assert status == 1
    assert "troic: error: " in error and spice.KIT in error and str(kit) in error
    assert written(build) == []


# Simulated operating point

def test_the_core_current_matches_ngspice(sized, tmp_path):
    parts = sized.design.parts
    ohms = passives.resistance(sized.resistors, "res_typ", 27.0, parts["RB"].l, parts["RB"].series)
    predicted = predict.core_current(sized.tables, parts, ohms)
    # Build a deck of the core and its start-up alone
    lines = ["* sizing test: bb_buffer core at tt, 27 C"] + TYPICAL_CORNER + [".subckt core VDD VSS"]
    for name in CORE:
        lines += netlist.part_lines(parts[name])
    lines += [".ends core", "xcore vdd 0 core", "vdd vdd 0 %g" % sized.design.spec["supply"]["vdd"],
              ".control", "op", "let ib = @n.xcore.xmb1.nsg13_lv_nmos[ids]", "let ns = v(xcore.ns)",
              "settype notype ib ns", "write %s ib ns" % spice.RAW, ".endc", ".end", ""]
    vectors = spice.run("\n".join(lines), tmp_path / "core", rows=1)
    simulated, across = float(vectors["ib"][0]), float(vectors["ns"][0])
    print("\nIB: predicted %.2f nA (device table %.2f nA), ngspice %.2f nA, error %+.2f %%" % (
        predicted * 1e9, sized.point().nodes["IB"] * 1e9, simulated * 1e9, (predicted / simulated - 1) * 100))
    print("VNS: device table %.2f mV, IB times RB %.2f mV, ngspice %.2f mV, error %+.2f %%" % (
        sized.point().nodes["VNS"] * 1e3, predicted * ohms * 1e3, across * 1e3,
        (sized.point().nodes["VNS"] / across - 1) * 100))
    assert predicted == pytest.approx(sized.point().nodes["IB"], rel=1e-6)
    assert predicted == pytest.approx(simulated, rel=0.05)
    # The drop across RB is the guard's figure; check it against the net
    assert sized.point().nodes["VNS"] == pytest.approx(predicted * ohms, rel=1e-6)
    assert sized.point().nodes["VNS"] == pytest.approx(across, rel=0.05)


def test_the_replica_stack_of_mnout_matches_ngspice(sized, tmp_path):
    stack = sized.design.parts["MNOR"]
    assert stack.series > 1, "the design has no series stack to test"
    current = sized.design.spec["output"]["stack_current"]
    predicted = sized.tables.diode(stack, current)
    # Predict it once more as one device of the whole length, the rule the stack replaced
    whole = dataclasses.replace(stack, name="MNOR whole", l=stack.l * stack.series, series=1)
    as_one = predict.Tables.diode(sized.tables, whole, current)
    # Build a deck of the stack alone, fed from a current source
    lines = ["* sizing test: MNOR stack at tt, 27 C"] + TYPICAL_CORNER + [".subckt stack N2 VSS"]
    lines += netlist.part_lines(stack)
    lines += [".ends stack", "xstack n2 0 stack", "ifeed 0 n2 %g" % current, ".control", "op",
              "let gate = v(n2)", "settype notype gate", "write %s gate" % spice.RAW, ".endc", ".end", ""]
    simulated = float(spice.run("\n".join(lines), tmp_path / "stack", rows=1)["gate"][0])
    print("\nMNOR, %d in series: predicted %.1f mV, as one device %.1f mV, ngspice %.1f mV" % (
        stack.series, predicted * 1e3, as_one * 1e3, simulated * 1e3))
    assert predicted == pytest.approx(simulated, abs=5e-3)
    # The case must tell the stack from one device of the whole length
    assert abs(as_one - simulated) > 10e-3


def test_the_total_current_matches_the_op_bench(sized, tmp_path):
    folder = sized.build / "cells"
    vdd = sized.design.spec["supply"]["vdd"]
    predicted = sized.point().total
    # Build the follower of benches/op.sp on the written netlists
    lines = ["* sizing test: bb_buffer follower at mid-supply, tt, 27 C"] + TYPICAL_CORNER
    lines += [".include %s" % (folder / name) for name in ("bb_buffer.spice",) + LEAF_FILES]
    lines += ["xdut vdd 0 inp out out bb_buffer", "vdd vdd 0 %g" % vdd, "vinp inp 0 %g" % (vdd / 2),
              "rload out mid %g" % sized.design.spec["load"]["resistance"],
              "cload out mid %g" % sized.design.spec["load"]["capacitance"], "vmid mid 0 %g" % (vdd / 2),
              ".control", "op", "let iq = -i(vdd)", "let out = v(out)", "settype notype iq out",
              "write %s iq out" % spice.RAW, ".endc", ".end", ""]
    vectors = spice.run("\n".join(lines), tmp_path / "op", rows=1)
    simulated = float(vectors["iq"][0])
    print("\nIq: predicted %.3f uA, op bench %.3f uA, error %+.2f %%; OUT at %.4f V" % (
        predicted * 1e6, simulated * 1e6, (predicted / simulated - 1) * 100, vectors["out"][0]))
    assert predicted == pytest.approx(simulated, rel=0.10)


# Written netlist and device table

def test_the_netlists_hold_only_kit_devices(sized):
    rows = {row["name"]: row for row in sized.data["devices"]}
    named = {}
    for cell in ("bb_buffer",) + tuple(cells.members()):
        lines = (sized.build / "cells" / ("%s.spice" % cell)).read_text().splitlines()
        print("\n%s: %s / %s" % (cell, lines[0], lines[1]), end="")
        assert lines[0].startswith("* %s:" % cell)
        assert lines[1].startswith("* Written by `troic size amp ")
        for line in lines:
            if not line.strip() or line.startswith("*") or line.split()[0].lower() in (".subckt", ".ends"):
                continue
            assert line.startswith("X"), line
            tokens = [token for token in line.split()[1:] if "=" not in token]
            assert tokens[-1] in KIT_CELLS, line
            if tokens[-1] in cells.members():
                assert cell == "bb_buffer", line
                continue
            # Take a series stack's element back to its part
            name = line.split()[0][1:]
            if name not in rows and name.rsplit("_", 1)[0] in rows:
                name = name.rsplit("_", 1)[0]
                assert rows[name]["series"] > 1, line
            named.setdefault(name, set()).add(cell)
    print()
    assert set(named) == set(rows)
    # Each part lies in the one leaf cell that the device table names
    assert all(found == {rows[name]["cell"]} for name, found in named.items()), named


def test_the_device_table_holds_every_part_within_the_kit_sizes(sized):
    rows = sized.data["devices"]
    assert set(row["name"] for row in rows) == set(sized.design.parts)
    for row in rows:
        assert row["w"] > 0 and row["l"] > 0, row["name"]
    devices = [row for row in rows if row["kind"] in ("nmos", "pmos")]
    fingers = [row["w"] / row["fingers"] for row in devices]
    longest = max(devices, key=lambda row: row["l"] * row["series"])
    print("\n%d MOS: finger widths %.3f to %.3f um; longest %s, %d x %.1f um" % (
        len(devices), min(fingers) * 1e6, max(fingers) * 1e6, longest["name"], longest["series"],
        longest["l"] * 1e6))
    for row in devices:
        assert 0.15e-6 - 1e-12 <= row["w"] / row["fingers"] <= 10e-6 + 1e-12, row["name"]
        assert row["l"] <= 10e-6 + 1e-12, row["name"]
        if row["l"] * row["series"] > 10e-6 + 1e-12:
            assert row["series"] > 1, row["name"]


# Class-AB design point

def test_the_report_prints_the_ratio_twenty_design_point(sized):
    report = (sized.build / "size" / "bb_buffer.md").read_text()
    quiescent = sized.design.spec["output"]["quiescent"]
    theta = classab.theta_for_ratio(20)
    angle = re.search(r"\| Θ for a peak of 20 times the quiescent current \| ([\d.]+) rad \|", report)
    peak = re.search(r"\| IDmax \| ([\d.]+) uA \|", report)
    print("\nΘ %.6f rad, report %s rad; IDmax in the report %s uA, 20 x %.2f uA = %.1f uA" % (
        theta, angle and angle.group(1), peak and peak.group(1), quiescent * 1e6, 20 * quiescent * 1e6))
    assert sized.design.spec["output"]["peak_ratio"] == 20
    assert theta == pytest.approx(1.6235, abs=5e-5)
    assert angle and angle.group(1) == "1.6235"
    assert peak and float(peak.group(1)) == pytest.approx(20 * quiescent * 1e6, abs=0.05)
    assert sized.design.values["classab"]["idmax"] == pytest.approx(20 * quiescent, rel=1e-12)


def test_a_margin_that_is_not_a_number_is_refused():
    point = total_point("tt", 27.0, 9e-6)
    point.margins = {"A: MPOUT VSG over MP4 and MP6": float("nan")}
    with pytest.raises(predict.PredictionError, match="A: MPOUT"):
        predict.check([point])


def test_a_total_that_is_not_a_number_is_refused():
    point = total_point("tt", 27.0, float("nan"))
    with pytest.raises(predict.PredictionError, match="total"):
        predict.check([point])


# Predicted loop

LOOP_FIGURES = ("gain_db", "gbw_mhz", "pm_deg")


def corner_lines(corner, temp):
    # Return the library and temperature lines of a corner of the specification.
    _, mos, res, cap = next(entry for entry in predict.CORNERS if entry[0] == corner)
    return [".lib cornerMOSlv.lib %s" % mos, ".lib cornerRES.lib %s" % res, ".lib cornerCAP.lib %s" % cap,
            ".temp %g" % temp]


def follower_lines(sized, corner, temp, title):
    # Return a deck of the follower of benches/op.sp on the written netlists, up to the op of its control section.
    spec, folder = sized.design.spec, sized.build / "cells"
    lines = ["* sizing test: %s" % title] + corner_lines(corner, temp)
    lines += [".include %s" % (folder / name) for name in ("bb_buffer.spice",) + LEAF_FILES]
    lines += ["xdut vdd 0 inp out out bb_buffer", "vdd vdd 0 %g" % spec["supply"]["vdd"],
              "vinp inp 0 %g" % (spec["supply"]["vdd"] / 2), "rload out mid %g" % spec["load"]["resistance"],
              "cload out mid %g" % spec["load"]["capacitance"], "vmid mid 0 %g" % (spec["supply"]["vdd"] / 2),
              ".control", "op"]
    return lines


def netlist_copy(sized, folder, added):
    # Write the top level that the command wrote, with a capacitance added from A and from B to VSS.
    text = (sized.build / "cells" / "bb_buffer.spice").read_text()
    assert text.count(".ends bb_buffer") == 1
    if added:
        text = text.replace(".ends bb_buffer", "CADDA A VSS %g\nCADDB B VSS %g\n.ends bb_buffer" % (added, added))
    path = Path(folder) / "bb_buffer.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def loop_bench(sized, folder, corner, temp, added=0.0):
    """Run benches/loop.sp on the written netlists at one corner and temperature and return its three figures."""
    spec = sized.design.spec
    body = (ROOT / "benches" / "loop.sp").read_text().splitlines()[1:]
    body.insert(body.index(".endc"), "write %s loop_db" % spice.RAW)
    netlists = [netlist_copy(sized, folder, added)] + [sized.build / "cells" / name for name in LEAF_FILES]
    lines = ["* sizing test: loop bench at %s, %g C, %g F added on A and B" % (corner, temp, added)]
    lines += corner_lines(corner, temp) + [".param vdd=%g rload=%g cload=%g" % (
        spec["supply"]["vdd"], spec["load"]["resistance"], spec["load"]["capacitance"])]
    lines += [".include %s" % path for path in netlists] + body
    spice.run("\n".join(lines) + "\n", Path(folder) / "run")
    log = (Path(folder) / "run" / "deck.log").read_text()
    figures = {}
    for key in LOOP_FIGURES:
        values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % key, log, re.MULTILINE)
        assert len(values) == 1, "the loop bench printed %d values of %s" % (len(values), key)
        figures[key] = float(values[0])
    return figures


def test_the_predicted_loop_and_its_sensitivity_match_the_loop_bench_at_ff_85(sized, tmp_path):
    predicted = sized.point("ff", 85.0).loop
    added = predict.SENSITIVITY_STEP
    simulated = loop_bench(sized, tmp_path / "plain", "ff", 85.0)
    loaded = loop_bench(sized, tmp_path / "loaded", "ff", 85.0, added)
    sensitivity = (loaded["pm_deg"] - simulated["pm_deg"]) / (added * 1e15)
    print("\nff, 85 °C: predicted %.2f dB, %.3f MHz, %.2f°; loop bench %.2f dB, %.3f MHz, %.2f°" % (
        tuple(predicted[key] for key in LOOP_FIGURES) + tuple(simulated[key] for key in LOOP_FIGURES)))
    print("phase margin with %g fF on A and B: %.2f°, %+.4f° per fF; predicted %+.4f° per fF" % (
        added * 1e15, loaded["pm_deg"], sensitivity, predicted["pm_per_ff_ab"]))
    assert predicted["gain_db"] == pytest.approx(simulated["gain_db"], abs=3.0)
    assert predicted["gbw_mhz"] == pytest.approx(simulated["gbw_mhz"], rel=0.15)
    assert predicted["pm_deg"] == pytest.approx(simulated["pm_deg"], abs=5.0)
    assert sensitivity < 0
    assert predicted["pm_per_ff_ab"] == pytest.approx(sensitivity, rel=0.3)


def test_the_small_signal_of_the_mirror_and_the_output_matches_ngspice(sized, tmp_path, monkeypatch):
    # Predict ff, -40 °C, where MN4 in triode sets the gain, and keep each device's small signal
    signals = {}
    small_signal = predict.loop.small_signal

    def kept(tables, part, current, vsb, vds):
        signals[part.name] = small_signal(tables, part, current, vsb, vds)
        return signals[part.name]

    monkeypatch.setattr(predict.loop, "small_signal", kept)
    corner = next(entry for entry in predict.CORNERS if entry[0] == "ff")
    tables = predict.Tables(sized.build, corner[1], -40.0, say)
    predict.predict_point(sized.design, tables, sized.resistors, corner, -40.0, sized.design.spec["supply"]["vdd"])

    # Operating point of the follower in ngspice
    probes = {"mn4_gds": ("MN4", "nmos", "gds"), "mn6_gm": ("MN6", "nmos", "gm"), "mn6_gds": ("MN6", "nmos", "gds")}
    for name, kind in (("MPOUT", "pmos"), ("MNOUT", "nmos")):
        for quantity in ("cgg", "cgsol", "cgdol"):
            probes["%s_%s" % (name.lower(), quantity)] = (name, kind, quantity)
    lines = follower_lines(sized, "ff", -40.0, "bb_buffer follower at mid-supply, ff, -40 C")
    lines += ["let %s = @n.xdut.%s.nsg13_lv_%s[%s]" % (name, device_path(sized.design.parts[part]), kind, quantity)
              for name, (part, kind, quantity) in probes.items()]
    lines += ["settype notype %s" % " ".join(probes), "write %s %s" % (spice.RAW, " ".join(probes)), ".endc",
              ".end", ""]
    vectors = {name: float(values[0]) for name, values in spice.run("\n".join(lines), tmp_path / "op", rows=1).items()}

    # Compare
    gate = loop.TERMINALS.index("gate")
    pairs = {"MN4 gds (uS)": (signals["MN4"].gds, vectors["mn4_gds"], 1e6, 0.30),
             "MN6 gm (uS)": (signals["MN6"].gm, vectors["mn6_gm"], 1e6, 0.10),
             "MN6 gds (uS)": (signals["MN6"].gds, vectors["mn6_gds"], 1e6, 0.40)}
    for name in ("MPOUT", "MNOUT"):
        simulated = sum(vectors["%s_%s" % (name.lower(), quantity)] for quantity in ("cgg", "cgsol", "cgdol"))
        pairs["%s gate (fF)" % name] = (signals[name].capacitance[gate, gate], simulated, 1e15, 0.15)
    print()
    for label, (model, simulated, scale, tolerance) in pairs.items():
        print("%s: model %.3f, ngspice %.3f, %+.1f %% (within %.0f %%)" % (
            label, model * scale, simulated * scale, 100 * (model / simulated - 1), 100 * tolerance))
    for label, (model, simulated, scale, tolerance) in pairs.items():
        assert model == pytest.approx(simulated, rel=tolerance), label


def test_the_rppd_end_capacitance_matches_ngspice(sized, tmp_path):
    part = sized.design.parts["RZ1"]
    frequency = 1e5
    lines = ["* sizing test: rppd capacitance to the substrate, tt, 27 C"] + TYPICAL_CORNER
    lines += ["vone a 0 dc 0 ac 1", "xr a b 0 rppd w=%s l=%s" % (netlist.micro(part.w), netlist.micro(part.l)),
              "vtwo b 0 0", ".control", "ac lin 1 %g %g" % (frequency, frequency), "let drive = -i(vone)",
              "settype notype drive", "write %s drive" % spice.RAW, ".endc", ".end", ""]
    current = spice.run("\n".join(lines), tmp_path / "rppd", rows=1)["drive"][0]
    simulated = current.imag / (2 * math.pi * frequency)
    predicted = passives.resistor_capacitance(part.w, part.l)
    print("\nRZ1, %.1f um: %.2f fF at each end predicted, %.2f fF in ngspice" % (part.l * 1e6, predicted * 1e15,
                                                                            simulated * 1e15))
    assert predicted == pytest.approx(simulated, rel=0.03)


def test_the_report_marks_every_point_short_of_a_target(sized):
    report = (sized.build / "size" / "bb_buffer.md").read_text()
    section = report.split("## Predicted loop at 1.2 V\n", 1)[1].split("\n## ", 1)[0]
    rows = re.findall(r"^\| (tt|ss|ff|sf|fs) \| (-?\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| (.+) \|$",
                      section, re.MULTILINE)
    targets = sized.design.spec["targets"]
    print("\n%d rows; %s" % (len(rows), "; ".join("%s %s: %s" % (row[0], row[1], row[6]) for row in rows)))
    assert len(rows) == len(sized.points) == 15
    for row, point in zip(rows, sized.points):
        assert (row[0], float(row[1])) == (point.corner, point.temp)
        assert float(row[2]) == pytest.approx(point.loop["gain_db"], abs=0.006)
        assert row[6] == (", ".join(predict.shortfalls(point, targets)) or "none")
    summary = re.search(r"(\d+) of 15 points fall short of a target", section)
    assert summary and int(summary.group(1)) == sum(1 for row in rows if row[6] != "none")

    # Sensitivity at ff, 85 °C
    hot = sized.point("ff", 85.0).loop
    sensitivity = report.split("## Phase margin sensitivity at ff, 85 °C\n", 1)[1].split("\n## ", 1)[0]
    for label, key in (("A", "pm_per_ff_a"), ("B", "pm_per_ff_b"), ("A and B, each", "pm_per_ff_ab")):
        found = re.search(r"^\| %s \| ([-+][\d.]+) \|$" % re.escape(label), sensitivity, re.MULTILINE)
        assert found and float(found.group(1)) == pytest.approx(hot[key], abs=6e-5), label


def test_a_report_without_the_point_of_the_sensitivity_is_refused(sized):
    points = [point for point in sized.points if (point.corner, point.temp) != ("ff", 85.0)]
    with pytest.raises(ValueError, match="0 points at ff, 85 °C") as error:
        report.loop_lines(sized.design, points)
    print("\n%s" % error.value)


def device_path(part):
    # The ngspice path of a device inside its leaf cell.
    return ("x%s.x%s" % (part.cell, part.name)).lower()


def operating_point(sized, folder, corner, temp, quantities):
    """Operating-point values of every single MOS outside the core, from ngspice on the written netlists.

    Returns {device: {quantity: value}}. PSP gives them in the orientation in
    which the device conducts, as the loop model takes them.
    """
    devices = [part for name, part in sized.design.parts.items()
               if part.kind in ("nmos", "pmos") and name not in loop.CORE and part.series == 1]
    lines = follower_lines(sized, corner, temp, "operating point of the follower at %s, %g C" % (corner, temp))
    names = []
    for part in devices:
        for quantity in quantities:
            names.append("%s_%s" % (part.name.lower(), quantity))
            lines.append("let %s = @n.xdut.%s.nsg13_lv_%s[%s]" % (names[-1], device_path(part), part.kind, quantity))
    lines += ["settype notype %s" % " ".join(names), "write %s %s" % (spice.RAW, " ".join(names)), ".endc", ".end",
              ""]
    vectors = spice.run("\n".join(lines), Path(folder), rows=1)
    return {part.name: {quantity: float(vectors["%s_%s" % (part.name.lower(), quantity)][0])
                        for quantity in quantities} for part in devices}


def test_the_loop_model_with_the_small_signal_of_ngspice_matches_the_loop_bench(sized, tmp_path, monkeypatch):
    # Take gm, gmb, gds and the charge matrix of every device from ngspice, so that only the model's nets remain
    order = "dgsb"
    charges = ["c%s%s" % (first, second) for first in order for second in order]
    values = operating_point(sized, tmp_path / "op", "ff", 85.0, ["gm", "gmb", "gds", "cgsol", "cgdol", "cjs", "cjd"]
                             + charges)
    small_signal = predict.loop.small_signal

    def simulated(tables, part, current, vsb, vds):
        # Return ngspice's small signal of a part, or the model's for a series stack, which ngspice splits.
        if part.name not in values:
            return small_signal(tables, part, current, vsb, vds)
        value = values[part.name]
        capacitance = np.array([[value["c%s%s" % (first, second)] * (1 if first == second else -1)
                                 for second in order] for first in order])
        for first, second, extra in (("g", "s", value["cgsol"]), ("g", "d", value["cgdol"]),
                                     ("s", "b", value["cjs"]), ("d", "b", value["cjd"])):
            first, second = order.index(first), order.index(second)
            capacitance[first, first] += extra
            capacitance[second, second] += extra
            capacitance[first, second] -= extra
            capacitance[second, first] -= extra
        return loop.Signal(gm=value["gm"], gmb=value["gmb"], gds=value["gds"], capacitance=capacitance)

    monkeypatch.setattr(predict.loop, "small_signal", simulated)
    corner = next(entry for entry in predict.CORNERS if entry[0] == "ff")
    tables = predict.Tables(sized.build, corner[1], 85.0, say)
    model = predict.predict_point(sized.design, tables, sized.resistors, corner, 85.0,
                                  sized.design.spec["supply"]["vdd"]).loop
    bench = loop_bench(sized, tmp_path / "bench", "ff", 85.0)
    print("\nff, 85 °C, %d devices from ngspice: model %.2f dB, %.3f MHz, %.2f°; loop bench %.2f dB, %.3f MHz, %.2f°"
          % ((len(values),) + tuple(model[key] for key in LOOP_FIGURES) + tuple(bench[key] for key in LOOP_FIGURES)))
    assert model["gain_db"] == pytest.approx(bench["gain_db"], abs=0.5)
    assert model["gbw_mhz"] == pytest.approx(bench["gbw_mhz"], rel=0.02)
    assert model["pm_deg"] == pytest.approx(bench["pm_deg"], abs=1.0)
