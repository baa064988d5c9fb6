# Class-AB conduction angle tests
import math

import pytest

from troic import classab, cli


# Equations against the FFT

@pytest.mark.parametrize("theta", [0.01, 0.3, 1.9, math.pi / 2, 2.8, math.pi])
def test_equations_agree_with_the_fft(theta):
    mean, fundamental = classab.ratios(theta)
    fft_mean, fft_fundamental = classab.fft_ratios(theta)
    print("Θ = %g: ID0/IDmax %.6f against %.6f, ID1/IDmax %.6f against %.6f"
          % (theta, mean, fft_mean, fundamental, fft_fundamental))
    assert abs(mean - fft_mean) <= classab.FFT_TOLERANCE
    assert abs(fundamental - fft_fundamental) <= classab.FFT_TOLERANCE
    assert classab.study(theta, 1e-6, 1.2)["passed"]


def test_the_fft_cannot_resolve_an_angle_of_one_sample():
    # Θ = 1e-9 rad covers one sample of 4096, which the check must not pass.
    assert not classab.study(1e-9, 1e-6, 1.2)["passed"]


def test_the_series_meets_the_closed_form_at_the_switch():
    below = classab.ratios(classab.SMALL_ANGLE * (1 - 1e-9))
    above = classab.ratios(classab.SMALL_ANGLE * (1 + 1e-9))
    assert below[0] == pytest.approx(above[0], rel=1e-7)
    assert below[1] == pytest.approx(above[1], rel=1e-7)


@pytest.mark.parametrize("difference, passed", [(0.99e-4, True), (1.01e-4, False), (-0.99e-4, True),
                                               (-1.01e-4, False)])
def test_the_fft_comparison_limit(difference, passed):
    assert classab.compare(0.5, 0.5 + difference) is passed


def test_the_fft_comparison_fails_without_a_number():
    assert not classab.compare(0.5, float("nan"))


# Hand-calculated points

def test_class_b_by_hand():
    # At Θ = π/2: ID0/IDmax = (1 - 0)/(π·1) = 1/π and ID1/IDmax = π/(2π) = 1/2.
    mean, fundamental = classab.ratios(math.pi / 2)
    assert mean == pytest.approx(1 / math.pi, rel=1e-12)
    assert fundamental == pytest.approx(0.5, rel=1e-12)
    assert classab.efficiency(math.pi / 2) == pytest.approx(math.pi / 4, rel=1e-12)
    assert classab.crossing_ratio(math.pi / 2) == pytest.approx(0.0, abs=1e-15)


def test_class_a_by_hand():
    # At Θ = π: the current idles at IDmax/2 and swings by IDmax/2.
    assert classab.ratios(math.pi) == pytest.approx((0.5, 0.5), rel=1e-12)
    assert classab.efficiency(math.pi) == pytest.approx(0.5, rel=1e-12)
    assert classab.crossing_ratio(math.pi) == pytest.approx(0.5, rel=1e-12)


def test_the_study_example():
    # The troic architecture gives 0.375, 0.531 and 0.244 at Θ = 1.9.
    mean, fundamental = classab.ratios(1.9)
    assert mean == pytest.approx(0.375, abs=5e-4)
    assert fundamental == pytest.approx(0.531, abs=5e-4)
    assert classab.crossing_ratio(1.9) == pytest.approx(0.244, abs=5e-4)
    assert mean < fundamental


def test_the_design_point_of_ratio_20():
    theta = classab.theta_for_ratio(20)
    assert theta == pytest.approx(1.6235, abs=5e-5)
    mean, fundamental = classab.ratios(theta)
    assert mean == pytest.approx(0.328, abs=5e-4)
    assert fundamental == pytest.approx(0.507, abs=5e-4)
    assert 1 / classab.crossing_ratio(theta) == pytest.approx(20, rel=1e-12)


def test_a_ratio_of_2_is_class_a():
    assert classab.theta_for_ratio(2) == pytest.approx(math.pi, rel=1e-12)


def test_currents_for_a_peak_load_current():
    currents = classab.currents_for_peak(86e-6, classab.theta_for_ratio(20))
    assert currents["idmax"] == 86e-6
    assert currents["iq"] == pytest.approx(4.3e-6, rel=1e-12)
    assert currents["id0"] == pytest.approx(86e-6 * classab.ratios(classab.theta_for_ratio(20))[0])
    assert currents["id1"] > currents["id0"] > currents["iq"]


def test_output_power_by_hand():
    # Class B, IDmax = 60 uA, VDD = 1.2 V: Pout = VDD·ID1/2 = 1.2·30e-6/2 = 18 uW.
    assert classab.output_power(math.pi / 2, 60e-6, 1.2) == pytest.approx(18e-6, rel=1e-12)


# Bad input

@pytest.mark.parametrize("theta", [0.0, -0.1, math.pi + 1e-9, float("nan"), float("inf")])
def test_an_angle_outside_the_range_is_refused(theta):
    with pytest.raises(classab.ClassAbError, match="outside"):
        classab.ratios(theta)


@pytest.mark.parametrize("ratio", [1.0, 0.5, -3.0, 1.9999, float("nan")])
def test_a_ratio_without_an_angle_is_refused(ratio):
    with pytest.raises(classab.ClassAbError):
        classab.theta_for_ratio(ratio)


@pytest.mark.parametrize("peak", [0.0, -1e-6, float("nan")])
def test_a_peak_that_is_not_positive_is_refused(peak):
    with pytest.raises(classab.ClassAbError, match="positive"):
        classab.currents_for_peak(peak, 1.9)


@pytest.mark.parametrize("text, value", [("60u", 60e-6), ("60uA", 60e-6), ("1.2", 1.2), ("1.2V", 1.2),
                                         ("2.5e-5", 2.5e-5), ("3meg", 3e6), (".5m", 0.5e-3)])
def test_values_are_read_with_their_suffix(text, value):
    assert classab.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["6o", "abc", "", "1.2.3", "60 u", "u60", "1e999"])
def test_a_garbled_number_is_refused(text):
    with pytest.raises(classab.ClassAbError):
        classab.parse_value(text)


# Command

def test_the_command_prints_both_ratios(capsys):
    assert cli.main(["classab", "--theta", "1.9", "--ipeak", "60u"]) == 0
    output = capsys.readouterr().out
    assert "ID0/IDmax" in output and "ID1/IDmax" in output and "PASS" in output


def test_the_command_takes_a_ratio(capsys):
    assert cli.main(["classab", "--ratio", "20", "--ipeak", "86u"]) == 0
    assert "Θ = 1.6235 rad" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["--theta", "0"], ["--theta", "3.2"], ["--theta", "x"], ["--ratio", "1"],
                                       ["--theta", "1.9", "--vdd", "high"]])
def test_the_command_refuses_bad_input(capsys, arguments):
    assert cli.main(["classab"] + arguments + (["--ipeak", "60u"] if "--ipeak" not in arguments else [])) == 1
    assert "troic: error" in capsys.readouterr().err


def test_the_command_refuses_a_garbled_peak(capsys):
    assert cli.main(["classab", "--theta", "1.9", "--ipeak", "6o"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("peak", ["0", "-5u", "-60uA", "-1e-5"])
def test_the_command_says_that_the_peak_must_be_positive(capsys, peak):
    assert cli.main(["classab", "--theta", "1.9", "--ipeak", peak]) == 1
    assert "the peak current must be positive" in capsys.readouterr().err


def test_the_command_fails_where_the_fft_cannot_check(capsys):
    assert cli.main(["classab", "--theta", "1e-9", "--ipeak", "1u"]) == 1
    assert "FAIL" in capsys.readouterr().out
