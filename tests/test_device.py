# Device API tests
import math

import numpy as np
import pytest

import troic
from troic import fit
from troic.device import Device, RangeError, TableError, read_table


@pytest.fixture(scope="module")
def nmos(tables):
    return Device.load("sg13_lv_nmos", "mos_tt", 27, tables)


@pytest.fixture(scope="module")
def pmos(tables):
    return Device.load("sg13_lv_pmos", "mos_tt", 27, tables)


# Ranges

@pytest.mark.parametrize("ic, l, message", [
    (0.3, 0.12e-6, "L = 0.12 um is outside the range 0.13 um to 10 um"),
    (0.3, 10.5e-6, "L = 10.5 um is outside the range 0.13 um to 10 um"),
    (0.0099, 1e-6, "IC = 0.0099 is outside the range 0.01 to 30"),
    (30.1, 1e-6, "IC = 30.1 is outside the range 0.01 to 30"),
    (float("nan"), 1e-6, "IC = nan"),
])
def test_width_for_refuses_outside_the_fit(nmos, ic, l, message):
    with pytest.raises(RangeError, match=message):
        nmos.width_for(ic=ic, id=1e-6, l=l)


@pytest.mark.parametrize("ic, l", [(0.01, 0.13e-6), (30.0, 10e-6), (0.3, 0.13e-6), (0.3, 10e-6)])
def test_width_for_takes_the_range_ends(nmos, ic, l):
    size = nmos.width_for(ic=ic, id=20e-6, l=l)
    assert size.ic == pytest.approx(ic, rel=0.02)


def test_width_for_refuses_a_finger_under_the_sweep(nmos):
    with pytest.raises(RangeError, match="under the swept 0.15 um"):
        nmos.width_for(ic=10, id=1e-8, l=0.13e-6)


@pytest.mark.parametrize("finger", [0.14e-6, 10.5e-6])
def test_width_for_refuses_a_given_finger_outside_the_sweep(nmos, finger):
    with pytest.raises(RangeError, match="finger width"):
        nmos.width_for(ic=1, id=1e-6, l=1e-6, finger_width=finger)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_width_for_refuses_a_current_that_is_not_positive(nmos, current):
    with pytest.raises(RangeError, match="positive"):
        nmos.width_for(ic=1, id=current, l=1e-6)


def test_vgs_refuses_a_source_bulk_voltage_outside_the_sweep(nmos):
    with pytest.raises(RangeError, match="VSB"):
        nmos.vgs(1.0, 1e-6, vsb=0.61)
    with pytest.raises(RangeError, match="VSB"):
        nmos.vgs(1.0, 1e-6, vsb=-0.01)


# Sizes

def test_the_example_of_the_api(tables):
    size = troic.Device.load("sg13_lv_nmos", "mos_tt", 27, tables).width_for(ic=0.3, id=1e-6, l=0.5e-6)
    assert size.fingers == 1
    assert size.ic == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("current", [1e-7, 1e-6, 2e-5, 1e-4])
def test_fingers_stay_at_10_um_or_less(pmos, current):
    size = pmos.width_for(ic=0.1, id=current, l=2e-6)
    assert size.finger_width <= 10e-6 + 1e-12
    assert size.w == pytest.approx(size.fingers * size.finger_width)
    assert round(size.finger_width / 10e-9) * 10e-9 == pytest.approx(size.finger_width, abs=1e-15)
    assert pmos.ic_for(size.w, size.l, current, size.fingers) == pytest.approx(size.ic)
    # A device of fewer fingers would need a finger wider than 10 um.
    if size.fingers > 1:
        assert size.w / (size.fingers - 1) > 10e-6


def test_a_replica_takes_the_given_finger(nmos):
    main = nmos.width_for(ic=5, id=20e-6, l=1e-6)
    replica = nmos.width_for(ic=5, id=1e-6, l=1e-6, finger_width=main.finger_width)
    assert replica.finger_width == pytest.approx(main.finger_width)
    assert replica.fingers >= 1
    assert replica.ic == pytest.approx(nmos.ic_for(replica.w, replica.l, 1e-6, replica.fingers))


def test_is_per_square_follows_the_finger_width(nmos, pmos):
    # The architecture, section Fit, reports the kit's model as not width-invariant.
    assert pmos.is_square(1e-6, 0.15e-6) > 1.2 * pmos.is_square(1e-6, 10e-6)
    assert nmos.is_square(0.13e-6, 0.15e-6) > 2 * nmos.is_square(0.13e-6, 1e-6)


def test_interpolation_lies_between_grid_points(nmos):
    for method in (nmos.is_square, nmos.slope, nmos.threshold):
        low, middle, high = method(1e-6), method(math.sqrt(1.5) * 1e-6), method(1.5e-6)
        assert min(low, high) <= middle <= max(low, high)


# Small signal

def test_gm_over_id_in_weak_inversion_is_one_over_n_ut(nmos):
    ut = troic.ekv.thermal_voltage(27)
    assert nmos.gm_over_id(0.01, 1e-6) == pytest.approx(1 / (nmos.slope(1e-6) * ut), rel=0.01)


def test_vdsat_at_the_table_temperature(nmos):
    ut = troic.ekv.thermal_voltage(27)
    assert nmos.vdsat(0.0) == pytest.approx(4 * ut)
    assert nmos.vdsat(2.0) == pytest.approx(6 * ut)


def test_vgs_rises_with_ic_and_source_bulk_voltage(nmos, pmos):
    for table in (nmos, pmos):
        assert table.vgs(0.1, 1e-6) < table.vgs(1.0, 1e-6) < table.vgs(10.0, 1e-6)
        assert table.vgs(1.0, 1e-6, 0.0) < table.vgs(1.0, 1e-6, 0.3) < table.vgs(1.0, 1e-6, 0.6)


def test_vgs_at_vt0_current_is_vt0(nmos):
    assert nmos.vgs(math.log(2) ** 2, 1e-6) == pytest.approx(nmos.threshold(1e-6), abs=1e-3)


def test_gds_from_the_gate_sweeps_and_the_drain_sweeps_agree(nmos, pmos):
    # At VDS = 0.6 V the gate sweeps give gds; 10 mV away the drain sweeps do.
    for table in (nmos, pmos):
        for ic in (0.1, 1.0, 10.0):
            gate = table.gds(1e-6, 1e-6, ic)
            drain = table.gds(1e-6, 1e-6, ic, vds=0.59)
            assert drain == pytest.approx(gate, rel=0.1)


def test_gds_against_the_raw_drain_sweep(nmos):
    # Work out gds at IC = 1 as ΔID/ΔVDS between 0.55 and 0.65 V of the raw sweep.
    i, j = fit.LENGTHS.index(1.0), fit.FINGER_WIDTHS.index(1.0)
    drain, current = nmos.drain, nmos.drain_ids[i, j, 1]
    low, high = int(round(0.55 / 0.01)), int(round(0.65 / 0.01))
    hand = (current[high] - current[low]) / (drain[high] - drain[low])
    middle = current[int(round(0.6 / 0.01))]
    assert nmos.gds(middle, 1e-6, 1.0, vds=0.6000001) == pytest.approx(hand, rel=0.05)


def test_gds_from_the_drain_sweeps_refuses_outside_their_ic(nmos):
    with pytest.raises(RangeError, match="IC"):
        nmos.gds(1e-6, 1e-6, 0.05, vds=0.3)


# Tables

def test_device_fit_writes_and_reads_its_table(tmp_path, monkeypatch):
    # Sweep two lengths and two finger widths only; the full grid is fitted once, by `make fit`
    monkeypatch.setattr(fit, "LENGTHS", (1.0, 2.0))
    monkeypatch.setattr(fit, "FINGER_WIDTHS", (1.0, 2.0))
    device = Device.fit("sg13_lv_pmos", "mos_sf", -40, build=tmp_path)
    assert (device.device, device.corner, device.temp) == ("sg13_lv_pmos", "mos_sf", -40.0)
    assert fit.table_path(tmp_path, "sg13_lv_pmos", "mos_sf", -40).is_file()
    assert device.vdsat(0.0) == pytest.approx(4 * troic.ekv.thermal_voltage(-40))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no lookup table"):
        Device.load("sg13_lv_nmos", "mos_tt", 27, tmp_path)


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(fit.FitError, match="unknown device"):
        Device.load("nokit", "mos_tt", 27, tmp_path)


@pytest.mark.parametrize("damage", ["json", "key", "shape", "value", "format", "specific current", "no arrays",
                                    "garbled arrays"])
def test_a_garbled_table_fails(tables, tmp_path, damage):
    source = fit.table_path(tables, "sg13_lv_nmos", "mos_tt", 27)
    table = read_table(source)
    path = tmp_path / "table.json"
    fit.write_table(table, path)
    if damage == "json":
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    elif damage == "no arrays":
        fit.arrays_path(path).unlink()
    elif damage == "garbled arrays":
        blob = fit.arrays_path(path).read_bytes()
        fit.arrays_path(path).write_bytes(blob[: len(blob) // 2])
    else:
        if damage == "key":
            del table["fit"]["vt0"]
        elif damage == "shape":
            table["sweep"]["gds"] = table["sweep"]["gds"][:-1]
        elif damage == "value":
            table["fit"]["n"][3][2] = "n/a"
        elif damage == "format":
            table["format"] = 99
        else:
            table["fit"]["is_square"][0][0] = -1e-7
        fit.write_table(table, path)
    with pytest.raises(TableError):
        Device.load(path)


def test_a_table_reads_back_as_written(tables, tmp_path):
    table = read_table(fit.table_path(tables, "sg13_lv_nmos", "mos_tt", 27))
    fit.write_table(table, tmp_path / "table.json")
    again = read_table(tmp_path / "table.json")
    assert again["fit"] == table["fit"]
    for group in fit.ARRAY_GROUPS:
        assert set(again[group]) == set(table[group])
        for key in table[group]:
            assert np.array_equal(again[group][key], table[group][key])


def test_a_table_with_a_value_that_is_not_finite_fails(tables, tmp_path):
    table = read_table(fit.table_path(tables, "sg13_lv_nmos", "mos_tt", 27))
    table["sweep"]["ids"][0][0][0][5] = float("nan")
    path = tmp_path / "table.json"
    fit.write_table(table, path)
    with pytest.raises(TableError, match="not a finite number"):
        Device.load(path)
