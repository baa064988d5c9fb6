# psrr bench command tests
#
# Holds benches/psrr.py to hand-made predictions and figures, and runs it
# once as signoff does, on the committed netlists at tt, 27 °C.
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from troic.sizing import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "psrr.py"
CELLS = [ROOT / "cells" / ("%s.spice" % name) for name in ("bb_buffer",) + tuple(cells.members())]
# The corner of signoff's header at tt, 27 °C, with its solver
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
          ".option klu", ".temp 27", ".param vdd=1.2", ".param rload=100e3", ".param cload=10e-12"]


def load_bench():
    # Import the command's script as a module.
    specification = importlib.util.spec_from_file_location("psrr_bench", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


psrr = load_bench()


def point(corner, temp, vdd, start, end):
    # One predicted point with the hand-over as `troic size` writes it.
    return {"corner": corner, "temp": temp, "vdd": vdd,
            "common": {"cm_start_v": start, "cm_switch_v": (start + end) / 2, "cm_end_v": end}}


PREDICTED = {"predicted": [point("tt", 27.0, 1.2, 0.511, 0.649), point("ff", 85.0, 1.2, 0.493, 0.660)],
             "predicted_stretch": [point("tt", 27.0, 1.0, 0.430, 0.545)]}


def write_table(tmp_path, data):
    # Write a device table, or text standing for a garbled one.
    path = tmp_path / "bb_buffer.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def ends(tmp_path, data, corner="tt", temp=27.0, vdd=1.2):
    # The predicted ends of one point of a device table.
    print("psrr: ends of %s, %g °C, %g V" % (corner, temp, vdd), flush=True)
    return psrr.predicted_ends(write_table(tmp_path, data), corner, temp, vdd)


# Predicted ends

@pytest.mark.parametrize("corner, temp, vdd, expected", [
    ("tt", 27.0, 1.2, (0.511, 0.649)), ("ff", 85.0, 1.2, (0.493, 0.660)), ("tt", 27.0, 1.0, (0.430, 0.545))])
def test_each_point_takes_its_own_ends(tmp_path, corner, temp, vdd, expected):
    assert ends(tmp_path, PREDICTED, corner, temp, vdd) == expected


def test_ends_just_inside_the_supply_pass(tmp_path):
    assert ends(tmp_path, {"predicted": [point("tt", 27.0, 1.2, 1e-6, 1.2 - 1e-6)]}) == (1e-6, 1.2 - 1e-6)


@pytest.mark.parametrize("start, end", [(0.0, 0.649), (-1e-6, 0.649), (0.511, 1.2), (0.511, 1.2 + 1e-6),
                                        (0.6, 0.6), (0.649, 0.511)])
def test_ends_out_of_order_or_past_a_rail_fail(tmp_path, start, end):
    with pytest.raises(psrr.BenchError, match="does not lie in order"):
        ends(tmp_path, {"predicted": [point("tt", 27.0, 1.2, start, end)]})


def test_a_missing_device_table_fails(tmp_path):
    with pytest.raises(psrr.BenchError, match="missing"):
        psrr.predicted_ends(tmp_path / "bb_buffer.json", "tt", 27.0, 1.2)


@pytest.mark.parametrize("text", ['{"predicted": [', '[1, 2]', '{"predicted": [{"corner": "tt"}]}',
                                  '{"predicted": [{"corner": "tt", "temp": "27", "vdd": 1.2}]}'])
def test_a_garbled_device_table_fails(tmp_path, text):
    with pytest.raises(psrr.BenchError, match="cannot be read|garbled"):
        ends(tmp_path, text)


def test_a_point_without_prediction_fails(tmp_path):
    with pytest.raises(psrr.BenchError, match="no prediction"):
        ends(tmp_path, PREDICTED, corner="ss", temp=-40.0)


@pytest.mark.parametrize("common", [None, {"cm_switch_v": 0.58}, {"cm_start_v": 0.511},
                                    {"cm_start_v": "0.511", "cm_end_v": 0.649},
                                    {"cm_start_v": 0.511, "cm_end_v": float("nan")}, [0.511, 0.649]])
def test_a_point_without_both_ends_fails(tmp_path, common):
    # A table written before the hand-over was predicted holds none of it.
    data = {"predicted": [{"corner": "tt", "temp": 27.0, "vdd": 1.2}]}
    if common is not None:
        data["predicted"][0]["common"] = common
    with pytest.raises(psrr.BenchError, match="no cm_start_v and cm_end_v"):
        ends(tmp_path, json.dumps(data))


# Worst of the three common modes

def figures(vdd, vss):
    # Figures of one run, in the order mid-supply, start and end of the hand-over.
    values = {}
    for supply, triple in (("vdd", vdd), ("vss", vss)):
        for place, value in zip(psrr.PLACES, triple):
            values[psrr.figure_name(supply, place)] = value
    return values


@pytest.mark.parametrize("vdd, vss, expected", [
    ((61.8, 46.6, 64.4), (67.8, 57.4, 69.7), (46.6, 57.4)),
    ((46.6, 61.8, 64.4), (69.7, 67.8, 57.4), (46.6, 57.4)),
    ((64.4, 61.8, 46.6), (57.4, 69.7, 67.8), (46.6, 57.4)),
    ((46.6, 46.7, 46.8), (57.5, 57.4, 57.6), (46.6, 57.4))])
def test_the_worst_is_the_least_of_each_supply(vdd, vss, expected):
    worst = psrr.worst(figures(vdd, vss))
    print("psrr: worst of %s and %s is %s" % (vdd, vss, worst))
    assert (worst["vdd_worst_1k_db"], worst["vss_worst_1k_db"]) == expected


@pytest.mark.parametrize("name", ["vdd_1k_db", "vdd_start_1k_db", "vss_end_1k_db"])
def test_a_missing_figure_fails_the_worst(name):
    values = figures((61.8, 46.6, 64.4), (67.8, 57.4, 69.7))
    del values[name]
    with pytest.raises(psrr.BenchError, match=name):
        psrr.worst(values)


# The command as signoff runs it

def project(tmp_path, prediction):
    """A project folder with the bench's deck and a device table, and signoff's run files for tt, 27 °C."""
    folder = tmp_path / "project"
    (folder / "benches").mkdir(parents=True)
    shutil.copyfile(ROOT / "benches" / "psrr.sp", folder / "benches" / "psrr.sp")
    if prediction is not None:
        table = folder / "build" / "size" / "bb_buffer.json"
        table.parent.mkdir(parents=True)
        shutil.copyfile(prediction, table)
    run = folder / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt temp=27.0\n" + "\n".join(HEADER) + "\n")
    (run / "cells.spice").write_text("".join(".include %s\n" % path for path in CELLS))
    return folder


def run_command(folder, environment=None):
    # Run the command in its project folder with signoff's environment.
    run = folder / "run"
    values = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
              "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27.0",
              "SIGNOFF_VDD": "1.2"}
    values.update(environment or {})
    base = {key: item for key, item in os.environ.items() if not key.startswith("SIGNOFF")}
    base["PYTHONPATH"] = str(ROOT / "src")
    print("psrr: running the command in %s" % folder, flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True,
                            env=dict(base, **{key: value for key, value in values.items() if value is not None}))
    print(result.stdout + result.stderr, flush=True)
    return result


def printed(result):
    # The figures that a run printed, by name.
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_the_command_runs_the_deck_at_the_predicted_ends(tmp_path):
    # The stand-in ends are those that `troic check op` reads on the schematic at tt, 27 °C.
    folder = project(tmp_path, CASES / "handover_prediction.json")
    result = run_command(folder)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert sorted(values) == sorted(psrr.figure_name(supply, place) for supply in psrr.SUPPLIES
                                    for place in psrr.PLACES + ("worst_",))
    # Rows of the deck's table: mid-supply, then the start and the end of the hand-over
    table = np.genfromtxt(folder / "run" / "psrr_table.txt", names=True)
    assert table["common"] == pytest.approx([0.6, 0.511, 0.649], abs=1e-6)
    for supply in psrr.SUPPLIES:
        for place, row in zip(psrr.PLACES, table):
            assert values[psrr.figure_name(supply, place)] == pytest.approx(row[supply + "_1k"], abs=1e-3)
        assert values[supply + "_worst_1k_db"] == pytest.approx(min(table[supply + "_1k"]), abs=1e-3)
    # The ends differ by more than a few dB, so swapped ends would show
    assert abs(values["vdd_start_1k_db"] - values["vdd_end_1k_db"]) > 3


def test_the_command_fails_without_a_prediction(tmp_path):
    result = run_command(project(tmp_path, None))
    assert result.returncode != 0 and "missing" in result.stderr
    assert printed(result) == {}


@pytest.mark.parametrize("environment", [{"SIGNOFF_TEMP": None}, {"SIGNOFF_VDD": "1.2 V"},
                                         {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}])
def test_the_command_fails_without_its_environment(tmp_path, environment):
    result = run_command(project(tmp_path, CASES / "handover_prediction.json"), environment)
    assert result.returncode != 0
    assert printed(result) == {}


def test_the_command_fails_when_ngspice_fails(tmp_path):
    # A netlist without bb_buffer leaves the deck's instance undefined.
    folder = project(tmp_path, CASES / "handover_prediction.json")
    (folder / "run" / "cells.spice").write_text("* no cells\n")
    result = run_command(folder)
    assert result.returncode != 0 and "ngspice failed" in result.stderr
    assert printed(result) == {}
