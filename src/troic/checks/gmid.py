# gm/ID check
#
# Sizes devices with `width_for` from the 27 °C tables of every corner,
# simulates each at its current in ngspice, and compares ngspice's gm/ID
# with `gm_over_id`. Each device's gate voltage is stepped until it carries
# its current at |VDS| = 0.6 V.
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from troic import fit, spice
from troic.device import Device, RangeError

LIMIT = 0.10
TEMP = 27
CHECK_IC = (0.1, 0.3, 1.0, 3.0, 10.0)
SETTLE_STEPS = 8
CURRENT_TOLERANCE = 1e-3    # relative, between the biased and the requested current

# Sizes checked at each length and IC: a replica of two 0.15 um fingers, a
# single finger of about 2 um, and about 25 um in three fingers.
CASES = (("replica 2 x 0.15 um", 0.3e-6, 0.15e-6),
         ("single 2 um", 2e-6, None),
         ("wide 25 um", 25e-6, None))


class CheckError(RuntimeError):
    """The check cannot run."""


@dataclass
class Point:
    device: str
    corner: str
    case: str
    l: float
    ic: float
    size: object = None
    predicted: float = math.nan
    simulated: float = math.nan
    refused: str = ""
    start: float = 0.0
    gate: float = math.nan

    @property
    def error(self):
        """Relative error of the prediction against ngspice."""
        return self.predicted / self.simulated - 1.0

    @property
    def key(self):
        return "%s %s L=%gum IC=%g %s" % (self.device, self.corner, self.l * 1e6, self.ic, self.case)


@dataclass
class Verdict:
    passed: bool
    worst: object
    misses: list = field(default_factory=list)
    refused: list = field(default_factory=list)


def judge(points, limit=LIMIT):
    """Judge simulated points against the limit.

    A point misses when |error| exceeds the limit, and any miss fails the
    check. A point that width_for refused is reported, not judged. A sized
    point that holds no valid number stops the check.
    """
    simulated = [point for point in points if not point.refused]
    if not simulated:
        raise CheckError("no point was simulated")
    for point in simulated:
        if not (math.isfinite(point.predicted) and math.isfinite(point.simulated) and point.simulated > 0):
            raise CheckError("point %s holds no valid gm/ID (predicted %r, simulated %r)"
                             % (point.key, point.predicted, point.simulated))
    worst = max(simulated, key=lambda point: abs(point.error))
    misses = [point for point in simulated if abs(point.error) > limit]
    return Verdict(passed=not misses, worst=worst, misses=misses,
                   refused=[point for point in points if point.refused])


def current_for(table, case, l, ic):
    # Pick a current that gives the case's width at this IC.
    width, finger = case[1], case[2]
    if finger is None:
        fingers = max(int(math.ceil(width / 10e-6 - 1e-9)), 1)
        finger = width / fingers
    return ic * table.is_square(l, finger) * width / l


def size_points(table, device, corner):
    # Size every point of one device at one corner.
    points = []
    for l in fit.LENGTHS:
        for ic in CHECK_IC:
            for case in CASES:
                point = Point(device, corner, case[0], l * 1e-6, ic)
                try:
                    current = current_for(table, case, l * 1e-6, ic)
                    point.size = table.width_for(ic, current, l * 1e-6, finger_width=case[2])
                    point.predicted = table.gm_over_id(point.size.ic, l * 1e-6, point.size.finger_width)
                    point.start = table.vgs(point.size.ic, l * 1e-6, 0.0, point.size.finger_width)
                except RangeError as error:
                    point.refused = str(error)
                points.append(point)
    return points


def bias_deck(device, corner, points, gates, source_bulk=0.0):
    """One deck that holds every sized device at its |VGS| with |VDS| = 0.6 V and the given |VSB|."""
    sign = fit.DEVICES[device]
    lines = ["* troic check gmid: %s %s %d C" % (device, corner, TEMP),
             ".lib cornerMOSlv.lib %s" % corner, ".temp %d" % TEMP,
             "vs s 0 %g" % (sign * source_bulk),
             "vd d s %g" % (sign * fit.DRAIN_VOLTAGE)]
    for index, (point, gate) in enumerate(zip(points, gates), 1):
        size = point.size
        lines.append("vg%d g%d s %.7f" % (index, index, sign * gate))
        lines.append("xm%d d g%d s 0 %s w=%.4fu l=%gu ng=%d" % (
            index, index, device, size.w * 1e6, size.l * 1e6, size.fingers))
    lines += [".control"] + fit.save_vectors(device, len(points), ("ids", "gm"))
    lines.append("op")
    lines += fit.write_vectors(device, len(points), ("ids", "gm"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(device, corner, points, folder, source_bulk=0.0):
    """Bias every sized point at its current and fill in the simulated gm/ID.

    The gate voltages start from each point's start and take Newton steps
    on log ID until each current is within 0.1% of its target. Returns the
    number of steps; each point's gate holds its final |VGS|.
    """
    sized = [point for point in points if not point.refused]
    gates = [point.start for point in sized]
    for step in range(1, SETTLE_STEPS + 1):
        vectors = spice.run(bias_deck(device, corner, sized, gates, source_bulk), Path(folder) / ("step_%d" % step),
                            rows=1)
        settled = True
        for index, point in enumerate(sized, 1):
            try:
                current = abs(vectors["ids_%d" % index][0])
                gm = abs(vectors["gm_%d" % index][0])
            except KeyError as error:
                raise CheckError("the run in %s wrote no vector %s" % (folder, error))
            if not (current > 0 and gm > 0):
                raise CheckError("%s carries no current at VGS = %.4f V in %s" % (point.key, gates[index - 1], folder))
            point.simulated = gm / current
            point.gate = gates[index - 1]
            offset = math.log(point.size.id / current)
            if abs(offset) > CURRENT_TOLERANCE:
                settled = False
                gates[index - 1] += offset / point.simulated
        if settled:
            return step
    raise CheckError("%s %s: the currents did not settle within %d bias steps in %s"
                     % (device, corner, SETTLE_STEPS, folder))


def run_check(build="build", corners=fit.CORNERS, devices=tuple(fit.DEVICES), jobs=None, say=print):
    """Run the whole check and return its verdict and points."""
    groups = []
    for corner in corners:
        for device in devices:
            table = Device.load(device, corner, TEMP, build)
            groups.append((device, corner, size_points(table, device, corner)))

    # Simulate each device and corner in its own folder
    def work(group):
        device, corner, points = group
        folder = Path(build) / "check" / "gmid" / ("%s_%s" % (device, corner))
        steps = simulate(device, corner, points, folder)
        say("check gmid: %s %s, %d points biased in %d steps"
            % (device, corner, sum(not p.refused for p in points), steps), flush=True)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for future in [pool.submit(work, group) for group in groups]:
            future.result()
    points = [point for _, _, group in groups for point in group]
    return judge(points), points


def report(verdict, points, say=print):
    # Print the worst error of each length and IC, per device and corner, then the verdict.
    say("check gmid: largest |error| of gm/ID over the %d sizes, in %%, limit %g%%" % (len(CASES), LIMIT * 100))
    groups = {}
    for point in points:
        groups.setdefault((point.device, point.corner), []).append(point)
    for (device, corner), group in groups.items():
        say("%s %s %d °C" % (device, corner, TEMP))
        say("  L (um) " + "".join("%9s" % ("IC %g" % ic) for ic in CHECK_IC))
        for l in fit.LENGTHS:
            cells = []
            for ic in CHECK_IC:
                errors = [p.error for p in group if p.l == l * 1e-6 and p.ic == ic and not p.refused]
                cells.append("%9s" % ("%+.1f" % (100 * max(errors, key=abs)) if errors else "refused"))
            say("  %6g " % l + "".join(cells))
        simulated = [p for p in group if not p.refused]
        if simulated:
            worst = max(simulated, key=lambda p: abs(p.error))
            say("  worst: %+.2f%% at %s" % (100 * worst.error, worst.key))
    for point in verdict.refused:
        say("refused: %s: %s" % (point.key, point.refused))
    for point in verdict.misses:
        say("MISS: %s: %+.2f%%" % (point.key, 100 * point.error))
    worst = verdict.worst
    say("check gmid: worst %+.2f%% at %s; %d misses, %d refused"
        % (100 * worst.error, worst.key, len(verdict.misses), len(verdict.refused)))
    say("check gmid: %s" % ("PASS" if verdict.passed else "FAIL"))
