# op bench post script tests
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "op_post.py"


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
        table.write_text(json.dumps(predicted))
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    values.update(environment or {})
    values = {key: value for key, value in values.items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=project, capture_output=True, text=True,
                          env=dict({key: item for key, item in os.environ.items() if not key.startswith("SIGNOFF")},
                                   **values))


PREDICTED = {"predicted": [{"corner": "tt", "temp": 27.0, "vdd": 1.2, "ib": 200e-9},
                           {"corner": "ff", "temp": 85.0, "vdd": 1.2, "ib": 400e-9}],
             "predicted_stretch": [{"corner": "tt", "temp": 27.0, "vdd": 1.0, "ib": 190e-9}]}


def figure(result):
    # Read the one printed figure.
    lines = [line for line in result.stdout.splitlines() if line.startswith("ib_error_pct = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return float(lines[0].split("=")[1])


def test_error_against_the_prediction(tmp_path):
    # 250 nA against 200 nA is 25% high; worked out as a hand calculation does.
    result = run(tmp_path, "iq_ua = 9.6\nib_na = 2.5000e+02\n", PREDICTED)
    assert result.returncode == 0, result.stderr
    assert figure(result) == pytest.approx(25.0, abs=1e-3)


def test_error_below_the_prediction(tmp_path):
    result = run(tmp_path, "ib_na = 300\n", PREDICTED, corner="ff", temp="85")
    assert figure(result) == pytest.approx(-25.0, abs=1e-3)


def test_the_stretch_supply_takes_its_own_prediction(tmp_path):
    result = run(tmp_path, "ib_na = 190\n", PREDICTED, vdd="1.0")
    assert figure(result) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("log", ["iq_ua = 9.6\n", "ib_na = 250\nib_na = 251\n", "ib_na = lots\n"])
def test_a_log_without_one_readable_core_current_fails(tmp_path, log):
    result = run(tmp_path, log, PREDICTED)
    assert result.returncode != 0
    assert "ib_error_pct" not in result.stdout


def test_a_missing_log_fails(tmp_path):
    result = run(tmp_path, None, PREDICTED)
    assert result.returncode != 0 and "missing" in result.stderr


def test_a_missing_device_table_fails(tmp_path):
    result = run(tmp_path, "ib_na = 250\n", None)
    assert result.returncode != 0 and "missing" in result.stderr


def test_a_point_without_prediction_fails(tmp_path):
    result = run(tmp_path, "ib_na = 250\n", PREDICTED, corner="ss", temp="-40")
    assert result.returncode != 0 and "no prediction" in result.stderr


def test_a_run_without_its_environment_fails(tmp_path):
    result = run(tmp_path, "ib_na = 250\n", PREDICTED, environment={"SIGNOFF_TEMP": None})
    assert result.returncode != 0
