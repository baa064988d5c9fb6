# EKV fit of the kit's devices
#
# Sweeps single-finger devices of the kit in batch ngspice over a grid of
# lengths, finger widths and source-to-bulk voltages, fits the EKV slope
# factor n, the specific current IS, the threshold VT0 and a
# velocity-saturation term λc to each sweep, and writes one lookup table per
# device, corner and temperature. doc/fit.md describes the method.
import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from troic import ekv, spice

# Devices and their polarity
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (-40, 27, 85)
TEMPERATURE_RANGE = (-55.0, 150.0)

# Sweep grid, in um and V. The gate sweep starts below 0 V because an NMOS
# at ff and 85 °C still carries an IC near 0.01 at VGS = 0.
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)
FINGER_WIDTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0)
SOURCE_BULK = (0.0, 0.3, 0.6)
GATE_SWEEP = (-0.2, 1.2, 0.005)
DRAIN_VOLTAGE = 0.6
DRAIN_SWEEP = (0.0, 1.2, 0.01)
DRAIN_IC = (0.1, 1.0, 10.0)

# Fit window and bounds
IC_WINDOW = (0.01, 30.0)
LEAKAGE_FLOOR = 1e-12   # A
LEAST_POINTS = 20
LAMBDA_BOUND = 5.0
BOUNDS = ([0.5, -60.0, 0.0], [4.0, 0.0, LAMBDA_BOUND])     # n, log IS, λc
TOLERANCE = 1e-12       # on the fitted parameters and the cost; see solve
STEP_LIMIT = 500
FORMAT = 2
ARRAY_GROUPS = ("sweep", "drain")      # parts of a table kept in its .npz file


class FitError(RuntimeError):
    """A device cannot be fitted."""


def sweep_points(sweep):
    # Return the points of a (start, stop, step) sweep.
    start, stop, step = sweep
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def check_request(device, corner, temp):
    # Refuse an unknown device, corner or temperature before any run.
    if device not in DEVICES:
        raise FitError("unknown device %r; the fit knows %s" % (device, ", ".join(DEVICES)))
    if corner not in CORNERS:
        raise FitError("unknown corner %r; the kit's MOS corners are %s" % (corner, ", ".join(CORNERS)))
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise FitError("temperature %r is not a number" % (temp,))
    low, high = TEMPERATURE_RANGE
    if not low <= temp <= high or not math.isfinite(temp):
        raise FitError("temperature %g °C is outside %g to %g °C" % (temp, low, high))
    return temp


def table_path(build, device, corner, temp):
    """build/lut/<device>/<corner>_<temp>.json"""
    return Path(build) / "lut" / device / ("%s_%g.json" % (corner, temp))


def arrays_path(path):
    """The .npz file beside a table's JSON that holds its sweep arrays."""
    return Path(path).with_suffix(".npz")


# Decks

def instance(device, index):
    # Name the model instance inside the kit's subcircuit.
    return "@n.xm%d.n%s" % (index, device)


def deck_header(title, corner, temp):
    return ["* %s" % title, ".lib cornerMOSlv.lib %s" % corner, ".temp %g" % temp]


def save_vectors(device, count, quantities):
    # Save each device's operating-point quantities at every sweep point.
    probes = ["%s[%s]" % (instance(device, index), quantity)
              for index in range(1, count + 1) for quantity in quantities]
    return ["save " + " ".join(probes[start:start + 20]) for start in range(0, len(probes), 20)]


def write_vectors(device, count, quantities, extra=()):
    """Copy each device's operating-point quantities into plain vectors and write them.

    extra holds more (name, expression) pairs to write.
    """
    pairs = [("%s_%d" % (quantity, index), "%s[%s]" % (instance(device, index), quantity))
             for index in range(1, count + 1) for quantity in quantities] + list(extra)
    names = [name for name, _ in pairs]
    lines = ["let %s = %s" % pair for pair in pairs]
    # Untype the copies, or ngspice writes a current as i(name)
    for start in range(0, len(names), 50):
        lines.append("settype notype " + " ".join(names[start:start + 50]))
    lines.append("write %s %s" % (spice.RAW, " ".join(names)))
    return lines


def transfer_deck(device, corner, temp, source_bulk):
    """Gate sweep of every length and finger width at one VSB, with VDS = 0.6 V."""
    sign = DEVICES[device]
    lines = deck_header("troic fit: %s %s %g C, VSB = %g V, gate sweep" % (device, corner, temp, source_bulk),
                        corner, temp)
    lines += ["vsweep sweep 0 0",
              "vs s 0 %g" % (sign * source_bulk),
              "eg g s sweep 0 %d" % sign,
              "vd d s %g" % (sign * DRAIN_VOLTAGE)]
    index = 0
    for length in LENGTHS:
        for width in FINGER_WIDTHS:
            index += 1
            lines.append("xm%d d g s 0 %s w=%gu l=%gu ng=1" % (index, device, width, length))
    start, stop, step = GATE_SWEEP
    lines += [".control"] + save_vectors(device, index, ("ids", "gm", "gds"))
    lines += ["dc vsweep %g %g %g" % (start, stop, step)]
    lines += write_vectors(device, index, ("ids", "gm", "gds"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drain_deck(device, corner, temp, gates):
    """Drain sweep of every length and finger width at three gate voltages, VSB = 0.

    gates[i][j] holds the three VGS of length i and finger width j.
    """
    sign = DEVICES[device]
    lines = deck_header("troic fit: %s %s %g C, drain sweep" % (device, corner, temp), corner, temp)
    lines += ["vsweep sweep 0 0", "ed d 0 sweep 0 %d" % sign]
    index = 0
    for i, length in enumerate(LENGTHS):
        for j, width in enumerate(FINGER_WIDTHS):
            for gate in gates[i][j]:
                index += 1
                lines.append("vg%d g%d 0 %.6f" % (index, index, sign * gate))
                lines.append("xm%d d g%d 0 0 %s w=%gu l=%gu ng=1" % (index, index, device, width, length))
    start, stop, step = DRAIN_SWEEP
    lines += [".control"] + save_vectors(device, index, ("ids", "gds"))
    lines += ["dc vsweep %g %g %g" % (start, stop, step)]
    lines += write_vectors(device, index, ("ids", "gds"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Fitting

def fit_sweep(gate, current, gm, temp):
    """Fit n, IS and λc to one gate sweep and read VT0 off it.

    gate, current and gm are the sweep in V, A and S (magnitudes). Returns a
    dict with n, is (A), lambda_c, vt0 (V) and the rms and largest relative
    gm/ID error of the fit inside the IC window.
    """
    result, = fit_sweeps(gate, [current], [gm], temp)
    return result


def fit_sweeps(gate, currents, gms, temp):
    """Fit n, IS and λc to several gate sweeps of one gate voltage grid at once; return a result a sweep.

    The window moves with IS, so each sweep is fitted again until its window
    holds the same points as the fit before it, at most four times. All
    sweeps that still move are fitted together, so that each step of the
    least-squares solver costs one array operation for all of them. At the
    shortest NMOS lengths the cost can hold two minima in λc, and the fit
    keeps the one that its path from λc = 0 reaches.
    """
    ut = ekv.thermal_voltage(temp)
    count, points = len(currents), len(gate)
    valid = np.zeros((count, points), dtype=bool)
    current = np.ones((count, points))
    ratio = np.ones((count, points))
    parameters = np.zeros((count, 3))
    for index, (sweep_current, sweep_gm) in enumerate(zip(currents, gms)):
        sweep_current, sweep_gm = np.asarray(sweep_current, dtype=float), np.asarray(sweep_gm, dtype=float)
        # Drop the leakage floor, where gm/ID no longer follows the channel
        usable = (sweep_current > LEAKAGE_FLOOR) & (sweep_gm < sweep_current / ut)
        if usable.sum() < LEAST_POINTS:
            raise SweepError(index, "the sweep carries current at only %d points" % usable.sum())
        valid[index] = usable
        current[index, usable] = sweep_current[usable]
        ratio[index, usable] = sweep_gm[usable] / sweep_current[usable]

        # Start from the weak-inversion plateau and the IC = 2 point
        peak = int(np.argmax(np.where(usable, ratio[index], -np.inf)))
        slope = 1.0 / (ut * ratio[index, peak])
        half = peak + np.nonzero(usable[peak:] & (ratio[index, peak:] * slope * ut <= 0.5))[0]
        if half.size == 0:
            raise SweepError(index, "the sweep never leaves weak inversion (gm/ID stays above half its plateau)")
        parameters[index] = (slope, math.log(current[index, half[0]] / 2.0), 0.0)

    # Fit log(gm/ID) inside each window, moving the windows with IS
    measured = np.log(ratio)
    fitted = np.zeros((count, points), dtype=bool)
    moving = np.ones(count, dtype=bool)
    for _ in range(4):
        ic = current / np.exp(parameters[:, 1:2])
        window = valid & (ic >= IC_WINDOW[0]) & (ic <= IC_WINDOW[1])
        moving &= ~np.all(window == fitted, axis=1)
        if not moving.any():
            break
        for index in np.nonzero(moving & (window.sum(axis=1) < LEAST_POINTS))[0]:
            raise SweepError(index, "only %d points of the sweep fall inside IC %g to %g"
                             % (window[index].sum(), IC_WINDOW[0], IC_WINDOW[1]))
        fitted[moving] = window[moving]
        parameters[moving] = solve(parameters[moving], current[moving], measured[moving], window[moving], ut)

    # Errors of the fit inside the final windows, and VT0
    results = []
    residuals, _ = log_gm_model(parameters, current, measured, fitted, ut)
    for index in range(count):
        errors = np.expm1(np.abs(residuals[index, fitted[index]]))
        slope, log_specific, velocity = parameters[index]
        specific = math.exp(log_specific)
        results.append({"n": slope, "is": specific, "lambda_c": velocity,
                        "vt0": gate_at(gate[valid[index]], current[index, valid[index]], ekv.VT0_IC * specific),
                        "rms_error": float(np.sqrt(np.mean(errors ** 2))), "max_error": float(errors.max())})
    return results


class SweepError(FitError):
    """A sweep that cannot be fitted, with its place among the sweeps fitted together."""

    def __init__(self, index, message):
        super().__init__(message)
        self.index = index


def log_gm_model(parameters, current, measured, window, ut):
    """Residuals log(model gm/ID) − log(measured gm/ID) and their Jacobian, zero outside each window.

    parameters holds n, log IS and λc of each sweep in its rows.
    """
    slope, log_specific, velocity = (parameters[:, column:column + 1] for column in range(3))
    ic = np.where(window, current / np.exp(log_specific), 1.0)
    model = ekv.normalized_gm(ic, velocity) / (slope * ut)
    residuals = np.where(window, np.log(model) - measured, 0.0)
    slopes = ekv.normalized_gm_slopes(ic, velocity)
    jacobian = np.stack((np.broadcast_to(-1.0 / slope, ic.shape), -slopes["log_ic"], slopes["lambda_c"]), axis=-1)
    return residuals, jacobian * window[..., None]


def solve(parameters, current, measured, window, ut):
    """Least squares of each sweep's residuals by Levenberg-Marquardt, all sweeps stepping together.

    Each parameter stays inside BOUNDS: one that sits on a bound while the
    step would carry it out is held there for that step, and so is one that
    no residual depends on, which would leave the step undefined. A sweep
    stops when its step or its cost reduction falls under TOLERANCE, or when
    no damping finds a lower cost, which is a stationary point.
    """
    lower, upper = np.array(BOUNDS[0]), np.array(BOUNDS[1])
    parameters = np.clip(parameters, lower, upper)
    residuals, jacobian = log_gm_model(parameters, current, measured, window, ut)
    cost = np.sum(residuals * residuals, axis=1)
    # Refuse a start whose cost is no number: no step could lower it, and the sweep would stop there unfitted
    for index in np.nonzero(~np.isfinite(cost) | ~np.all(np.isfinite(jacobian), axis=(1, 2)))[0]:
        raise SweepError(int(index), "the fit's residuals or their slopes are not finite at its start")
    transposed = jacobian.transpose(0, 2, 1)
    scale = np.maximum(np.diagonal(transposed @ jacobian, axis1=1, axis2=2), 1e-300).max(axis=1)
    damping = 1e-3 * scale
    running = np.arange(len(parameters))
    for _ in range(STEP_LIMIT):
        if running.size == 0:
            return parameters
        # Step every sweep that still runs
        now, transposed = parameters[running], jacobian[running].transpose(0, 2, 1)
        gradient = (transposed @ residuals[running][..., None])[..., 0]
        normal = transposed @ jacobian[running]
        diagonal = np.diagonal(normal, axis1=1, axis2=2)
        # Hold a parameter on a bound that the step would cross, and one that no residual depends on
        held = ((now <= lower) & (gradient > 0)) | ((now >= upper) & (gradient < 0)) | (diagonal <= 0.0)
        # Take a held parameter's row and column out of the step
        system = normal + damping[running, None, None] * (diagonal[:, :, None] * np.eye(3))
        system = np.where(held[:, :, None] | held[:, None, :], 0.0, system) + held[:, :, None] * np.eye(3)
        step = np.linalg.solve(system, np.where(held, 0.0, -gradient)[..., None])[..., 0]
        trial = np.clip(now + step, lower, upper)
        trial_residuals, trial_jacobian = log_gm_model(trial, current[running], measured[running], window[running], ut)
        trial_cost = np.sum(trial_residuals * trial_residuals, axis=1)

        # Keep a step that lowers the cost and ease the damping; else damp harder
        better = trial_cost <= cost[running]
        small = (np.all(np.abs(trial - now) <= TOLERANCE * (np.abs(trial) + TOLERANCE), axis=1) |
                 (cost[running] - trial_cost <= TOLERANCE * cost[running]))
        taken = running[better]
        parameters[taken], residuals[taken], jacobian[taken] = trial[better], trial_residuals[better], trial_jacobian[better]
        cost[taken] = trial_cost[better]
        damping[taken] = np.maximum(damping[taken] / 3.0, 1e-15 * scale[taken])
        damping[running[~better]] *= 4.0
        running = running[~(better & small) & (damping[running] <= 1e20 * scale[running])]
    if running.size:
        raise SweepError(int(running[0]), "the least-squares fit did not converge in %d steps" % STEP_LIMIT)
    return parameters


def gate_at(gate, current, target):
    """VGS at which a rising sweep first carries a current, by interpolation in log ID."""
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError("the sweep does not cross %.3g A" % target)
    k = above[0]
    low, high = math.log(current[k - 1]), math.log(current[k])
    return float(gate[k - 1] + (gate[k] - gate[k - 1]) * (math.log(target) - low) / (high - low))


# Runs

def task_folder(build, device, corner, temp, name):
    return Path(build) / "lut" / "runs" / ("%s_%s_%g" % (device, corner, temp)) / name


def run_transfer(build, device, corner, temp, source_bulk):
    # Run the gate sweep at one VSB and return its arrays as [length][width][point].
    folder = task_folder(build, device, corner, temp, "vsb_%g" % source_bulk)
    rows = len(sweep_points(GATE_SWEEP))
    vectors = spice.run(transfer_deck(device, corner, temp, source_bulk), folder, rows=rows)
    shape = (len(LENGTHS), len(FINGER_WIDTHS), rows)
    return {quantity: np.abs(np.array([vectors["%s_%d" % (quantity, k + 1)] for k in range(shape[0] * shape[1])]))
            .reshape(shape) for quantity in ("ids", "gm", "gds")}


def run_drain(build, device, corner, temp, gates):
    # Run the drain sweeps and return arrays as [length][width][gate][point].
    folder = task_folder(build, device, corner, temp, "drain")
    rows = len(sweep_points(DRAIN_SWEEP))
    vectors = spice.run(drain_deck(device, corner, temp, gates), folder, rows=rows)
    shape = (len(LENGTHS), len(FINGER_WIDTHS), len(DRAIN_IC), rows)
    count = shape[0] * shape[1] * shape[2]
    return {quantity: np.abs(np.array([vectors["%s_%d" % (quantity, k + 1)] for k in range(count)])).reshape(shape)
            for quantity in ("ids", "gds")}


def fit_transfer(device, corner, temp, sweeps):
    """Fit every length and finger width of the VSB = 0 sweep; return the parameter grids."""
    gate = sweep_points(GATE_SWEEP)
    zero = sweeps[0.0]
    grids = {key: np.zeros((len(LENGTHS), len(FINGER_WIDTHS)))
             for key in ("n", "is_square", "vt0", "lambda_c", "rms_error", "max_error")}
    threshold = np.zeros((len(LENGTHS), len(FINGER_WIDTHS), len(SOURCE_BULK)))
    places = [(i, j) for i in range(len(LENGTHS)) for j in range(len(FINGER_WIDTHS))]
    try:
        results = fit_sweeps(gate, [zero["ids"][i, j] for i, j in places], [zero["gm"][i, j] for i, j in places], temp)
    except SweepError as error:
        i, j = places[error.index]
        raise FitError("%s %s %g °C, L = %g um, finger %g um: %s" % (device, corner, temp, LENGTHS[i],
                                                                     FINGER_WIDTHS[j], error))
    for (i, j), result in zip(places, results):
        for key in ("n", "vt0", "lambda_c", "rms_error", "max_error"):
            grids[key][i, j] = result[key]
        grids["is_square"][i, j] = result["is"] * LENGTHS[i] / FINGER_WIDTHS[j]
        # Read the threshold at each VSB at the same current as VT0
        for k, source_bulk in enumerate(SOURCE_BULK):
            threshold[i, j, k] = gate_at(gate, sweeps[source_bulk]["ids"][i, j], ekv.VT0_IC * result["is"])
    grids["vt_body"] = threshold
    return grids


def drain_gates(sweeps, grids):
    # Pick the three VGS of each drain sweep from the fitted IS.
    gate = sweep_points(GATE_SWEEP)
    gates = np.zeros((len(LENGTHS), len(FINGER_WIDTHS), len(DRAIN_IC)))
    for i, length in enumerate(LENGTHS):
        for j, width in enumerate(FINGER_WIDTHS):
            specific = grids["is_square"][i, j] * width / length
            for k, ic in enumerate(DRAIN_IC):
                gates[i, j, k] = gate_at(gate, sweeps[0.0]["ids"][i, j], ic * specific)
    return gates


def significant(values, digits):
    """Round an array to significant digits.

    The tables keep six digits of the fitted parameters and five of the
    swept values, as they did when they were text, so that the sizing and
    the gm/ID check read the same numbers whatever the file format.
    """
    values = np.asarray(values, dtype=float)
    magnitude = np.floor(np.log10(np.abs(values), out=np.zeros_like(values), where=values != 0))
    scale = 10.0 ** (digits - 1 - magnitude)
    return np.round(values * scale) / scale


def make_table(device, corner, temp, sweeps, grids, gates, drain):
    """Assemble the lookup table; its sweep and drain arrays go to the .npz file."""
    return {
        "format": FORMAT,
        "written_by": "troic fit --device %s --corner %s --temp %g" % (device, corner, temp),
        "device": device, "corner": corner, "temp": temp, "ut": ekv.thermal_voltage(temp),
        "grid": {"lengths_um": list(LENGTHS), "finger_widths_um": list(FINGER_WIDTHS),
                 "source_bulk": list(SOURCE_BULK), "gate_sweep": list(GATE_SWEEP),
                 "drain_voltage": DRAIN_VOLTAGE, "drain_sweep": list(DRAIN_SWEEP), "drain_ic": list(DRAIN_IC),
                 "ic_window": list(IC_WINDOW)},
        "fit": {key: significant(value, 6).tolist() for key, value in grids.items()},
        "sweep": {"ids": significant([sweeps[v]["ids"] for v in SOURCE_BULK], 5),
                  "gm": significant([sweeps[v]["gm"] for v in SOURCE_BULK], 5),
                  "gds": significant(sweeps[0.0]["gds"], 5)},
        "drain": {"vgs": significant(gates, 6), "ids": significant(drain["ids"], 5),
                  "gds": significant(drain["gds"], 5)},
    }


def write_table(table, path):
    """Write a table as its JSON and, beside it, its sweep and drain arrays as .npz.

    Both go through temporary files and the JSON comes last, so that a crash
    leaves no half table and a JSON on disk always has its arrays.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = arrays_path(path)
    text = {key: value for key, value in table.items() if key not in ARRAY_GROUPS}
    text["arrays"] = arrays.name
    temporary_text, temporary_arrays = path.with_name(path.name + ".part"), arrays.with_name(arrays.name + ".part")
    try:
        temporary_text.write_text(json.dumps(text, separators=(",", ":")) + "\n")
        with open(temporary_arrays, "wb") as handle:
            np.savez(handle, **{"%s_%s" % (group, key): np.asarray(value, dtype=float)
                                for group in ARRAY_GROUPS for key, value in table.get(group, {}).items()})
        os.replace(temporary_arrays, arrays)
        os.replace(temporary_text, path)
    finally:
        for temporary in (temporary_text, temporary_arrays):
            if temporary.exists():
                temporary.unlink()


def fit_table(build, device, corner, temp, threads=1):
    """Sweep, fit and write one table; return its path. Runs in a worker process."""
    with ThreadPoolExecutor(max_workers=threads) as pool:
        runs = {source_bulk: pool.submit(run_transfer, build, device, corner, temp, source_bulk)
                for source_bulk in SOURCE_BULK}
        sweeps = {source_bulk: run.result() for source_bulk, run in runs.items()}
    grids = fit_transfer(device, corner, temp, sweeps)
    gates = drain_gates(sweeps, grids)
    drain = run_drain(build, device, corner, temp, gates)
    path = table_path(build, device, corner, temp)
    write_table(make_table(device, corner, temp, sweeps, grids, gates, drain), path)
    return path


def fit_tables(requests, build="build", jobs=None, say=print):
    """Fit every (device, corner, temp) of requests and return the table paths.

    One worker a table, as many at once as jobs (default: the core count);
    with fewer tables than jobs, each table runs its gate sweeps side by
    side. A table is written only once its runs and fit have passed. After
    the first failure no new table starts, and the failure is raised once
    the running ones have ended.
    """
    requests = [(device, corner, check_request(device, corner, temp)) for device, corner, temp in requests]
    spice.kit_models()
    spice.ngspice()
    jobs = max(jobs or len(os.sched_getaffinity(0)), 1)
    threads = max(min(jobs // max(len(requests), 1), len(SOURCE_BULK)), 1)
    started = time.monotonic()
    paths = []
    pool = ProcessPoolExecutor(max_workers=min(jobs, len(requests)) or 1)
    try:
        futures = {pool.submit(fit_table, build, *request, threads): request for request in requests}
        for number, future in enumerate(as_completed(futures), 1):
            path = future.result()
            paths.append(path)
            say("fit: [%d/%d] %s %s %g °C -> %s (%.0f s)" % (number, len(requests), *futures[future], path,
                                                         time.monotonic() - started), flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return paths
