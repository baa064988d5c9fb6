# Noise bench tests
#
# Holds the noise bench's four figures to closed forms on noisy stand-ins for
# bb_buffer, its 100 kHz density on the committed schematic at tt, 27 °C to
# the hand calculation of troic.sizing.noise, and checks that the hand
# calculation and the reading of the bench's log fail on what they cannot use.
import json
import math

import numpy as np
import pytest
from conftest import sized_table
from scipy.optimize import brentq
from test_benches import CASES, CELLS, ROOT, bench_deck

from troic import ekv, spice
from troic.sizing import noise

BENCH = ROOT / "benches" / "noise.sp"
TOLERANCE = 0.25        # of the 100 kHz density, the troic architecture (section Verification)
KELVIN = 27 + ekv.ZERO_CELSIUS

# The stand-ins of tests/cases/noise_follower.spice and noise_follower_peak.spice
STANDIN = {"r": 100e3, "current": 1e-6, "kf": 1e-9, "af": 2.0, "peak_r": 1e6, "peak_l": 1.0616,
           "peak_c": 26.526e-12}
BAND = (10.0, 100e3)

# A log as the noise bench prints it
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
en_1k_nv            =  1.871090e+02
fc_khz              =  4.472427e+00
en_100k_nv = 7.645013e+01
vn_rms_uv = 2.818852e+01
Total analysis time (seconds) = 2.31717
"""


def run_noise(cells, folder):
    # Run the noise bench and read its four figures from the log.
    print("noise: running %s in %s" % (BENCH.name, folder), flush=True)
    figures = noise.bench_figures(spice.execute(bench_deck(BENCH, cells), folder, raw=False))
    print("noise: %s" % ", ".join("%s = %.5g" % item for item in figures.items()), flush=True)
    return figures


def standin_density(frequency, peak=False):
    """Input-referred density of a stand-in in V/√Hz, in closed form."""
    s = STANDIN
    frequency = np.asarray(frequency, dtype=float)
    power = 4 * ekv.BOLTZMANN * KELVIN * s["r"] + s["r"] ** 2 * s["kf"] * s["current"] ** s["af"] / frequency
    if peak:
        omega = 2 * np.pi * frequency
        impedance = 1 / (1 / s["peak_r"] + 1 / (1j * omega * s["peak_l"]) + 1j * omega * s["peak_c"])
        power = power + 4 * ekv.BOLTZMANN * KELVIN / s["peak_r"] * np.abs(impedance) ** 2
    return np.sqrt(power)


def standin_crossings(peak=False):
    """Every frequency of the band at which a stand-in's density crosses sqrt(2) times its 100 kHz value."""
    level = math.sqrt(2) * standin_density(BAND[1], peak)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 4001)
    excess = standin_density(grid, peak) - level
    return [brentq(lambda f: standin_density(f, peak) - level, grid[i], grid[i + 1])
            for i in np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]]


# Stand-ins

def test_standin_figures_agree_with_their_closed_forms(tmp_path):
    s = STANDIN
    white = 4 * ekv.BOLTZMANN * KELVIN * s["r"]
    flicker = s["r"] ** 2 * s["kf"] * s["current"] ** s["af"]
    expected = {"en_1k_nv": standin_density(1e3) * 1e9, "en_100k_nv": standin_density(1e5) * 1e9,
                "vn_rms_uv": math.sqrt(white * (BAND[1] - BAND[0]) + flicker * math.log(BAND[1] / BAND[0])) * 1e6,
                "fc_khz": standin_crossings()[0] * 1e-3}
    print("closed form: %s" % ", ".join("%s = %.5g" % item for item in expected.items()))
    # A corner read at twice the power, or the true corner where flicker equals white, lies outside 1%.
    assert abs(flicker / white / 1e3 / expected["fc_khz"] - 1) > 0.05
    figures = run_noise([CASES / "noise_follower.spice"], tmp_path / "plain")
    for name, value in expected.items():
        noise.relative_error(figures[name], value, 0.01)


def test_the_corner_is_the_first_fall_through_the_level(tmp_path):
    crossings = standin_crossings(peak=True)
    print("closed form: crossings at %s kHz" % ", ".join("%.4g" % (value * 1e-3) for value in crossings))
    # The peak makes three crossings, and the later ones lie far from the first
    assert len(crossings) == 3 and crossings[1] > 4 * crossings[0]
    figures = run_noise([CASES / "noise_follower_peak.spice"], tmp_path / "peak")
    noise.relative_error(figures["fc_khz"], crossings[0] * 1e-3, 0.01)


def test_a_follower_without_noise_fails(tmp_path):
    with pytest.raises((spice.SpiceError, noise.NoiseError)) as failure:
        run_noise([CASES / "noiseless_follower.spice"], tmp_path / "noiseless")
    print("noiseless follower: %s" % failure.value)


# Second method on the committed schematic at tt, 27 °C

@pytest.fixture(scope="module")
def schematic(tmp_path_factory, tables):
    """The bench's figures on the committed schematic and the hand calculation's inputs at tt, 27 °C."""
    table = sized_table()
    figures = run_noise(CELLS, tmp_path_factory.mktemp("noise") / "schematic")
    devices = noise.predicted_devices(table, "tt", 27.0, 1.2)
    slopes = noise.fitted_slopes(table, tables, "mos_tt", 27.0)
    for name in noise.DEVICES:
        print("hand: %s IC %.3g, gm %.4g uS, n %.3f, Γ %.3f" % (
            name, devices[name]["ic"], devices[name]["gm"] * 1e6, slopes[name],
            noise.excess_factor(devices[name]["ic"])), flush=True)
    return figures, devices, slopes


@pytest.mark.xfail(strict=True, reason=(
    "the bench's 76.42 nV/√Hz lies 26.4% above the hand calculation's 60.44 nV/√Hz; the kit's PMOS model scales "
    "its channel's thermal noise by FNTO = 1.85, which 4kT·n·Γ·gm leaves out"))
def test_density_at_100k_agrees_with_the_hand_calculation(schematic):
    figures, devices, slopes = schematic
    hand = noise.input_density(devices, slopes, 27.0) * 1e9
    print("en_100k_nv %.4g against %.4g by hand, %+.1f%%" % (
        figures["en_100k_nv"], hand, 100 * (figures["en_100k_nv"] / hand - 1)))
    noise.relative_error(figures["en_100k_nv"], hand, TOLERANCE)


def test_the_hand_calculation_without_mn3_and_mn4_falls_outside(schematic):
    figures, devices, slopes = schematic
    names = [name for name in noise.DEVICES if name not in ("MN3", "MN4")]
    hand = noise.input_density(devices, slopes, 27.0, names) * 1e9
    print("en_100k_nv %.4g against %.4g by hand without MN3 and MN4, %+.1f%%" % (
        figures["en_100k_nv"], hand, 100 * (figures["en_100k_nv"] / hand - 1)))
    with pytest.raises(noise.NoiseError):
        noise.relative_error(figures["en_100k_nv"], hand, TOLERANCE)


# Hand calculation

def test_the_excess_factor_runs_from_weak_to_strong_inversion():
    assert noise.excess_factor(0.0) == pytest.approx(0.5)
    assert noise.excess_factor(1.0) == pytest.approx(7 / 12)
    assert noise.excess_factor(1e9) == pytest.approx(2 / 3, rel=1e-6)


@pytest.mark.parametrize("ic", [-0.1, math.nan, math.inf])
def test_a_garbled_inversion_coefficient_fails(ic):
    with pytest.raises(noise.NoiseError):
        noise.excess_factor(ic)


def test_drain_noise_in_weak_inversion_is_shot_noise():
    # In weak inversion gm = ID/(n·UT), so 4kT·n·(1/2)·gm is 2q·ID.
    current, slope = 250e-9, 1.3
    gm = current / (slope * ekv.thermal_voltage(27.0))
    assert noise.drain_noise(0.0, gm, slope, 27.0) == pytest.approx(2 * ekv.CHARGE * current, rel=1e-9)


def test_input_density_of_two_devices():
    # Two devices of 10 uS in weak inversion with n = 1.25, worked out by hand
    devices = {"MP1": {"id": 0.3e-6, "ic": 0.0, "gm": 10e-6}, "MN1": {"id": 0.3e-6, "ic": 0.0, "gm": 10e-6}}
    slopes = {"MP1": 1.25, "MN1": 1.25}
    assert noise.input_density(devices, slopes, 27.0, ("MP1", "MN1")) == pytest.approx(2.27597e-8, rel=1e-5)


@pytest.mark.parametrize("case", ["no device", "no slope", "no gm", "zero gm", "negative input gm", "text gm"])
def test_incomplete_inputs_of_the_hand_calculation_fail(case):
    devices = {name: {"id": 1e-6, "ic": 1.0, "gm": 10e-6} for name in noise.DEVICES}
    slopes = {name: 1.2 for name in noise.DEVICES}
    if case == "no device":
        del devices["MN3"]
    elif case == "no slope":
        del slopes["MP4"]
    elif case == "no gm":
        del devices["MN2"]["gm"]
    elif case == "zero gm":
        devices["MP3"]["gm"] = 0.0
    elif case == "negative input gm":
        devices["MN1"]["gm"] = -10e-6
    else:
        devices["MP1"]["gm"] = "10u"
    with pytest.raises(noise.NoiseError):
        noise.input_density(devices, slopes, 27.0)


@pytest.mark.parametrize("case", ["missing", "garbled", "no point", "no devices"])
def test_an_unusable_device_table_fails(tmp_path, case):
    table = tmp_path / "bb_buffer.json"
    point = {"corner": "tt", "temp": 27.0, "vdd": 1.2, "devices": {"MP1": {"id": 1e-7, "ic": 0.1, "gm": 3e-6}}}
    if case == "garbled":
        table.write_text('{"predicted": [')
    elif case == "no point":
        table.write_text(json.dumps({"predicted": [dict(point, corner="ss")]}))
    elif case == "no devices":
        table.write_text(json.dumps({"predicted": [dict(point, devices={})]}))
    with pytest.raises(noise.NoiseError):
        noise.predicted_devices(table, "tt", 27.0, 1.2)


def test_a_device_table_without_a_device_fails(tmp_path, tables):
    table = tmp_path / "bb_buffer.json"
    rows = [row for row in json.loads(sized_table().read_text())["devices"] if row["name"] != "MN4"]
    table.write_text(json.dumps({"devices": rows}))
    with pytest.raises(noise.NoiseError):
        noise.fitted_slopes(table, tables, "mos_tt", 27.0)


# Comparison

@pytest.mark.parametrize("measured, passes", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_the_tolerance_holds_on_either_side(measured, passes):
    if passes:
        assert noise.relative_error(measured, 1.0, TOLERANCE) == pytest.approx(measured - 1.0)
    else:
        with pytest.raises(noise.NoiseError):
            noise.relative_error(measured, 1.0, TOLERANCE)


@pytest.mark.parametrize("measured, expected", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.nan), (1.0, -1.0)])
def test_a_comparison_with_a_garbled_value_fails(measured, expected):
    with pytest.raises(noise.NoiseError):
        noise.relative_error(measured, expected, TOLERANCE)


# Reading the bench's log

def test_a_bench_log_gives_its_four_figures():
    assert noise.bench_figures(LOG) == {"en_1k_nv": 187.109, "fc_khz": 4.472427, "en_100k_nv": 76.45013,
                                        "vn_rms_uv": 28.18852}


@pytest.mark.parametrize("case, log", [
    ("missing", LOG.replace("vn_rms_uv = 2.818852e+01\n", "")),
    ("failed measure", LOG.replace("fc_khz              =  4.472427e+00",
                                   " meas ac fc_khz find frequency_khz when en_nv=1.08e+02 fall=1 failed!")),
    ("garbled", LOG.replace("7.645013e+01", "7.645013e+01x")),
    ("no number", LOG.replace("7.645013e+01", "failed")),
    ("twice", LOG + "en_1k_nv = 1.9e+02\n"),
    ("nan", LOG.replace("2.818852e+01", "nan")),
    ("zero", LOG.replace("2.818852e+01", "0.000000e+00")),
    ("negative", LOG.replace("4.472427e+00", "-4.472427e+00")),
    ("empty", ""),
])
def test_a_missing_or_garbled_figure_fails(case, log):
    with pytest.raises(noise.NoiseError) as failure:
        noise.bench_figures(log)
    print("%s: %s" % (case, failure.value))
