# Distortion study tests
import math

import numpy as np
import pytest

from troic import cli, distortion, distortion_simulation, ekv

ROWS = [("mos", "weak"), ("mos", "strong"), ("diffpair", "weak"), ("diffpair", "strong"), ("degenerated", "weak")]


@pytest.fixture(scope="module")
def entries():
    return distortion.read_table(distortion.TABLE)


@pytest.fixture(scope="module")
def studies():
    return {row: distortion.study(distortion.transfer(*row)) for row in ROWS}


# Table A.2

@pytest.mark.parametrize("row", ROWS, ids=["-".join(row) for row in ROWS])
def test_every_recomputed_entry_holds_3_percent(entries, studies, row):
    rows = distortion.compare(studies[row], entries, *row)
    assert rows
    for item in rows:
        if item["entry"]["recomputed"]:
            print("%s %s %s %s: %.4f against %.4f" % (*row, item["figure"], item["form"], item["value"],
                                                      item["table"]))
            assert item["passed"], item


def test_the_recomputed_rows_cover_three_structures(entries):
    recomputed = {(entry["structure"], entry["region"]) for entry in entries if entry["recomputed"]}
    assert recomputed == {("mos", "weak"), ("diffpair", "weak"), ("diffpair", "strong"), ("degenerated", "weak")}


@pytest.mark.parametrize("error, passed", [(0.029, True), (-0.029, True), (0.031, False), (-0.031, False),
                                           (None, False), (float("nan"), False)])
def test_the_3_percent_limit(error, passed):
    assert distortion.within(error) is passed


def test_a_value_just_past_3_percent_misses(entries, studies):
    # Move one table value so that troic's figure lies 3.1% above it.
    moved = [dict(entry) for entry in entries]
    target = next(entry for entry in moved
                  if (entry["structure"], entry["figure"], entry["form"]) == ("diffpair", "x1db", "f")
                  and entry["region"] == "weak")
    target["value"] = studies[("diffpair", "weak")]["f"]["x1db"] / 1.031
    rows = distortion.compare(studies[("diffpair", "weak")], moved, "diffpair", "weak")
    misses = [row for row in rows if row["passed"] is False]
    assert [(row["figure"], row["form"]) for row in misses] == [("x1db", "f")]


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(distortion.DistortionError, match="missing"):
        distortion.read_table(tmp_path / "none.toml")


@pytest.mark.parametrize("text", [
    "[[entry]\nstructure = 'mos'",
    "[[entry]]\nstructure = 'mos'\nregion = 'weak'\nfigure = 'x1db'\nform = 'f'\nvalue = 0.685\nrecomputed = true\n",
    "[[entry]]\nstructure = 'mos'\nregion = 'weak'\nfigure = 'x1db'\nform = 'f'\nvalue = 'x'\nrecomputed = true\n"
    "reading = 'r'\n",
    "[[entry]]\nstructure = 'mos'\nregion = 'weak'\nfigure = 'x2db'\nform = 'f'\nvalue = 1.0\nrecomputed = true\n"
    "reading = 'r'\n",
    "[[entry]]\nstructure = 'mos'\nregion = 'weak'\nfigure = 'x1db'\nform = 'f'\nvalue = 1.0\nrecomputed = true\n"
    "reading = 'r'\ntimes = 'RIq'\n",
    "title = 'no entries'\n",
], ids=["syntax", "no reading", "value", "figure", "scale", "empty"])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(distortion.DistortionError):
        distortion.read_table(path)


def test_the_command_fails_on_a_missing_table(tmp_path, capsys):
    assert cli.main(["distort", "diffpair", "--table", str(tmp_path / "none.toml")]) == 1
    assert "missing" in capsys.readouterr().err


def test_the_command_prints_the_comparison(capsys):
    assert cli.main(["distort", "diffpair", "--region", "strong"]) == 0
    output = capsys.readouterr().out
    assert "6 of 6 recomputed entries within 3%: PASS" in output


def test_the_degenerated_pair_has_no_strong_region(capsys):
    assert cli.main(["distort", "degenerated", "--region", "strong"]) == 1
    assert "weak only" in capsys.readouterr().err


# Closed forms

def test_the_taylor_one_db_point_against_its_closed_form(studies):
    # Equation A.18: X−1dB = sqrt(1 − 10^(−1/20))·XIIP3 ≈ 0.330·XIIP3 for f1,3.
    for row in (("diffpair", "weak"), ("diffpair", "strong")):
        result = studies[row]["f13"]
        assert result["x1db"] == pytest.approx(math.sqrt(1 - 10 ** (-1 / 20)) * result["xiip3"], rel=2e-3)
    # Equation A.19: X+1dB = sqrt(10^(1/20) − 1)·XIIP3 ≈ 0.350·XIIP3 for an expanding f1,3.
    result = studies[("mos", "weak")]["f13"]
    assert result["sense"] == "expansion"
    assert result["x1db"] == pytest.approx(math.sqrt(10 ** (1 / 20) - 1) * result["xiip3"], rel=2e-3)


def test_the_intercept_against_the_taylor_coefficients(studies):
    # Equation A.17 in RMS terms: XIIP3 = sqrt((2/3)·|k1/k3|).
    for row in ROWS:
        item = distortion.transfer(*row)
        if item.k3:
            assert studies[row]["f13"]["xiip3"] == pytest.approx(math.sqrt(2 / 3 * abs(item.k1 / item.k3)),
                                                                 rel=2e-3)


def test_the_exponential_one_percent_point_over_all_harmonics(studies):
    # The second harmonic dominates: THD ≈ (X²/2)/(sqrt 2·X) = X/(2·sqrt 2), so 1% at X = 0.0283.
    assert studies[("mos", "weak")]["f"]["x1pct"] == pytest.approx(0.02 * math.sqrt(2), rel=0.01)
    assert studies[("mos", "weak")]["f"]["x1pct_odd"] > 10 * studies[("mos", "weak")]["f"]["x1pct"]


def test_the_degenerated_intercept_against_its_exact_coefficients():
    # With a = 2UT/(R·Iq): XIIP3 = sqrt(2·(1 + a)³/a) over nRIq.
    for riq in (50.0, 200.0, 1000.0):
        a = 2 / riq
        result = distortion.study(distortion.transfer("degenerated", "weak", riq))
        assert result["f"]["xiip3"] == pytest.approx(math.sqrt(2 * (1 + a) ** 3 / a), rel=5e-3)


def test_the_square_law_has_no_intercept_and_no_one_db_point(studies):
    result = studies[("mos", "strong")]
    assert result["f"]["xiip3"] is None and result["f"]["x1db"] is None
    assert result["f"]["x1pct_odd"] is None


# Measures

def test_the_scan_takes_the_first_of_two_crossings():
    # A bump that reaches 1.5 at X = 0.5 ± sqrt(0.05) gives the lower crossing.
    bump = lambda x: 2.0 - 10.0 * (x - 0.5) ** 2
    assert distortion.first_crossing(bump, 1.5) == pytest.approx(0.5 - math.sqrt(0.05), rel=1e-6)


def test_a_measure_past_its_target_at_the_start_fails():
    with pytest.raises(distortion.DistortionError, match="already"):
        distortion.first_crossing(lambda x: 5.0, 1.0)


def test_a_measure_that_never_reaches_its_target_gives_none():
    assert distortion.first_crossing(lambda x: 0.0, 1.0, limit=0.5) is None


def test_an_intercept_without_a_third_order_slope_fails():
    # |x|·x has IM3 growing with slope 2, never 3.
    with pytest.raises(distortion.DistortionError, match="slope of 3"):
        distortion.intercept(lambda x: x + 0.1 * np.abs(x) * x, 0.01)


def test_a_transfer_that_is_not_finite_fails():
    with pytest.raises(distortion.DistortionError, match="not finite"):
        distortion.gain(lambda x: np.where(np.asarray(x) > 0.1, np.nan, x), 0.1)


# Simulation

def square_law_bench():
    # A level-1 pair without body effect or channel-length modulation, n = 1.
    width, length, transconductance = 10e-6, 1e-6, 200e-6
    ut = ekv.thermal_voltage(27)
    specific = 2 * transconductance * width / length * ut ** 2
    ic = 10.0

    def device(name, drain, gate, source, bulk):
        return "%s %s %s %s %s square w=%g l=%g" % (name, drain, gate, source, source, width, length)

    return distortion_simulation.Bench(
        models=[".model square nmos level=1 vto=0.4 kp=%g gamma=0 lambda=0" % transconductance],
        device=device, gate=lambda vsb: 0.4 + 2 * ut * math.sqrt(ic), slope=1.0, ic=ic,
        current=ic * specific, label="level-1 square-law pair")


def test_a_square_law_pair_at_ic_10_gives_the_table_one_db_point(tmp_path):
    result = distortion_simulation.figures(square_law_bench(), "diffpair", "strong", tmp_path)
    print("square-law pair: X1dB %.4f" % result["x1db"])
    assert result["x1db"] == pytest.approx(0.738, rel=0.05)


def test_a_kit_pair_in_weak_inversion_follows_the_tanh(tables, tmp_path):
    bench = distortion_simulation.kit_bench("mos_tt", 0.01, 10e-6, tables)
    result = distortion_simulation.figures(bench, "diffpair", "weak", tmp_path)
    print("sg13_lv_nmos pair at IC = 0.01, L = 10 um: X1dB %.4f, XIIP3 %.4f" % (result["x1db"], result["xiip3"]))
    assert result["x1db"] == pytest.approx(0.504, rel=0.03)
    assert result["xiip3"] == pytest.approx(math.sqrt(2), rel=0.03)


def test_a_simulated_transfer_refuses_an_input_past_its_sweep(tmp_path):
    function = distortion_simulation.simulated_transfer(square_law_bench(), "diffpair", "strong", tmp_path)
    with pytest.raises(distortion.DistortionError, match="outside the swept"):
        function(np.array([distortion_simulation.REACH * 1.01]))


@pytest.mark.parametrize("arguments, message", [
    (["mos", "--riq", "100"], "--riq sets the degenerated pair only"),
    (["diffpair", "--ic", "0.1"], "set the devices of --simulate only"),
    (["degenerated", "--simulate"], "not the degenerated pair"),
])
def test_the_command_refuses_options_it_would_ignore(capsys, arguments, message):
    assert cli.main(["distort"] + arguments) == 1
    assert message in capsys.readouterr().err
