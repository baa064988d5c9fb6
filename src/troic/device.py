# Fitted device
#
# The Python API over one lookup table of `troic fit`: sizes from an
# inversion coefficient and back, gm/ID, VGS with body effect, VDSsat and
# gds. All quantities are in SI units (m, A, V, S). Lengths and finger widths
# between grid points are interpolated in log L and log W; nothing is
# extrapolated.
import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from troic import ekv
from troic import fit as fitting

LENGTH_RANGE = (0.13e-6, 10e-6)
IC_RANGE = (0.01, 30.0)
FINGER_RANGE = (0.15e-6, 10e-6)
SOURCE_BULK_RANGE = (0.0, 0.6)
GRID = 10e-9            # finger widths are drawn on 10 nm; IHP's PCells need it under 0.3 um
REFERENCE_FINGER = 1e-6
SLACK = 1e-9            # relative slack on range ends for rounding


class TableError(RuntimeError):
    """A lookup table is missing, garbled or does not fit the request."""


class RangeError(ValueError):
    """A request outside the range over which the table is valid."""


@dataclass(frozen=True)
class Size:
    """A sized device: total width, length, fingers and the IC it runs at."""

    w: float
    l: float
    fingers: int
    finger_width: float
    ic: float
    id: float

    def __str__(self):
        return "W = %.3f um (%d x %.3f um), L = %.3f um, IC = %.3g at %.3g A" % (
            self.w * 1e6, self.fingers, self.finger_width * 1e6, self.l * 1e6, self.ic, self.id)


def check_range(label, value, bounds, unit=1.0, text="%g"):
    # Refuse a value outside its range, naming the range.
    low, high = bounds
    if not (math.isfinite(value) and low * (1 - SLACK) <= value <= high * (1 + SLACK)):
        shown = (text % (value / unit)) if math.isfinite(value) else repr(value)
        raise RangeError("%s = %s is outside the range %s to %s" % (label, shown, text % (low / unit),
                                                                    text % (high / unit)))


def bracket(grid, value):
    # Return the two grid indices around a value and the weight of the upper one.
    index = int(np.searchsorted(grid, value, side="right")) - 1
    index = min(max(index, 0), len(grid) - 2)
    weight = (value - grid[index]) / (grid[index + 1] - grid[index])
    return index, min(max(weight, 0.0), 1.0)


def read_table(path):
    """Read a lookup table: its JSON, with the sweep and drain arrays of the .npz file that it names."""
    path = Path(path)
    if not path.is_file():
        raise TableError("no lookup table at %s; make it with `troic fit`" % path)
    try:
        table = json.loads(path.read_text())
        if table["format"] != fitting.FORMAT:
            raise TableError("the lookup table %s has format %r, where this troic reads %d; make it again with "
                             "`troic fit`" % (path, table["format"], fitting.FORMAT))
        arrays = path.with_name(table["arrays"])
        with np.load(arrays, allow_pickle=False) as stored:
            for group in fitting.ARRAY_GROUPS:
                table[group] = {name.partition("_")[2]: stored[name] for name in stored.files
                                if name.partition("_")[0] == group}
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, ValueError, KeyError, TypeError,
            zipfile.BadZipFile) as error:
        raise TableError("the lookup table %s cannot be read: %s: %s" % (path, type(error).__name__, error))
    return table


class Device:
    """One device at one corner and temperature, read from its lookup table."""

    def __init__(self, table, source="table"):
        self.source = str(source)
        self.table = table
        self._corner_cache = {}
        self._read(table)

    # Tables

    @classmethod
    def fit(cls, device, corner="mos_tt", temp=27, build="build", jobs=None, say=print):
        """Run `troic fit` for one device, write its table and return it."""
        path, = fitting.fit_tables([(device, corner, temp)], build=build, jobs=jobs, say=say)
        return cls.load(path)

    @classmethod
    def load(cls, device_or_path, corner="mos_tt", temp=27, build="build"):
        """Read an existing table, by device name or by path."""
        path = Path(device_or_path)
        if path.suffix != ".json":
            fitting.check_request(str(device_or_path), corner, temp)
            path = fitting.table_path(build, str(device_or_path), corner, float(temp))
        return cls(read_table(path), path)

    def _read(self, table):
        # Check the table's shape and keep its arrays.
        try:
            if table["format"] != fitting.FORMAT:
                raise TableError("format %r, where this troic reads %d" % (table["format"], fitting.FORMAT))
            self.device = table["device"]
            self.corner = table["corner"]
            self.temp = float(table["temp"])
            grid = table["grid"]
            self.lengths = np.log(np.array(grid["lengths_um"], dtype=float) * 1e-6)
            self.widths = np.log(np.array(grid["finger_widths_um"], dtype=float) * 1e-6)
            self.source_bulk = np.array(grid["source_bulk"], dtype=float)
            self.gate = fitting.sweep_points(grid["gate_sweep"])
            self.drain = fitting.sweep_points(grid["drain_sweep"])
            self.drain_ic = np.array(grid["drain_ic"], dtype=float)
            shape = (len(self.lengths), len(self.widths))
            self.parameters = {key: np.array(table["fit"][key], dtype=float)
                               for key in ("n", "is_square", "vt0", "lambda_c")}
            self.sweep_ids = np.array(table["sweep"]["ids"], dtype=float)
            self.sweep_gds = np.array(table["sweep"]["gds"], dtype=float)
            self.drain_ids = np.array(table["drain"]["ids"], dtype=float)
            self.drain_gds = np.array(table["drain"]["gds"], dtype=float)
        except TableError as error:
            raise TableError("the lookup table %s is not usable: %s" % (self.source, error))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError("the lookup table %s is garbled or incomplete: %r" % (self.source, error))
        expected = {
            "fit": (shape, [value.shape for value in self.parameters.values()]),
            "sweep ids": ((len(self.source_bulk),) + shape + (len(self.gate),), [self.sweep_ids.shape]),
            "sweep gds": (shape + (len(self.gate),), [self.sweep_gds.shape]),
            "drain ids": (shape + (len(self.drain_ic), len(self.drain)), [self.drain_ids.shape]),
            "drain gds": (shape + (len(self.drain_ic), len(self.drain)), [self.drain_gds.shape]),
        }
        for label, (want, found) in expected.items():
            if any(shape_found != want for shape_found in found):
                raise TableError("the lookup table %s has %s of shape %s where the grid needs %s"
                                 % (self.source, label, found, want))
        values = [self.sweep_ids, self.sweep_gds, self.drain_ids, self.drain_gds] + list(self.parameters.values())
        if not all(np.all(np.isfinite(value)) for value in values):
            raise TableError("the lookup table %s holds a value that is not a finite number" % self.source)
        if np.any(self.parameters["is_square"] <= 0) or np.any(self.parameters["n"] <= 0):
            raise TableError("the lookup table %s holds a specific current or n that is not positive" % self.source)

    # Interpolation

    def _corners(self, l, finger_width):
        # Return the four grid points around (l, finger_width) with their weights, kept for later calls.
        key = (l, finger_width)
        cache = self._corner_cache
        if key not in cache:
            check_range("L", l, LENGTH_RANGE, 1e-6, "%g um")
            check_range("finger width", finger_width, FINGER_RANGE, 1e-6, "%g um")
            i, a = bracket(self.lengths, math.log(l))
            j, b = bracket(self.widths, math.log(finger_width))
            cache[key] = [(i, j, (1 - a) * (1 - b)), (i + 1, j, a * (1 - b)), (i, j + 1, (1 - a) * b),
                          (i + 1, j + 1, a * b)]
        return cache[key]

    def _parameter(self, key, l, finger_width, logarithmic=False):
        # Interpolate a fitted parameter.
        grid = self.parameters[key]
        if logarithmic:
            return math.exp(sum(w * math.log(grid[i, j]) for i, j, w in self._corners(l, finger_width)))
        return float(sum(w * grid[i, j] for i, j, w in self._corners(l, finger_width)))

    def _grid_current(self, i, j, ic):
        # Current of grid device (i, j) at an IC.
        return ic * self.parameters["is_square"][i, j] * math.exp(self.widths[j] - self.lengths[i])

    def _gate_for(self, currents, target):
        # VGS at which a rising sweep carries a current.
        try:
            return fitting.gate_at(self.gate, currents, target)
        except fitting.FitError:
            raise RangeError("the current %.3g A lies outside the swept gate range" % target)

    # Sizing

    def is_square(self, l, finger_width=REFERENCE_FINGER):
        """Specific current per square IS·L/W in A."""
        return self._parameter("is_square", l, finger_width, logarithmic=True)

    def slope(self, l, finger_width=REFERENCE_FINGER):
        """Slope factor n."""
        return self._parameter("n", l, finger_width)

    def threshold(self, l, finger_width=REFERENCE_FINGER):
        """VT0 in V (magnitude), read at IC = ln²2."""
        return self._parameter("vt0", l, finger_width)

    def width_for(self, ic, id, l, finger_width=None):
        """Size a device for a current at an IC.

        Without a finger width the device takes as few fingers as keep each
        finger at 10 um or less. With one (a replica takes its main device's)
        the finger count is rounded and the IC moves with it.
        """
        check_range("IC", ic, IC_RANGE)
        check_range("L", l, LENGTH_RANGE, 1e-6, "%g um")
        if not (math.isfinite(id) and id > 0):
            raise RangeError("the drain current must be positive, not %r" % (id,))
        if finger_width is not None:
            check_range("finger width", finger_width, FINGER_RANGE, 1e-6, "%g um")
            finger = max(round(finger_width / GRID), 1) * GRID
            fingers = max(int(round(id * l / (ic * self.is_square(l, finger)) / finger)), 1)
        else:
            # Iterate, because IS per square depends on the finger width
            finger = REFERENCE_FINGER
            for _ in range(50):
                width = id * l / (ic * self.is_square(l, min(max(finger, FINGER_RANGE[0]), FINGER_RANGE[1])))
                fingers = max(int(math.ceil(width / FINGER_RANGE[1] * (1 - SLACK))), 1)
                if width / fingers < FINGER_RANGE[0] * (1 - SLACK):
                    raise RangeError("IC = %g at %.3g A and L = %g um needs a finger of %.3f um, under the swept "
                                     "%g um" % (ic, id, l * 1e6, width / fingers * 1e6, FINGER_RANGE[0] * 1e6))
                moved = abs(width / fingers - finger)
                finger = width / fingers
                if moved < 1e-12:
                    break
            finger = min(max(round(finger / GRID) * GRID, FINGER_RANGE[0]), FINGER_RANGE[1])
        actual = self.ic_for(fingers * finger, l, id, fingers)
        return Size(w=fingers * finger, l=l, fingers=fingers, finger_width=finger, ic=actual, id=id)

    def ic_for(self, w, l, id, fingers=1):
        """IC of a device of total width w in fingers at a current."""
        if not (math.isfinite(w) and w > 0 and int(fingers) == fingers and fingers >= 1):
            raise RangeError("width %r in %r fingers is not a device" % (w, fingers))
        return id * l / (w * self.is_square(l, w / fingers))

    # Small signal and bias

    def gm_over_id(self, ic, l, finger_width=REFERENCE_FINGER):
        """gm/ID in 1/V from the fitted n and λc."""
        check_range("IC", ic, IC_RANGE)
        return float(ekv.gm_over_id(ic, self.slope(l, finger_width), self.temp,
                                    self._parameter("lambda_c", l, finger_width)))

    def vgs(self, ic, l, vsb=0.0, finger_width=REFERENCE_FINGER):
        """|VGS| at an IC and source-to-bulk voltage, read off the swept currents.

        VSB runs from 0 to 0.6 V and is interpolated through the three swept
        values by a parabola.
        """
        check_range("IC", ic, IC_RANGE)
        check_range("VSB", vsb, SOURCE_BULK_RANGE, 1.0, "%g V")
        total = 0.0
        for i, j, weight in self._corners(l, finger_width):
            target = self._grid_current(i, j, ic)
            gates = [self._gate_for(self.sweep_ids[k, i, j], target) for k in range(len(self.source_bulk))]
            curve = np.polyfit(self.source_bulk, gates, len(self.source_bulk) - 1)
            total += weight * float(np.polyval(curve, vsb))
        return total

    def vgs_curve(self, ics, l, vsb=0.0, finger_width=REFERENCE_FINGER):
        """|VGS| at many ICs at once, by the same interpolation as vgs."""
        ics = np.asarray(ics, dtype=float)
        for ic in (ics.min(), ics.max()):
            check_range("IC", float(ic), IC_RANGE)
        check_range("VSB", vsb, SOURCE_BULK_RANGE, 1.0, "%g V")
        points = self.source_bulk
        # Weigh the three swept VSB for a parabola through them
        weights = [np.prod([(vsb - points[m]) / (points[k] - points[m]) for m in range(len(points)) if m != k])
                   for k in range(len(points))]
        total = np.zeros_like(ics)
        for i, j, weight in self._corners(l, finger_width):
            targets = np.log(ics * self._grid_current(i, j, 1.0))
            for k, share in enumerate(weights):
                currents = self.sweep_ids[k, i, j]
                usable = currents > 0
                logs = np.maximum.accumulate(np.log(currents[usable]))
                if targets.min() <= logs[0] or targets.max() > logs[-1]:
                    raise RangeError("an IC of %g to %g lies outside the swept gate range" % (ics.min(), ics.max()))
                total += weight * share * np.interp(targets, logs, self.gate[usable])
        return total

    def vdsat(self, ic):
        """VDSsat = UT·(2·sqrt(IC + 0.25) + 3) at the table's temperature."""
        check_range("IC", ic, (0.0, IC_RANGE[1]))
        return float(ekv.saturation_voltage(ic, self.temp))

    def gds(self, id, l, ic, vds=fitting.DRAIN_VOLTAGE, finger_width=REFERENCE_FINGER):
        """Output conductance at a current, IC and |VDS|, with VSB = 0.

        At VDS = 0.6 V it comes from the gate sweeps at every IC; elsewhere
        from the drain sweeps, which cover IC 0.1 to 10 and VDS 0 to 1.2 V.
        """
        check_range("IC", ic, IC_RANGE)
        if abs(vds - fitting.DRAIN_VOLTAGE) < 1e-9:
            total = 0.0
            for i, j, weight in self._corners(l, finger_width):
                currents = self.sweep_ids[0, i, j]
                gate = self._gate_for(currents, self._grid_current(i, j, ic))
                ratio = self.sweep_gds[i, j] / currents
                total += weight * math.log(np.interp(gate, self.gate, ratio))
            return id * math.exp(total)
        check_range("IC", ic, (self.drain_ic[0], self.drain_ic[-1]))
        check_range("VDS", vds, (self.drain[1], self.drain[-1]), 1.0, "%g V")
        total = 0.0
        for i, j, weight in self._corners(l, finger_width):
            # Skip VDS = 0, where no current flows
            ratios = [np.interp(vds, self.drain[1:], self.drain_gds[i, j, k, 1:] / self.drain_ids[i, j, k, 1:])
                      for k in range(len(self.drain_ic))]
            total += weight * np.interp(math.log(ic), np.log(self.drain_ic), np.log(ratios))
        return id * math.exp(total)
