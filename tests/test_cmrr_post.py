# cmrr bench post script tests
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cmrr_post.py"
HEADER = "common cmrr_1k cmrr_1hz differential_1k_db common_mode_1k_db"
COMMON = (0.1, 0.3, 0.6, 0.9, 1.1)


def table(rejections, common=COMMON, header=HEADER):
    # A table as the deck writes it, with the other columns filled in.
    lines = [header] + ["%.10e %.10e %.10e 6.0e+01 %.10e" % (mode, value, value + 0.5, 60.0 - value)
                        for mode, value in zip(common, rejections)]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, vdd="1.2", environment=None):
    # Run the post script on one run folder.
    folder = tmp_path / "run"
    folder.mkdir()
    if text is not None:
        (folder / "cmrr_table.txt").write_text(text)
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    values.update(environment or {})
    base = {key: item for key, item in os.environ.items() if not key.startswith("SIGNOFF")}
    print("cmrr_post: table %r" % text, flush=True)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(base, **{key: value for key, value in values.items() if value is not None}))


def figures(result):
    # Read the two printed figures.
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(values) == ["cmrr_min_cm_v", "cmrr_min_db"], result.stdout
    print("cmrr_post: %s" % values, flush=True)
    return float(values["cmrr_min_db"]), float(values["cmrr_min_cm_v"])


# The least over the common modes

@pytest.mark.parametrize("rejections, expected", [
    ((106.0, 95.3, 59.2, 93.9, 94.4), (59.2, 0.6)),
    ((59.2, 95.3, 106.0, 93.9, 94.4), (59.2, 0.1)),
    ((106.0, 95.3, 94.4, 93.9, 59.2), (59.2, 1.1)),
    ((94.4, 93.9, 106.0, 59.3, 59.2), (59.2, 1.1)),
    ((94.4, 93.9, 106.0, 59.2, 59.3), (59.2, 0.9))])
def test_the_least_rejection_and_its_common_mode(tmp_path, rejections, expected):
    assert figures(run(tmp_path, table(rejections))) == pytest.approx(expected, abs=1e-4)


def test_equal_least_rejections_give_the_lower_common_mode(tmp_path):
    assert figures(run(tmp_path, table((80.0, 70.0, 90.0, 70.0, 80.0)))) == pytest.approx((70.0, 0.3), abs=1e-4)


def test_a_lower_supply_takes_its_own_common_modes(tmp_path):
    common = [1.0 * share for share in (1 / 12, 1 / 4, 1 / 2, 3 / 4, 11 / 12)]
    result = run(tmp_path, table((80.0, 70.0, 60.0, 70.0, 80.0), common=common), vdd="1.0")
    assert figures(result) == pytest.approx((60.0, 0.5), abs=1e-4)


# Just past and just inside the common-mode tolerance of 1 uV

@pytest.mark.parametrize("shift, inside", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_a_common_mode_off_the_deck_fails(tmp_path, shift, inside):
    common = list(COMMON)
    common[3] += shift
    result = run(tmp_path, table((80.0, 70.0, 60.0, 70.0, 80.0), common=common))
    assert (result.returncode == 0) is inside, result.stderr
    if not inside:
        assert "common modes" in result.stderr and result.stdout == ""


# Refusals

@pytest.mark.parametrize("text", [
    "",
    table((80.0, 70.0, 60.0, 70.0, 80.0), header="common cmrr_1k cmrr_1hz"),
    table((80.0, 70.0, 60.0, 70.0)),
    table((80.0, 70.0, 60.0, 70.0, 80.0, 90.0), common=COMMON + (1.15,)),
    table((80.0, 70.0, 60.0, 70.0, 80.0)).replace("7.0000000000e+01", "seventy", 1),
    table((80.0, 70.0, 60.0, 70.0, 80.0)).replace("7.0000000000e+01", "nan", 1),
    table((80.0, 70.0, 60.0, 70.0, 80.0)).replace(" 6.0e+01", "", 1),
    table((80.0, 70.0, 60.0, 70.0, 80.0), common=(0.3, 0.1, 0.6, 0.9, 1.1))])
def test_a_garbled_table_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_missing_table_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode != 0 and "missing" in result.stderr


@pytest.mark.parametrize("environment", [{"SIGNOFF_DIR": None}, {"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "twelve"}])
def test_a_run_without_its_environment_fails(tmp_path, environment):
    result = run(tmp_path, table((80.0, 70.0, 60.0, 70.0, 80.0)), environment=environment)
    assert result.returncode != 0
