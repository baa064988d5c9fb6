# gm/ID check tests
import math
import shutil

import numpy as np
import pytest

from troic import cli, fit, spice
from troic.checks import gmid
from troic.device import TableError, read_table


def point(error, key="a", refused=""):
    # Make a judged point with a given relative error of the prediction.
    made = gmid.Point("sg13_lv_nmos", "mos_tt", key, 1e-6, 1.0, refused=refused)
    made.simulated = 20.0
    made.predicted = 20.0 * (1 + error)
    return made


# Limit and worst point

@pytest.mark.parametrize("error", [0.099, -0.099])
def test_an_error_just_inside_the_limit_passes(error):
    assert gmid.judge([point(0.0, "b"), point(error)]).passed


@pytest.mark.parametrize("error", [0.101, -0.101])
def test_an_error_just_past_the_limit_fails(error):
    verdict = gmid.judge([point(0.0, "b"), point(error)])
    assert not verdict.passed
    assert [miss.case for miss in verdict.misses] == ["a"]


def test_the_worst_point_is_picked_in_either_order():
    first, second = point(0.05, "small"), point(-0.08, "large")
    assert gmid.judge([first, second]).worst.case == "large"
    assert gmid.judge([second, first]).worst.case == "large"


def test_a_refused_point_is_reported_not_judged():
    verdict = gmid.judge([point(0.02), point(math.nan, "gone", refused="outside the sweep")])
    assert verdict.passed
    assert [item.case for item in verdict.refused] == ["gone"]


def test_a_check_without_a_simulated_point_fails():
    with pytest.raises(gmid.CheckError, match="no point"):
        gmid.judge([point(0.0, refused="outside the sweep")])


def test_a_point_without_a_figure_fails():
    broken = point(0.0)
    broken.simulated = math.nan
    with pytest.raises(gmid.CheckError, match="no valid gm/ID"):
        gmid.judge([point(0.0, "b"), broken])


# Tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        gmid.run_check(tmp_path, corners=["mos_tt"])


def test_a_garbled_table_fails(tables, tmp_path):
    for device in fit.DEVICES:
        source = fit.table_path(tables, device, "mos_tt", 27)
        target = fit.table_path(tmp_path, device, "mos_tt", 27)
        target.parent.mkdir(parents=True)
        target.write_text(source.read_text()[:1000])
        shutil.copyfile(fit.arrays_path(source), fit.arrays_path(target))
    with pytest.raises(TableError):
        gmid.run_check(tmp_path, corners=["mos_tt"])


def test_the_command_fails_on_a_missing_table(tmp_path, capsys):
    assert cli.main(["check", "gmid", "--build", str(tmp_path), "--corner", "mos_tt"]) == 1
    assert "no lookup table" in capsys.readouterr().err


# Biasing

def test_a_bias_that_never_settles_fails(tables, tmp_path, monkeypatch):
    table = gmid.Device.load("sg13_lv_nmos", "mos_tt", 27, tables)
    points = gmid.size_points(table, "sg13_lv_nmos", "mos_tt")[:3]
    # Return half of each requested current whatever the gate voltage.
    currents = {"ids_%d" % (k + 1): np.array([p.size.id / 2]) for k, p in enumerate(points)}
    gms = {"gm_%d" % (k + 1): np.array([p.size.id * 20]) for k, p in enumerate(points)}
    monkeypatch.setattr(spice, "run", lambda deck, folder, rows=None: {**currents, **gms})
    with pytest.raises(gmid.CheckError, match="did not settle within 8 bias steps"):
        gmid.simulate("sg13_lv_nmos", "mos_tt", points, tmp_path)


def test_a_device_without_current_fails(tables, tmp_path, monkeypatch):
    table = gmid.Device.load("sg13_lv_pmos", "mos_tt", 27, tables)
    points = gmid.size_points(table, "sg13_lv_pmos", "mos_tt")[:2]
    monkeypatch.setattr(spice, "run", lambda deck, folder, rows=None: {
        "ids_1": np.array([1e-6]), "gm_1": np.array([2e-5]), "ids_2": np.array([0.0]), "gm_2": np.array([0.0])})
    with pytest.raises(gmid.CheckError, match="carries no current"):
        gmid.simulate("sg13_lv_pmos", "mos_tt", points, tmp_path)


def test_the_bias_holds_the_requested_current(tables, tmp_path):
    # Bias a few points, then read them once more in ngspice at the final gates.
    table = gmid.Device.load("sg13_lv_nmos", "mos_ss", 27, tables)
    points = gmid.size_points(table, "sg13_lv_nmos", "mos_ss")[::40]
    gmid.simulate("sg13_lv_nmos", "mos_ss", points, tmp_path / "bias")
    vectors = spice.run(gmid.bias_deck("sg13_lv_nmos", "mos_ss", points, [p.gate for p in points]),
                        tmp_path / "again", rows=1)
    for index, item in enumerate(points, 1):
        assert vectors["ids_%d" % index][0] == pytest.approx(item.size.id, rel=2e-3)
        assert vectors["gm_%d" % index][0] / vectors["ids_%d" % index][0] == pytest.approx(item.simulated, rel=1e-2)


# Whole check

def test_the_check_passes_on_the_fitted_tables(tables, capsys):
    verdict, points = gmid.run_check(tables, corners=["mos_tt"])
    gmid.report(verdict, points)
    output = capsys.readouterr().out
    assert verdict.passed
    assert len(points) == len(fit.DEVICES) * len(fit.LENGTHS) * len(gmid.CHECK_IC) * len(gmid.CASES)
    assert "check gmid: PASS" in output


def test_the_check_fails_on_a_table_whose_n_is_halved(tables, tmp_path, capsys):
    # Halve n in the tt table, which doubles the predicted weak-inversion gm/ID.
    for device in fit.DEVICES:
        table = read_table(fit.table_path(tables, device, "mos_tt", 27))
        table["fit"]["n"] = (np.array(table["fit"]["n"]) / 2).tolist()
        fit.write_table(table, fit.table_path(tmp_path, device, "mos_tt", 27))
    assert cli.main(["check", "gmid", "--build", str(tmp_path), "--corner", "mos_tt"]) == 1
    assert "check gmid: FAIL" in capsys.readouterr().out
