# Loop model tests
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from troic import ekv
from troic.sizing import loop, predict
from troic.sizing.amp import Part

TARGETS = {"dc_gain": 64.0, "gbw": 1.15e6, "phase_margin": 60.0}


class ChargeDevice:
    """An NMOS of the charge-based EKV model, standing in for Tables: v_p − v_s = 2q + ln q and IC = q² + q."""

    def __init__(self, slope=1.3, threshold=0.4, temp=27.0, specific=1e-7):
        self.slope_factor, self.threshold, self.temp, self.specific = slope, threshold, temp, specific
        self.devices = {"nmos": self}

    def slope(self, length, finger_width):
        return self.slope_factor

    def unit(self, part):
        return self.specific

    def forward(self, part, gate, vsb=0.0):
        overdrive = (gate - self.threshold - (self.slope_factor - 1.0) * vsb) / (
            self.slope_factor * ekv.thermal_voltage(self.temp))
        charge = brentq(lambda q: 2.0 * q + math.log(q) - overdrive, 1e-30, 1e4, xtol=1e-300, rtol=1e-15)
        return self.specific * (charge * charge + charge)

    def current(self, part, gate, vsb=0.0, vds=0.6):
        return self.forward(part, gate, vsb) - self.forward(part, gate - vds, vsb + vds)

    def gate(self, part, current, vsb=0.0, vds=0.6):
        return brentq(lambda value: self.current(part, value, vsb, vds) - current, -1.0, 3.0, xtol=1e-13)


def stage(network, driven, output, transconductance, resistance, capacitance):
    # Add a stage that inverts for a positive transconductance: transconductance·v(driven) out of output, R ∥ C.
    network.element("G", output, None, driven, None, transconductance)
    network.conductance(output, "VSS", 1.0 / resistance)
    network.capacitance(output, "VSS", capacitance)


def two_poles(gain_first, pole_first, pole_second):
    # Return a loop of three inverting stages with a DC gain of gain_first·10 and poles in Hz; the third is fast.
    network = loop.Network()
    stage(network, "INN", "X", 1e-6, gain_first / 1e-6, 1.0 / (2 * math.pi * pole_first * gain_first / 1e-6))
    stage(network, "X", "Y", 1e-3, 1e4, 1.0 / (2 * math.pi * pole_second * 1e4))
    stage(network, "Y", "OUT", 1e-3, 1e3, 1e-18)
    return network


def point(corner, temp, gain, bandwidth, margin, total=9e-6):
    # Make a predicted point with loop figures and a total current.
    return predict.Point(corner, temp, 1.2, currents={"core": total}, loop={"gain_db": gain, "gbw_mhz": bandwidth,
                                                                           "pm_deg": margin})


# Nodal model against closed forms

def test_a_single_pole_loop_gives_its_closed_form():
    gain, pole = 1000.0, 1e3
    network = loop.Network()
    stage(network, "INN", "OUT", 1e-3, gain / 1e-3, 1.0 / (2 * math.pi * pole * gain / 1e-3))
    figures = loop.figures(network)
    crossing = pole * math.sqrt(gain * gain - 1.0)
    margin = 180.0 - math.degrees(math.atan(crossing / pole))
    print("\nsingle pole: %.6f dB, %.6f MHz, %.6f° against %.6f dB, %.6f MHz, %.6f°" % (
        figures["gain_db"], figures["gbw_hz"] * 1e-6, figures["pm_deg"], 60.0, crossing * 1e-6, margin))
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["gbw_hz"] == pytest.approx(crossing, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_a_two_pole_loop_gives_its_closed_form():
    # The loop gain of 1000 crosses unity near 1 MHz, past 90° of phase.
    network = two_poles(100.0, 1e3, 2e6)
    figures = loop.figures(network)
    gain, first, second = 1000.0, 1e3, 2e6
    # Solve |T|² = 1 for the square of the crossing frequency
    a, b, c = 1.0 / (first * second) ** 2, 1.0 / first ** 2 + 1.0 / second ** 2, 1.0 - gain * gain
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180.0 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    print("\ntwo poles: %.6f MHz, %.6f° against %.6f MHz, %.6f°" % (figures["gbw_hz"] * 1e-6, figures["pm_deg"],
                                                                 crossing * 1e-6, margin))
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["gbw_hz"] == pytest.approx(crossing, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_the_sensitivity_is_the_phase_margin_change_per_farad():
    gain, first, second, added = 1000.0, 1e3, 2e6, 30e-15
    network = two_poles(100.0, first, second)
    margin = loop.figures(network)["pm_deg"]
    # Capacitance on Y lowers the second pole: C = 1/(2π·2 MHz·10 kΩ) ≈ 7.96 pF, so 30 fF moves it by 0.38%
    capacitance = 1.0 / (2 * math.pi * second * 1e4)
    lowered = 1.0 / (2 * math.pi * 1e4 * (capacitance + added))
    a, b, c = 1.0 / (first * lowered) ** 2, 1.0 / first ** 2 + 1.0 / lowered ** 2, 1.0 - gain * gain
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = (180.0 - math.degrees(math.atan(crossing / first) + math.atan(crossing / lowered)) - margin) / added
    sensitivity = loop.phase_margin_sensitivity(network, ("Y",), added, margin)
    print("\n%.6g° per fF against %.6g° per fF" % (sensitivity * 1e-15, expected * 1e-15))
    assert sensitivity < 0
    assert sensitivity == pytest.approx(expected, rel=1e-4)


def test_a_mos_stage_gains_gm_over_its_output_conductance():
    gm, gds, load = 20e-6, 0.5e-6, 1e6
    signal = loop.Signal(gm=gm, gmb=2e-6, gds=gds, capacitance=np.zeros((4, 4)))
    network = loop.Network()
    network.mos("OUT", "INN", "VSS", "VSS", signal)
    network.conductance("OUT", "VSS", 1.0 / load)
    network.capacitance("OUT", "VSS", 1e-12)
    gain = gm / (gds + 1.0 / load)
    figures = loop.figures(network)
    print("\n%.6f dB against %.6f dB" % (figures["gain_db"], 20 * math.log10(gain)))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-9)


def test_a_loop_of_positive_feedback_is_refused():
    network = loop.Network()
    stage(network, "INN", "OUT", -1e-3, 1e4, 1e-12)
    with pytest.raises(loop.LoopError, match="not a negative feedback"):
        loop.figures(network)


def test_a_loop_under_unity_gain_is_refused():
    network = loop.Network()
    stage(network, "INN", "OUT", 1e-3, 500.0, 1e-12)
    with pytest.raises(loop.LoopError, match="not a negative feedback above unity"):
        loop.figures(network)


def test_a_loop_without_its_output_is_refused():
    network = loop.Network()
    stage(network, "INN", "X", 1e-3, 1e4, 1e-12)
    with pytest.raises(loop.LoopError, match="no net OUT"):
        loop.figures(network)


# Charge model against the closed forms of EKV

@pytest.mark.parametrize("ic, vds", [(0.01, 0.6), (1.0, 0.6), (5.0, 0.6), (5.0, 0.05), (0.3, 0.1)])
def test_the_capacitances_follow_the_closed_forms_of_ekv(ic, vds):
    device = ChargeDevice()
    part = Part("M", "nmos", ("D", "G", "S", "B"), "", w=10e-6, l=10e-6)
    signal = loop.small_signal(device, part, ic * device.specific, 0.2, vds)
    oxide = loop.GATE_CAPACITANCE["nmos"] * part.w * part.l
    overlap = loop.OVERLAP["nmos"] * part.w
    # Hand calculation from the normalized charges at source and drain
    gate = device.gate(part, ic * device.specific, 0.2, vds)
    source, drain = (math.sqrt(0.25 + device.forward(part, gate - end, 0.2 + end) / device.specific) - 0.5
                     for end in (0.0, vds))
    total = (source + drain + 1.0) ** 2
    gate_source = 2.0 / 3.0 * source * (source + 2.0 * drain + 1.5) / total
    gate_drain = 2.0 / 3.0 * drain * (drain + 2.0 * source + 1.5) / total
    gate_bulk = (device.slope_factor - 1.0) / device.slope_factor * (1.0 - gate_source - gate_drain)
    drain_index, gate_index, source_index, bulk_index = range(4)
    found = (-(signal.capacitance[gate_index, source_index] + overlap) / oxide,
             -(signal.capacitance[gate_index, drain_index] + overlap) / oxide,
             -signal.capacitance[gate_index, bulk_index] / oxide)
    print("\nIC %g, VDS %g V: cgs %.5f, cgd %.5f, cgb %.5f of Cox·W·L against %.5f, %.5f, %.5f" % (
        (ic, vds) + found + (gate_source, gate_drain, gate_bulk)))
    assert found == pytest.approx((gate_source, gate_drain, gate_bulk), abs=2e-4)
    # Charge is conserved, and a shift of every terminal moves none
    assert np.abs(signal.capacitance.sum(axis=0)).max() < 1e-9 * oxide
    assert np.abs(signal.capacitance.sum(axis=1)).max() < 1e-4 * oxide
    assert signal.gmb / signal.gm == pytest.approx(device.slope_factor - 1.0, rel=1e-3)


# Design targets

@pytest.mark.parametrize("key, index, missed, met, name", [
    ("dc_gain", 2, 63.99, 64.0, "DC gain"),
    ("gbw", 3, 1.1499, 1.15, "GBW"),
    ("phase_margin", 4, 59.99, 60.0, "phase margin"),
])
def test_a_target_just_missed_is_marked_and_one_just_met_is_not(key, index, missed, met, name):
    figures = ["tt", 27.0, 70.0, 1.5, 65.0]
    for value, expected in ((missed, [name]), (met, [])):
        figures[index] = value
        found = predict.shortfalls(point(*figures), TARGETS)
        print("\n%s = %g against %g: %s" % (key, value, TARGETS[key] * (1e-6 if key == "gbw" else 1), found or "met"))
        assert found == expected


def test_a_total_just_past_the_limit_is_marked_and_one_just_inside_is_not():
    for total, expected in ((14.01e-6, ["total current"]), (13.99e-6, [])):
        found = predict.shortfalls(point("ff", 85.0, 70.0, 1.5, 65.0, total), TARGETS)
        print("\ntotal %.2f uA: %s" % (total * 1e6, found or "met"))
        assert found == expected


def test_a_figure_that_is_no_number_falls_short():
    found = predict.shortfalls(point("ss", -40.0, float("nan"), 1.5, float("nan")), TARGETS)
    print("\n%s" % found)
    assert found == ["DC gain", "phase margin"]


@pytest.mark.parametrize("key, index", [("gain_db", 2), ("gbw_mhz", 3), ("pm_deg", 4)])
def test_the_lowest_figure_is_picked_in_either_order(key, index):
    low, high = ["ff", -40.0, 70.0, 1.5, 65.0], ["sf", 85.0, 70.0, 1.5, 65.0]
    low[index], high[index] = 1.10, 1.20
    for order in ((point(*low), point(*high)), (point(*high), point(*low))):
        worst = predict.lowest(order, key)
        print("\n%s of %s: lowest at %s, %g °C" % (key, [item.loop[key] for item in order], worst.corner,
                                                   worst.temp))
        assert (worst.corner, worst.temp) == ("ff", -40.0)
    # A figure that is no number is the lowest
    high[index] = float("nan")
    assert predict.lowest((point(*low), point(*high)), key).corner == "sf"
