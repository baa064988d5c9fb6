# Device fit tests
import json
import math

import numpy as np
import pytest

import troic
from troic import cli, ekv, fit, spice
from troic.checks import gmid

ARGUMENTS = ["fit", "--device", "sg13_lv_nmos", "--corner", "mos_tt", "--temp", "27"]


def synthetic_sweep(n, specific, offset, temp):
    # Make an ideal charge-based EKV sweep with λc = 0 and its exact gm: with
    # the normalized charge q, IC = q² + q, VG = offset + n·UT·(2q + ln q) and
    # gm·n·UT/ID = 1/(1 + q), which is 2/(1 + sqrt(1 + 4·IC)).
    ut = ekv.thermal_voltage(temp)
    charge = np.logspace(-4, 2, 400)
    gate = offset + n * ut * (2 * charge + np.log(charge))
    current = specific * (charge ** 2 + charge)
    return gate, current, current / (1 + charge) / (n * ut)


# Fit of ideal data

def test_fit_recovers_an_ideal_ekv_device():
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    result = fit.fit_sweep(gate, current, gm, 27)
    assert result["n"] == pytest.approx(1.3, rel=1e-3)
    assert result["is"] == pytest.approx(2e-7, rel=1e-3)
    assert result["lambda_c"] < 1e-3
    assert result["max_error"] < 1e-3
    # Work out VT0 at IC = ln²2: q = (sqrt(1 + 4·0.48045) - 1)/2 = 0.35460.
    charge = (math.sqrt(1 + 4 * math.log(2) ** 2) - 1) / 2
    expected = 0.35 + 1.3 * ekv.thermal_voltage(27) * (2 * charge + math.log(charge))
    assert result["vt0"] == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("lambda_c", [0.05, 0.3])
def test_fit_recovers_a_velocity_saturation_term(lambda_c):
    # Take gm/ID from the model itself, so only the fit's start on λc = 0 stands between it and the answer.
    ut = ekv.thermal_voltage(27)
    ic = np.logspace(-3, 2, 300)
    current = 2e-7 * ic
    gm = current * ekv.normalized_gm(ic, lambda_c) / (1.3 * ut)
    gate = 0.2 + 1.3 * ut * np.log(ic)
    result = fit.fit_sweep(gate, current, gm, 27)
    assert result["n"] == pytest.approx(1.3, rel=1e-6)
    assert result["is"] == pytest.approx(2e-7, rel=1e-6)
    assert result["lambda_c"] == pytest.approx(lambda_c, rel=1e-5)


def test_sweeps_fitted_together_match_each_fitted_alone():
    first = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    second = synthetic_sweep(n=1.15, specific=5e-6, offset=0.2, temp=27)
    alone = [fit.fit_sweep(*sweep, 27) for sweep in (first, second)]
    # Interpolate the second sweep onto the first's gate grid, as one deck sweeps one gate grid
    gate = first[0]
    currents = [first[1], np.interp(gate, second[0], second[1])]
    gms = [first[2], np.interp(gate, second[0], second[2])]
    for order in ((0, 1), (1, 0)):
        together = fit.fit_sweeps(gate, [currents[k] for k in order], [gms[k] for k in order], 27)
        result = dict(zip(order, together))
        assert result[0]["is"] == pytest.approx(alone[0]["is"], rel=1e-9)
        assert result[0]["n"] == pytest.approx(alone[0]["n"], rel=1e-9)
        assert result[1]["is"] == pytest.approx(5e-6, rel=2e-3)
        assert result[1]["n"] == pytest.approx(1.15, rel=2e-3)


def test_a_sweep_that_fails_is_named_by_its_place():
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    with pytest.raises(fit.SweepError, match="carries current") as failure:
        fit.fit_sweeps(gate, [current, np.zeros_like(current)], [gm, np.zeros_like(gm)], 27)
    assert failure.value.index == 1


def test_a_fit_that_runs_out_of_steps_fails(monkeypatch):
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    monkeypatch.setattr(fit, "STEP_LIMIT", 2)
    with pytest.raises(fit.FitError, match="did not converge in 2 steps"):
        fit.fit_sweep(gate, current, gm, 27)


def test_a_fit_whose_residuals_are_no_number_fails(monkeypatch):
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    model = fit.log_gm_model

    def broken(*arguments):
        residuals, jacobian = model(*arguments)
        return residuals * np.nan, jacobian

    monkeypatch.setattr(fit, "log_gm_model", broken)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_sweep(gate, current, gm, 27)


def test_a_velocity_term_never_goes_below_its_bound():
    # Ideal data with λc = 0 put the optimum on the bound; the fit must end on or just inside it
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    assert 0.0 <= fit.fit_sweep(gate, current, gm, 27)["lambda_c"] < 1e-6


def test_a_parameter_that_no_residual_depends_on_stays_where_it_started(monkeypatch):
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    model = fit.log_gm_model

    def without_slope(parameters, *arguments):
        # Fix n at its true value inside the model, so that the fitted n has no effect
        fixed = parameters.copy()
        fixed[:, 0] = 1.3
        residuals, jacobian = model(fixed, *arguments)
        jacobian[..., 0] = 0.0
        return residuals, jacobian

    monkeypatch.setattr(fit, "log_gm_model", without_slope)
    start = fit.fit_sweep(gate, current, gm, 27)
    plateau = 1.0 / (ekv.thermal_voltage(27) * np.max(gm / current))
    assert start["n"] == pytest.approx(plateau, rel=1e-12)
    assert start["is"] == pytest.approx(2e-7, rel=1e-3)


def test_fit_refuses_a_sweep_without_current():
    gate = fit.sweep_points(fit.GATE_SWEEP)
    with pytest.raises(fit.FitError, match="carries current"):
        fit.fit_sweep(gate, np.zeros_like(gate), np.zeros_like(gate), 27)


def test_fit_refuses_a_sweep_that_stays_in_weak_inversion():
    gate, current, gm = synthetic_sweep(n=1.3, specific=2e-7, offset=0.35, temp=27)
    weak = current < 1e-3 * 2e-7
    with pytest.raises(fit.FitError, match="never leaves weak inversion"):
        fit.fit_sweep(gate[weak], current[weak], gm[weak], 27)


# Requests and errors

@pytest.mark.parametrize("device, corner, temp, message", [
    ("nokit", "mos_tt", 27, "unknown device"),
    ("sg13_lv_nmos", "mos_xx", 27, "unknown corner"),
    ("sg13_lv_nmos", "mos_tt", -55.1, "outside -55 to 150"),
    ("sg13_lv_nmos", "mos_tt", 150.1, "outside -55 to 150"),
    ("sg13_lv_nmos", "mos_tt", "warm", "not a number"),
    ("sg13_lv_nmos", "mos_tt", float("nan"), "outside"),
])
def test_request_is_refused(device, corner, temp, message):
    with pytest.raises(fit.FitError, match=message):
        fit.check_request(device, corner, temp)


def test_temperature_range_ends_are_taken():
    assert fit.check_request("sg13_lv_pmos", "mos_ff", -55) == -55.0
    assert fit.check_request("sg13_lv_pmos", "mos_ff", 150) == 150.0


def no_table(build):
    # Return True when the build folder holds no table.
    return not list((build / "lut").glob("*/*.json")) if (build / "lut").exists() else True


@pytest.mark.parametrize("change", ["nokit", "corner", "temperature"])
def test_command_refuses_bad_input_without_a_table(tmp_path, capsys, change):
    arguments = list(ARGUMENTS) + ["--build", str(tmp_path)]
    index = {"nokit": 2, "corner": 4, "temperature": 6}[change]
    arguments[index] = {"nokit": "nokit", "corner": "mos_xx", "temperature": "200"}[change]
    assert cli.main(arguments) == 1
    assert "troic: error" in capsys.readouterr().err
    assert no_table(tmp_path)


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_command_refuses_jobs_under_one(tmp_path, capsys, jobs):
    assert cli.main(ARGUMENTS + ["--build", str(tmp_path), "--jobs", jobs]) == 1
    assert "--jobs takes 1 or more processes" in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


def test_command_needs_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(ARGUMENTS + ["--build", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert no_table(tmp_path)


def test_command_needs_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(ARGUMENTS + ["--build", str(tmp_path)]) == 1
    assert "not complete" in capsys.readouterr().err
    assert no_table(tmp_path)


def test_a_failed_run_writes_no_table(tmp_path, monkeypatch):
    # Break the drain deck, so the gate sweeps pass and the last run fails.
    # Sweep two lengths and two finger widths only; the full grid is fitted once, by `make fit`.
    monkeypatch.setattr(fit, "LENGTHS", (1.0, 2.0))
    monkeypatch.setattr(fit, "FINGER_WIDTHS", (1.0, 2.0))
    monkeypatch.setattr(fit, "drain_deck", lambda *arguments: "* broken\nxm1 d g 0 0 nokit_nmos\n.end\n")
    with pytest.raises(spice.SpiceError):
        fit.fit_table(tmp_path, "sg13_lv_nmos", "mos_tt", 27.0)
    assert no_table(tmp_path)


@pytest.mark.parametrize("digits", [5, 6])
def test_significant_digits_match_the_text_of_the_same_digits(digits):
    values = np.array([0.0, 1.234567891e-13, -4.4444449e-3, 9.9999951, 0.15, 3.14159265e5, 2.5e-20])
    expected = [float("%.*g" % (digits, value)) for value in values]
    assert fit.significant(values, digits).tolist() == pytest.approx(expected, rel=1e-15, abs=0)


def test_a_table_is_replaced_whole(tmp_path):
    path = tmp_path / "lut" / "sg13_lv_nmos" / "mos_tt_27.json"
    fit.write_table({"old": 1, "sweep": {"ids": np.ones(3)}}, path)
    with pytest.raises(TypeError):
        fit.write_table({"new": object(), "sweep": {"ids": np.zeros(3)}}, path)
    assert json.loads(path.read_text()) == {"old": 1, "arrays": "mos_tt_27.npz"}
    assert np.array_equal(np.load(fit.arrays_path(path))["sweep_ids"], np.ones(3))
    assert sorted(item.name for item in path.parent.iterdir()) == ["mos_tt_27.json", "mos_tt_27.npz"]


# Fitted tables

def test_tables_hold_every_grid_point(tables):
    device = troic.Device.load("sg13_lv_nmos", "mos_tt", 27, tables)
    assert device.parameters["n"].shape == (len(fit.LENGTHS), len(fit.FINGER_WIDTHS))
    assert json.loads(fit.table_path(tables, "sg13_lv_nmos", "mos_tt", 27).read_text())["written_by"].startswith(
        "troic fit --device sg13_lv_nmos")


@pytest.mark.parametrize("device", list(fit.DEVICES))
def test_slope_factor_against_the_weak_inversion_slope(tables, device):
    # Work out n as a hand calculation does, from two points of the raw sweep
    # at L = 1 um and a 1 um finger: n = ΔVG / (UT·ln(I2/I1)) between
    # IC ≈ 0.002 and 0.01, where gm·n·UT/ID is above 0.99.
    table = troic.Device.load(device, "mos_tt", 27, tables)
    i, j = fit.LENGTHS.index(1.0), fit.FINGER_WIDTHS.index(1.0)
    currents = table.sweep_ids[0, i, j]
    specific = table.parameters["is_square"][i, j]
    first = int(np.argmax(currents >= 0.002 * specific))
    second = int(np.argmax(currents >= 0.01 * specific))
    gate = table.gate
    hand = (gate[second] - gate[first]) / (ekv.thermal_voltage(27) * math.log(currents[second] / currents[first]))
    print("%s: n from the slope %.4f, fitted %.4f" % (device, hand, table.parameters["n"][i, j]))
    assert table.parameters["n"][i, j] == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("corner", fit.CORNERS)
@pytest.mark.parametrize("device", list(fit.DEVICES))
def test_body_effect_against_ngspice(tables, tmp_path, device, corner):
    # Predict |VGS| at VSB = 0.5 V, between the swept 0.3 and 0.6 V, and bias
    # the same devices in ngspice at that VSB. L = 0.3 um lies between grid
    # lengths. The long-channel formula VG = VT0 + n·(VS + VP) is printed for
    # comparison and not judged.
    table = troic.Device.load(device, corner, 27, tables)
    points = []
    for length in (0.3e-6, 1e-6, 4e-6):
        for ic in (0.1, 1.0, 10.0):
            size = table.width_for(ic, ic * table.is_square(length) * 2e-6 / length, length, finger_width=1e-6)
            point = gmid.Point(device, corner, "VSB 0.5 V", length, ic, size=size)
            point.start = table.vgs(size.ic, length, 0.5)
            points.append(point)
    gmid.simulate(device, corner, points, tmp_path, source_bulk=0.5)
    errors = [point.start - point.gate for point in points]
    formula = [table.threshold(p.l) + table.slope(p.l) * (0.5 + float(ekv.pinch_off_voltage(p.size.ic, 27))) - 0.5
               - p.gate for p in points]
    print("%s %s at VSB = 0.5 V: vgs error %+.1f to %+.1f mV, formula error %+.1f to %+.1f mV"
          % (device, corner, 1e3 * min(errors), 1e3 * max(errors), 1e3 * min(formula), 1e3 * max(formula)))
    assert max(abs(error) for error in errors) <= 0.010
