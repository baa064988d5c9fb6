# Bench tests
#
# Runs the loop, swing, op, psrr and cmrr benches of bb_buffer outside
# signoff, on the committed netlists at tt, 27 °C, and holds each kind of
# figure against a second way of getting it.
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import sized_table
from scipy.optimize import brentq

from troic import spice
from troic.sizing import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = [ROOT / "cells" / ("%s.spice" % name) for name in ("bb_buffer",) + tuple(cells.members())]
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27"]
PARAMETERS = {"vdd": 1.2, "rload": 100e3, "cload": 10e-12}

# The linear stand-in of tests/cases/linear_buffer.spice
LINEAR = {"first_gm": 10e-6, "first_r": 10e6, "first_c": 100e-12, "second_gm": 10e-3, "output_r": 10e3,
          "input_r": 20e3, "input_c": 3e-12}


def bench_deck(bench, cells, corner=TYPICAL):
    """A bench deck as signoff runs it: its title, the corner, the parameters, the cells, then the bench."""
    title, *body = Path(bench).read_text().splitlines()
    lines = [title] + corner + [".param %s=%g" % item for item in PARAMETERS.items()]
    lines += [".include %s" % cell for cell in cells]
    return "\n".join(lines + body) + "\n"


def run_bench(bench, cells, folder, corner=TYPICAL):
    # Run one bench and return its printed figures.
    print("bench: running %s in %s" % (Path(bench).name, folder), flush=True)
    figures = spice.printed(bench_deck(bench, cells, corner), folder)
    print("bench: %s" % ", ".join("%s = %.5g" % item for item in figures.items()), flush=True)
    return figures


def linear_loop(frequency, voltage_only=False):
    """Loop gain of the linear stand-in in the follower, in closed form.

    With voltage_only, the ratio that the probe's voltage injection alone
    gives, which a lost current term would leave.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    v = LINEAR
    first = v["first_gm"] * v["first_r"] / (1 + s * v["first_r"] * v["first_c"])
    output = 1 / v["output_r"] + 1 / PARAMETERS["rload"] + s * PARAMETERS["cload"]
    inn = 1 / v["input_r"] + s * v["input_c"]
    if voltage_only:
        return (first * v["second_gm"] + inn) / output
    return first * v["second_gm"] / (output + inn)


def loop_figures(loop):
    """Gain at 1 Hz in dB, unity-gain frequency in MHz and phase margin in degrees of a loop gain function."""
    crossing = brentq(lambda frequency: abs(loop(frequency)) - 1.0, 1.0, 1e9, xtol=1e-3)
    return {"gain_db": 20 * math.log10(abs(loop(1.0))), "gbw_mhz": crossing * 1e-6,
            "pm_deg": 180 + math.degrees(np.angle(loop(crossing)))}


def assert_agree(measured, expected, gain_db, gbw_share, pm_deg):
    # Hold the three loop figures within an absolute gain, a share of GBW and an absolute phase margin.
    assert measured["gain_db"] == pytest.approx(expected["gain_db"], abs=gain_db)
    assert measured["gbw_mhz"] == pytest.approx(expected["gbw_mhz"], rel=gbw_share)
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=pm_deg)


def test_probe_formula_gives_the_loop_gain_of_a_linear_loop(tmp_path):
    expected = loop_figures(linear_loop)
    lost = loop_figures(lambda frequency: linear_loop(frequency, voltage_only=True))
    print("closed form: %s" % expected)
    print("voltage injection alone: %s" % lost)
    # The case must tell the whole formula from the voltage injection alone
    assert abs(lost["gain_db"] - expected["gain_db"]) > 1.0
    assert abs(lost["gbw_mhz"] / expected["gbw_mhz"] - 1) > 0.1
    measured = run_bench(ROOT / "benches" / "loop.sp", [CASES / "linear_buffer.spice"], tmp_path / "probe")
    assert_agree(measured, expected, gain_db=0.05, gbw_share=0.005, pm_deg=0.3)


def test_probe_agrees_with_the_loop_broken_at_the_inn_gate(tmp_path):
    probe = run_bench(ROOT / "benches" / "loop.sp", CELLS, tmp_path / "probe")
    broken = run_bench(CASES / "loop_lc_break.sp", CELLS, tmp_path / "break")
    print("probe against break: %+.3f dB, %+.2f %% of GBW, %+.2f deg" % (
        probe["gain_db"] - broken["gain_db"], 100 * (probe["gbw_mhz"] / broken["gbw_mhz"] - 1),
        probe["pm_deg"] - broken["pm_deg"]))
    assert_agree(probe, broken, gain_db=0.5, gbw_share=0.02, pm_deg=1.0)


def test_swing_agrees_with_the_follower_driven_to_each_rail(tmp_path):
    swing = run_bench(ROOT / "benches" / "swing.sp", CELLS, tmp_path / "swing")
    follower = run_bench(CASES / "swing_follower.sp", CELLS, tmp_path / "follower")
    print("swing against follower: high %.2f / %.2f mV, low %.2f / %.2f mV" % (
        swing["high_headroom_mv"], follower["follower_high_mv"], swing["low_headroom_mv"],
        follower["follower_low_mv"]))
    # The two rails differ by more than the tolerance, so a swapped rail fails
    assert abs(follower["follower_low_mv"] / follower["follower_high_mv"] - 1) > 0.25
    assert swing["high_headroom_mv"] == pytest.approx(follower["follower_high_mv"], rel=0.1)
    assert swing["low_headroom_mv"] == pytest.approx(follower["follower_low_mv"], rel=0.1)


# The corner as signoff's header gives it, with its solver, and the hand-over
# ends that `troic check op` reads on the schematic at tt, 27 °C
SIGNOFF_TYPICAL = TYPICAL + [".option klu", ".param handover_start=0.511 handover_end=0.649"]


def written_table(path):
    """A table that a bench wrote with wrdata, as a structured array by column name."""
    table = np.genfromtxt(path, names=True)
    print("bench: %s holds %s" % (Path(path).name, ", ".join(table.dtype.names)), flush=True)
    return np.atleast_1d(table)


def test_psrr_agrees_with_two_operating_points(tmp_path):
    figures = run_bench(ROOT / "benches" / "psrr.sp", CELLS, tmp_path / "ac", SIGNOFF_TYPICAL)
    middle = written_table(tmp_path / "ac" / "psrr_table.txt")[0]
    assert middle["common"] == pytest.approx(0.6, abs=1e-9)
    steps = run_bench(CASES / "psrr_supply_step.sp", CELLS, tmp_path / "dc", SIGNOFF_TYPICAL)
    print("psrr at 1 Hz against +-1 mV steps: VDD %.3f / %.3f dB, VSS %.3f / %.3f dB; at 1 kHz VDD %.3f, VSS %.3f dB"
          % (middle["vdd_1hz"], steps["vdd_dc_db"], middle["vss_1hz"], steps["vss_dc_db"], figures["vdd_1k_db"],
             figures["vss_1k_db"]))
    # The printed figures are the table's first row
    assert figures["vdd_1k_db"] == pytest.approx(middle["vdd_1k"], abs=1e-3)
    assert figures["vss_1k_db"] == pytest.approx(middle["vss_1k"], abs=1e-3)
    # The two supplies differ by more than the tolerance, so swapped supplies fail, and so does a
    # swapped frequency on VSS
    assert abs(steps["vdd_dc_db"] - steps["vss_dc_db"]) > 3
    assert abs(middle["vss_1hz"] - middle["vss_1k"]) > 1
    assert middle["vdd_1hz"] == pytest.approx(steps["vdd_dc_db"], abs=1.0)
    assert middle["vss_1hz"] == pytest.approx(steps["vss_dc_db"], abs=1.0)


def test_cmrr_agrees_with_two_operating_points(tmp_path):
    figures = run_bench(ROOT / "benches" / "cmrr.sp", CELLS, tmp_path / "ac", SIGNOFF_TYPICAL)
    table = written_table(tmp_path / "ac" / "cmrr_table.txt")
    assert table["common"] == pytest.approx([0.1, 0.3, 0.6, 0.9, 1.1], abs=1e-9)
    steps = run_bench(CASES / "cmrr_input_step.sp", CELLS, tmp_path / "dc", SIGNOFF_TYPICAL)
    print("cmrr at 0.3 V and 1 Hz against +-1 mV steps: %.3f / %.3f dB; at mid-supply and 1 kHz %.3f dB" % (
        table["cmrr_1hz"][1], steps["cmrr_dc_db"], figures["cmrr_1k_db"]))
    # The printed figure is the table's at mid-supply
    assert figures["cmrr_1k_db"] == pytest.approx(table["cmrr_1k"][2], abs=1e-3)
    # Both inputs moved by the 2 mV of the two steps
    assert steps["common_step_mv"] == pytest.approx(2.0, rel=1e-3)
    assert table["cmrr_1hz"][1] == pytest.approx(steps["cmrr_dc_db"], abs=1.0)


def post_op(folder, corner="tt", temp=27, vdd=1.2):
    """Feed an op bench run's log to its post script as signoff does, and return ns_error_pct."""
    shutil.copyfile(Path(folder) / "deck.log", Path(folder) / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temp),
                       SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^ns_error_pct = (\S+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout
    print("bench: ns_error_pct = %s" % match.group(1), flush=True)
    return float(match.group(1))


def without_start_up(folder, held=False):
    """A copy of bb_buffer's schematic without its start-up stack; with held, VBP is also held at VDD."""
    lines = (ROOT / "cells" / "bb_buffer.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XSTARTUP_STACK ")]
    assert len(kept) == len(lines) - 1
    if held:
        kept.insert(kept.index(".ends bb_buffer"), "VDEAD_CORE VBP VDD 0")
    copy = Path(folder) / "bb_buffer.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(kept) + "\n")
    return [copy] + CELLS[1:]


def test_the_dead_core_guard_passes_the_running_core(tmp_path):
    sized_table()
    run_bench(ROOT / "benches" / "op.sp", CELLS, tmp_path / "running")
    assert abs(post_op(tmp_path / "running")) < 20


# ngspice's operating point of the copy without the start-up stack finds the
# running core, with a .nodeset of the dead state too, so no DC run of that
# copy shows a dead core; the first two cases stay in as expected failures.
# A core that stays dead, as the start-up bench's fast ramp is to show, is
# represented by the copy with VBP held at VDD, which keeps the core's PMOS
# mirror off. That copy still meets iq_total, which is why the guard exists.
@pytest.mark.parametrize("case", [
    pytest.param("removed", marks=pytest.mark.xfail(
        reason="the DC operating point of the copy is the running core, so ns_prediction passes it")),
    pytest.param("removed, with a nodeset of the dead state", marks=pytest.mark.xfail(
        reason="ngspice leaves the nodeset for the running core, so ns_prediction passes it")),
    "removed, with VBP held at VDD"])
def test_the_dead_core_guard_fails_a_core_without_its_start_up(tmp_path, case):
    sized_table()
    cells = without_start_up(tmp_path / "copy", held=case.endswith("VDD"))
    if "nodeset" in case:
        cells.append(CASES / "dead_core_nodeset.sp")
    figures = run_bench(ROOT / "benches" / "op.sp", cells, tmp_path / "dead")
    error = post_op(tmp_path / "dead")
    print("start-up stack %s: v(xdut.ns) %.3f mV, ns_error_pct %+.2f%%, iq_ua %.3f" % (
        case, figures["vns_mv"], error, figures["iq_ua"]))
    assert error < -90
