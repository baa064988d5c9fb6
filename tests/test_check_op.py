# Operating-point check tests
import json
import math
import shutil
from pathlib import Path

import pytest
from conftest import sized_table

from troic import cli, ekv, spice
from troic.checks import op
from troic.sizing import predict

ROOT = Path(__file__).resolve().parent.parent
DEVICES = [device for device, _, _ in op.STACK]
TYPICAL = predict.CORNERS[0]


def made(corner="tt", temp=27.0, **margins):
    # Make a point with a margin of 100 mV on every device but those given, in V.
    point = op.Point(corner, temp)
    point.margins = {device: margins.get(device, 0.1) for device in DEVICES}
    return point


def printed_log(skip=(), replace=None):
    # Make a log as ngspice prints a point, with some lines left out or one line replaced.
    values = {name: 0.25 if name.endswith("_vds") else 0.1 for name in op.figure_names()}
    values.update(mb1_ids=2.5e-7)
    lines = ["No. of Data Rows : 1"]
    for name, value in values.items():
        if name in skip:
            continue
        lines.append((replace or {}).get(name, "%s = %.6e" % (name, value)))
    return "\n".join(lines) + "\n"


# Judging

def test_a_margin_just_below_zero_fails():
    verdict = op.judge([made(), made("ff", 85.0, MN5=-0.1e-3)], [("tt", 27.0), ("ff", 85.0)])
    print("verdict: %s" % op.verdict_lines(verdict))
    assert not verdict.passed
    assert [(device, point.key) for _, device, point in verdict.misses] == [("MN5", "ff, 85 °C")]


def test_a_margin_just_above_zero_passes():
    verdict = op.judge([made(), made("ff", 85.0, MN5=0.1e-3)], [("tt", 27.0), ("ff", 85.0)])
    assert verdict.passed
    assert verdict.least[1] == "MN5" and verdict.least[0] == pytest.approx(0.1e-3)


def test_the_least_margin_is_picked_across_points_in_either_order():
    first, second = made("tt", 27.0, MP4=5e-3), made("fs", 85.0, MN5=3e-3)
    for points in ([first, second], [second, first]):
        least = op.judge(points, [("tt", 27.0), ("fs", 85.0)]).least
        assert (least[0], least[1], least[2].key) == (3e-3, "MN5", "fs, 85 °C")


def test_the_least_margin_is_picked_across_devices_in_either_order():
    # The first and the last device of the stack, each the smaller once
    for small, large in (("MP3", "MNOUT"), ("MNOUT", "MP3")):
        least = op.judge([made(**{small: 2e-3, large: 4e-3})], [("tt", 27.0)]).least
        assert (least[0], least[1]) == (2e-3, small)


def test_a_margin_that_is_no_number_fails():
    assert not op.judge([made(MP6=math.nan)], [("tt", 27.0)]).passed


def test_a_missing_point_fails():
    verdict = op.judge([made()], [("tt", 27.0), ("ss", -40.0)])
    assert not verdict.passed
    assert verdict.failures == ["ss, -40 °C: no point was run"]


def test_a_failed_point_fails():
    broken = op.Point("tt", 27.0, error="ngspice failed")
    verdict = op.judge([broken], [("tt", 27.0)])
    assert not verdict.passed and verdict.failures == ["tt, 27 °C: ngspice failed"]
    assert op.verdict_lines(verdict)[-1].startswith("FAIL")


def test_a_point_without_every_margin_fails():
    point = made()
    del point.margins["MPOUT"]
    assert not op.judge([point], [("tt", 27.0)]).passed


def test_no_point_at_all_fails():
    assert not op.judge([], []).passed


def test_the_command_exits_non_zero_on_a_miss(tmp_path, monkeypatch, capsys):
    # Stand a judged point with one margin just below zero in for the runs.
    point = made(MN5=-0.1e-3)
    point.figures = dict(op.read_figures(printed_log(), op.figure_names()), cm_start_v=0.5, cm_switch_v=0.58,
                         cm_end_v=0.65, vos_start_mv=-0.3, vos_end_mv=0.1)
    monkeypatch.setattr(op, "run_check", lambda build, cells, jobs: (op.judge([point], [("tt", 27.0)]), [point]))
    assert cli.main(["check", "op", "--build", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "check op: miss: MN5 at tt, 27 °C, -0.1 mV" in output
    assert output.splitlines()[-2].startswith("check op: FAIL")
    assert "FAIL" in (tmp_path / op.FOLDER / "report.md").read_text()


# Parsing

def test_a_whole_log_is_read():
    figures = op.read_figures(printed_log(), op.figure_names())
    assert figures["mb1_ids"] == pytest.approx(2.5e-7)
    assert set(figures) == set(op.figure_names())


def test_margins_are_worked_out_from_the_magnitudes():
    # A PMOS prints its voltages negative in some models; the margin takes magnitudes.
    figures = {"%s_vds" % device.lower(): 0.25 for device in DEVICES}
    figures.update({"%s_vdss" % device.lower(): 0.1 for device in DEVICES})
    figures.update(mp3_vds=-0.18, mp3_vdss=-0.137, mn6_vds=0.1125, mn6_vdss=0.1126)
    margins = op.margins(figures)
    assert margins["MP3"] == pytest.approx(0.043)
    assert margins["MN6"] == pytest.approx(-0.0001)
    assert margins["MPOUT"] == pytest.approx(0.15)


def test_a_missing_device_line_fails():
    with pytest.raises(op.CheckError, match="no line of mn6_vdss"):
        op.read_figures(printed_log(skip=("mn6_vdss",)), op.figure_names())


@pytest.mark.parametrize("line", ["mn6_vds = 2.7.1e-01", "mn6_vds = nan", "mn6_vds = ", "mn6_vds = lots"])
def test_a_garbled_number_fails(line):
    with pytest.raises(op.CheckError, match="cannot be read"):
        op.read_figures(printed_log(replace={"mn6_vds": line}), op.figure_names())


def test_a_figure_printed_twice_fails():
    log = printed_log() + "mb1_ids = 2.6e-07\n"
    with pytest.raises(op.CheckError, match="printed twice"):
        op.read_figures(log, op.figure_names())


# Hand-over

INPUTS = [0.4, 0.5, 0.6, 0.7, 0.8]
SHARES = [0.0, 0.05, 0.25, 0.75, 1.0]
OFFSETS = [0.0, 1e-4, 2e-4, 3e-4, 4e-4]


def test_the_hand_over_is_interpolated_as_worked_out_by_hand():
    # 0.1 lies a quarter of the way from 0.05 to 0.25, 0.5 half of the way
    # from 0.25 to 0.75 and 0.9 three fifths of the way from 0.75 to 1.
    figures = op.handover(INPUTS, SHARES, OFFSETS)
    assert figures["cm_start_v"] == pytest.approx(0.525)
    assert figures["cm_switch_v"] == pytest.approx(0.65)
    assert figures["cm_end_v"] == pytest.approx(0.76)
    assert figures["vos_start_mv"] == pytest.approx(0.125)
    assert figures["vos_end_mv"] == pytest.approx(0.36)


def test_a_share_that_never_reaches_the_end_fails():
    with pytest.raises(op.CheckError, match="never rises through 0.9"):
        op.handover(INPUTS, [0.0, 0.05, 0.25, 0.75, 0.85], OFFSETS)


@pytest.mark.parametrize("inputs, shares", [(INPUTS, SHARES[:-1]), (INPUTS[::-1], SHARES),
                                            (INPUTS, [0.0, 0.05, math.nan, 0.75, 1.0])])
def test_a_garbled_sweep_fails(inputs, shares):
    with pytest.raises(op.CheckError):
        op.handover(inputs, shares, OFFSETS)


# Inputs of the check

def test_a_missing_netlist_stops_the_check(tmp_path, capsys):
    assert cli.main(["check", "op", "--cells", str(tmp_path), "--build", str(tmp_path / "build"), "--jobs", "1"]) == 1
    assert "are missing" in capsys.readouterr().err


def test_a_corner_without_its_load_stops_the_check(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {rload = 100e3}\n')
    with pytest.raises(op.CheckError, match="no rload and cload"):
        op.corner_load(limits, "tt")
    with pytest.raises(op.CheckError, match="no rload and cload"):
        op.corner_load(limits, "ss")


# Simulated point

def test_a_netlist_without_a_stack_device_fails_the_check(tmp_path, capsys):
    # Take MN6 out of a copy of the summing mirror; its probes then read nothing.
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    mirror = cells / "summing_mirror.spice"
    lines = mirror.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XMN6 ")]
    assert len(kept) == len(lines) - 1
    mirror.write_text("\n".join(kept + [""]).replace(".subckt summing_mirror B BL BR D5 VCN VSS",
                                                     ".subckt summing_mirror B BL BR D5 VCN VSS\nRMN6 B BR 1e6"))
    verdict, points = op.run_check(tmp_path / "build", cells=cells, bench=ROOT / op.BENCH,
                                   limits=ROOT / op.LIMITS, corners=[TYPICAL], temps=(27.0,), jobs=1)
    op.report(verdict, points, tmp_path / "build")
    output = capsys.readouterr().out
    print(output)
    assert not verdict.passed and "xmn6" in points[0].error
    assert "check op: FAIL" in output
    assert "failed" in (tmp_path / "build" / op.FOLDER / "report.md").read_text()


def test_one_point_agrees_with_its_nets_the_sizing_and_a_second_run(tmp_path):
    folder = tmp_path / "tt_27"
    point = op.run_point(TYPICAL, 27.0, folder, op.netlist_files(ROOT / "cells"), op.follower(ROOT / op.BENCH),
                         op.corner_load(ROOT / op.LIMITS, "tt"))
    assert not point.error, point.error
    figures = point.figures
    print("check op at tt, 27 °C: %s" % ", ".join("%s = %.4g" % item for item in figures.items()))

    # MN6 runs from B to BR, and MNOUT from OUT to VSS
    print("VDS(MN6) %.4f V against B - BR %.4f V; VDS(MNOUT) %.4f V against OUT %.4f V" % (
        figures["mn6_vds"], figures["b_v"] - figures["br_v"], figures["mnout_vds"], figures["out_v"]))
    assert figures["mn6_vds"] == pytest.approx(figures["b_v"] - figures["br_v"], abs=1e-3)
    assert figures["mnout_vds"] == pytest.approx(figures["out_v"], abs=1e-3)

    # VDSsat against UT·(2·sqrt(IC + 0.25) + 3) at each device's sized IC
    rows = {row["name"]: row for row in json.loads(sized_table().read_text())["devices"]}
    for device in DEVICES:
        hand = ekv.saturation_voltage(rows[device]["ic"], 27.0)
        simulated = abs(figures["%s_vdss" % device.lower()])
        print("VDSsat(%s): %.1f mV, by hand at IC %.2f %.1f mV" % (device, simulated * 1e3, rows[device]["ic"],
                                                                    hand * 1e3))
        assert simulated == pytest.approx(hand, rel=0.2)

    # Core current against the sizing's prediction
    predicted = next(row["ib"] for row in json.loads(sized_table().read_text())["predicted"]
                     if row["corner"] == "tt" and row["temp"] == 27.0)
    print("IB: check %.1f nA, predicted %.1f nA" % (figures["mb1_ids"] * 1e9, predicted * 1e9))
    assert figures["mb1_ids"] == pytest.approx(predicted, rel=0.2)

    # Both ends of the hand-over, run once more as operating points at their common modes
    deck = op.point_deck(TYPICAL, 27.0, op.netlist_files(ROOT / "cells"), op.follower(ROOT / op.BENCH),
                         op.corner_load(ROOT / op.LIMITS, "tt"))
    lines = deck[:deck.index(".control")].splitlines() + [".control"]
    for end, common in (("start", figures["cm_start_v"]), ("end", figures["cm_end_v"])):
        lines += ["alter vinp = %.7f" % common, "op",
                  "let share_%s = %s / %s" % (end, op.probe(op.SWITCH, "ids"), op.probe(op.TAIL, "ids")),
                  "let offset_%s_mv = (v(out) - v(inp)) * 1e3" % end, "print share_%s offset_%s_mv" % (end, end)]
    again = spice.printed("\n".join(lines + [".endc", ".end", ""]), tmp_path / "ends")
    print("second run: %s" % again)
    assert again["share_start"] == pytest.approx(0.1, abs=2e-3)
    assert again["share_end"] == pytest.approx(0.9, abs=2e-3)
    assert again["offset_start_mv"] == pytest.approx(figures["vos_start_mv"], abs=0.02)
    assert again["offset_end_mv"] == pytest.approx(figures["vos_end_mv"], abs=0.02)
