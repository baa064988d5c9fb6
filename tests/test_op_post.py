# op bench post script tests
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "op_post.py"
CONFIGURATION = ROOT / "signoff" / "bb_buffer.toml"


def run(tmp_path, log, predicted, corner="tt", temp="27", vdd="1.2", environment=None):
    # Run the post script in a project folder of its own with one run folder.
    project = tmp_path / "project"
    folder = project / "run"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    if predicted is not None:
        table = project / "build" / "size" / "bb_buffer.json"
        table.parent.mkdir(parents=True)
        table.write_text(predicted if isinstance(predicted, str) else json.dumps(predicted))
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    values.update(environment or {})
    values = {key: value for key, value in values.items() if value is not None}
    print("op_post: %s, %s °C, %s V, log %r" % (corner, temp, vdd, log), flush=True)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=project, capture_output=True, text=True,
                          env=dict({key: item for key, item in os.environ.items() if not key.startswith("SIGNOFF")},
                                   **values))


def point(corner, temp, vdd, vns):
    # One predicted point as `troic size` writes it, with the core current beside VNS.
    return {"corner": corner, "temp": temp, "vdd": vdd, "ib": vns / 174e3, "nodes": {"IB": vns / 174e3, "VNS": vns}}


PREDICTED = {"predicted": [point("tt", 27.0, 1.2, 44.0e-3), point("ff", 85.0, 1.2, 55.0e-3)],
             "predicted_stretch": [point("tt", 27.0, 1.0, 40.0e-3)]}


def figure(result):
    # Read the one printed figure.
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("ns_error_pct = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    value = float(lines[0].split("=")[1])
    print("op_post: ns_error_pct = %.4f" % value, flush=True)
    return value


def row_limits():
    # The limits of the row ns_prediction in the sign-off configuration.
    rows = [row for row in tomllib.loads(CONFIGURATION.read_text())["spec"] if row["name"] == "ns_prediction"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "op.ns_error_pct"
    return rows[0]["min"], rows[0]["max"]


# Hand-worked errors

def test_error_above_the_prediction(tmp_path):
    # 55 mV against 44 mV is 25% high.
    result = run(tmp_path, "iq_ua = 9.6\nvns_mv = 5.5000e+01\n", PREDICTED)
    assert figure(result) == pytest.approx(25.0, abs=1e-3)


def test_error_below_the_prediction(tmp_path):
    # 41.25 mV against 55 mV is 25% low.
    result = run(tmp_path, "vns_mv = 41.25\n", PREDICTED, corner="ff", temp="85")
    assert figure(result) == pytest.approx(-25.0, abs=1e-3)


def test_the_stretch_supply_takes_its_own_prediction(tmp_path):
    result = run(tmp_path, "vns_mv = 40\n", PREDICTED, vdd="1.0")
    assert figure(result) == pytest.approx(0.0, abs=1e-3)


def test_a_dead_core_reads_near_minus_one_hundred_percent(tmp_path):
    # 0.44 mV against 44 mV is -99%.
    result = run(tmp_path, "vns_mv = 4.4e-01\n", PREDICTED)
    assert figure(result) == pytest.approx(-99.0, abs=1e-3)


# Just past and just inside the row's limits

@pytest.mark.parametrize("measured, expected, inside", [
    (52.81, 20.0227, False), (52.79, 19.9773, True), (35.19, -20.0227, False), (35.21, -19.9773, True)])
def test_the_row_fails_just_past_twenty_percent(tmp_path, measured, expected, inside):
    low, high = row_limits()
    value = figure(run(tmp_path, "vns_mv = %g\n" % measured, PREDICTED))
    assert value == pytest.approx(expected, abs=1e-3)
    assert (low <= value <= high) is inside


# Refusals

@pytest.mark.parametrize("log", ["iq_ua = 9.6\n", "vns_mv = 44\nvns_mv = 45\n", "vns_mv = lots\n",
                                 "vns_mv = 4.4.1\n", "vns_mv = nan\n", "ib_na = 250\n"])
def test_a_log_without_one_readable_voltage_fails(tmp_path, log):
    result = run(tmp_path, log, PREDICTED)
    assert result.returncode != 0
    assert "ns_error_pct" not in result.stdout


def test_a_missing_log_fails(tmp_path):
    result = run(tmp_path, None, PREDICTED)
    assert result.returncode != 0 and "missing" in result.stderr


def test_a_missing_device_table_fails(tmp_path):
    result = run(tmp_path, "vns_mv = 44\n", None)
    assert result.returncode != 0 and "missing" in result.stderr


def test_a_garbled_device_table_fails(tmp_path):
    result = run(tmp_path, "vns_mv = 44\n", '{"predicted": [')
    assert result.returncode != 0 and "cannot be read" in result.stderr


def test_a_point_without_prediction_fails(tmp_path):
    result = run(tmp_path, "vns_mv = 44\n", PREDICTED, corner="ss", temp="-40")
    assert result.returncode != 0 and "no prediction" in result.stderr


def test_a_device_table_without_vns_fails(tmp_path):
    # A table written before VNS was predicted holds IB alone.
    old = {"predicted": [{"corner": "tt", "temp": 27.0, "vdd": 1.2, "ib": 253e-9, "nodes": {"IB": 253e-9}}]}
    result = run(tmp_path, "vns_mv = 44\n", old)
    assert result.returncode != 0 and "no positive VNS" in result.stderr


def test_a_run_without_its_environment_fails(tmp_path):
    result = run(tmp_path, "vns_mv = 44\n", PREDICTED, environment={"SIGNOFF_TEMP": None})
    assert result.returncode != 0
