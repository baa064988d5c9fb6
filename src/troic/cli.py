# troic command line
import argparse
import os
import re
import shlex
import sys

# A negative value with a SPICE suffix or unit, such as -5u
NEGATIVE_VALUE = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z]*$")


class Parser(argparse.ArgumentParser):
    """An argument parser that reads -5u as a value, not as an option.

    argparse takes only plain negative numbers such as -5 as values, so a
    negative current with its suffix would be refused as an unknown option
    before troic could say what is wrong with it.
    """

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self._negative_number_matcher = NEGATIVE_VALUE


def job_count(jobs):
    """The processes to run at once: the usable core count by default, and never fewer than one."""
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise ValueError("--jobs takes 1 or more processes, not %d" % jobs)
    return jobs


def command_size(arguments):
    from troic.sizing import amp, predict, report, spec
    jobs = job_count(arguments.jobs)
    command = "troic size amp %s" % arguments.spec
    design_spec = spec.read_spec(arguments.spec)
    say = lambda text, **keywords: print(text, flush=True)
    say("size: sizing %s from %s" % (design_spec["name"], arguments.spec))
    design = amp.size_amp(design_spec, arguments.build, say=say)
    vdd, stretch_vdd = design_spec["supply"]["vdd"], design_spec["supply"]["stretch"]
    say("size: predicting %d corners at %s °C, at %g V and at the stretch supply of %g V, %d at once" % (
        len(predict.CORNERS), ", ".join("%g" % temp for temp in predict.TEMPERATURES), vdd, stretch_vdd,
        min(jobs, len(predict.CORNERS) * len(predict.TEMPERATURES))))
    predictions = predict.predict(design, arguments.build, (vdd, stretch_vdd), jobs=jobs, say=say)
    points = predict.points_at(predictions, 0)
    predict.check(points)
    # Print the stretch supply and refuse nothing there
    try:
        stretch = predict.points_at(predictions, 1)
    except predict.PredictionError as error:
        stretch = "At %g V the prediction finds no operating point: %s." % (stretch_vdd, error)
    switches = {(prediction.corner, prediction.temp): prediction.switch for prediction in predictions}
    worst = max(points, key=lambda point: point.total)
    for path in report.write_outputs(design, points, stretch, switches, arguments.build, command):
        say("size: wrote %s" % path)
    say("size: worst predicted total %.2f uA at %s, %g °C; smallest margin %+.0f mV" % (
        worst.total * 1e6, worst.corner, worst.temp,
        1e3 * min(margin for point in points for margin in point.margins.values())))
    gain, bandwidth, margin = (predict.lowest(points, key) for key in ("gain_db", "gbw_mhz", "pm_deg"))
    short = sum(1 for point in points if predict.shortfalls(point, design_spec["targets"]))
    say("size: predicted loop: lowest DC gain %.1f dB at %s, %g °C, GBW %.2f MHz at %s, %g °C, phase margin %.1f° "
        "at %s, %g °C; %d of %d points short of a design target" % (
            gain.loop["gain_db"], gain.corner, gain.temp, bandwidth.loop["gbw_mhz"], bandwidth.corner,
            bandwidth.temp, margin.loop["pm_deg"], margin.corner, margin.temp, short, len(points)))
    return 0


def command_layout(arguments):
    from troic.layout.amp import layout_amp
    layout_amp(arguments.build)
    return 0


def command_check_layout(arguments):
    from troic.checks.layout import LayoutReport, check_layout
    failed = 0
    for number, path in enumerate(arguments.paths, 1):
        print("check layout: [%d/%d] %s" % (number, len(arguments.paths), path), flush=True)
        try:
            report = check_layout(path)
        except RuntimeError as error:
            # A KLayout failure inside the check fails this GDS and lets the others run.
            report = LayoutReport(source=path, findings=["the check stopped: %s" % error])
        cell = " (%s)" % report.cell if report.cell else ""
        if report.passed:
            print("PASS %s%s: %s" % (path, cell, report.summary), flush=True)
            continue
        failed += 1
        print("FAIL %s%s: %d finding(s)" % (path, cell, len(report.findings)), flush=True)
        for finding in report.findings:
            print("  %s: %s" % (path, finding), flush=True)
    print("check layout: %d of %d GDS passed" % (len(arguments.paths) - failed, len(arguments.paths)), flush=True)
    return 1 if failed else 0


def command_wiring(arguments):
    from troic.layout import wiring
    from troic.sizing import cells
    nets = arguments.net or list(cells.QUIET_NETS)
    print("wiring: summing the capacitors on %s in %d netlists" % (", ".join(nets), len(arguments.paths)),
          flush=True)
    measured = wiring.measure(arguments.paths, nets)
    for path, cell, found in measured:
        for net in nets:
            entry = found[net]
            if not entry.capacitors:
                continue
            partners = ", ".join("%s %.2f" % (partner, value * 1e15) for partner, value in entry.largest(4))
            print("wiring: %s %s %.2f fF in %d capacitors; largest partners %s (%s)"
                  % (cell, net, entry.total * 1e15, entry.capacitors, partners, path), flush=True)
    for net in nets:
        total = sum(found[net].total for _, _, found in measured)
        cells_with = sum(1 for _, _, found in measured if found[net].capacitors)
        print("wiring: %s %.2f fF summed over %d of %d netlists" % (net, total * 1e15, cells_with, len(measured)),
              flush=True)
    return 0


def command_fit(arguments):
    from troic import fit
    requests = [(device, corner, temp) for device in arguments.device for corner in arguments.corner
                for temp in arguments.temp]
    fit.fit_tables(requests, build=arguments.build, jobs=job_count(arguments.jobs))
    return 0


def command_classab(arguments):
    from troic import classab
    if arguments.ratio is not None:
        ratio = classab.parse_value(arguments.ratio, "ratio")
        theta = classab.theta_for_ratio(ratio)
        print("classab: a peak-to-quiescent ratio of %g takes Θ = arccos(-1/(r - 1))" % ratio)
    else:
        theta = classab.check_theta(classab.parse_value(arguments.theta, "theta"))
    result = classab.study(theta, classab.parse_value(arguments.ipeak, "peak current"),
                           classab.parse_value(arguments.vdd, "supply"))
    classab.report(result)
    return 0 if result["passed"] else 1


def command_distort(arguments):
    from troic import distortion
    # Refuse options that this study would ignore, before anything runs
    if arguments.riq is not None and arguments.structure != "degenerated":
        raise ValueError("--riq sets the degenerated pair only")
    if not arguments.simulate and (arguments.ic, arguments.length, arguments.corner) != (None, None, None):
        raise ValueError("--ic, --length and --corner set the devices of --simulate only")
    if arguments.simulate and arguments.structure == "degenerated":
        raise ValueError("--simulate runs the single MOS and the pair, not the degenerated pair")
    arguments.riq = 200.0 if arguments.riq is None else arguments.riq
    item = distortion.transfer(arguments.structure, arguments.region, arguments.riq)
    entries = distortion.read_table(arguments.table)
    results = distortion.study(item)
    rows = distortion.compare(results, entries, item.structure, item.region, arguments.riq)
    if item.structure == "degenerated":
        print("distort: R·Iq = %g UT" % arguments.riq)
    passed = distortion.report(item, results, rows)
    if arguments.simulate:
        from troic import distortion_simulation
        passed = distortion_simulation.run(arguments, results) and passed
    return 0 if passed else 1


def command_check_gmid(arguments):
    from troic.checks import gmid
    verdict, points = gmid.run_check(arguments.build, corners=arguments.corner)
    gmid.report(verdict, points)
    return 0 if verdict.passed else 1


def command_mc(arguments):
    from troic import mc
    if arguments.samples < 2:
        raise ValueError("--samples takes 2 or more, not %d" % arguments.samples)
    statistics = shlex.join(["troic", "mc", arguments.runs, "--samples", str(arguments.samples), "--simulation",
                             arguments.simulation, "--limits", arguments.limits, "--row", arguments.row,
                             "--report", arguments.report])
    met = mc.run(arguments.runs, arguments.samples, arguments.limits, arguments.row, arguments.report,
                 arguments.simulation, statistics, mc.source_commit(),
                 say=lambda text: print(text, flush=True))
    return 0 if met else 1


def main(argv=None):
    parser = Parser(prog="troic", description="Size CMOS circuits by the inversion coefficient.")
    commands = parser.add_subparsers(dest="command", required=True)

    fitting = commands.add_parser("fit", help="fit the EKV model to the kit's devices in ngspice")
    fitting.add_argument("--device", nargs="+", required=True, metavar="DEVICE",
                         help="sg13_lv_nmos or sg13_lv_pmos; several may follow")
    fitting.add_argument("--corner", nargs="+", required=True, metavar="CORNER",
                         help="mos_tt, mos_ss, mos_ff, mos_sf or mos_fs; several may follow")
    fitting.add_argument("--temp", nargs="+", required=True, metavar="TEMP",
                         help="temperature in °C, -55 to 150; several may follow")
    fitting.add_argument("--build", default="build", help="build folder (default: build)")
    fitting.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    fitting.set_defaults(handler=command_fit)

    study = commands.add_parser("classab", help="conduction angle of a class-AB output, equations 6.2 to 6.7")
    angle = study.add_mutually_exclusive_group(required=True)
    angle.add_argument("--theta", metavar="RAD", help="half conduction angle in rad, over 0 and up to π")
    angle.add_argument("--ratio", metavar="R", help="peak-to-quiescent current ratio, 2 or more")
    study.add_argument("--ipeak", required=True, metavar="A", help="peak drain current IDmax, such as 60u")
    study.add_argument("--vdd", default="1.2", metavar="V", help="supply for the output power (default: 1.2)")
    study.set_defaults(handler=command_classab)

    distort = commands.add_parser("distort", help="recompute Table A.2 of the thesis by FFT")
    distort.add_argument("structure", choices=["mos", "diffpair", "degenerated"],
                         help="single MOS, differential pair, or pair degenerated by a resistor")
    distort.add_argument("--region", choices=["weak", "strong"], default="weak",
                         help="weak or strong inversion (default: weak)")
    distort.add_argument("--riq", type=float, default=None, metavar="RATIO",
                         help="R·Iq over UT of the degenerated pair (default: 200)")
    distort.add_argument("--table", default="tests/fixtures/thesis_table_a2.toml", metavar="FILE",
                         help="the Table A.2 values (default: tests/fixtures/thesis_table_a2.toml)")
    distort.add_argument("--simulate", action="store_true",
                         help="also run the transfer on sg13_lv_nmos devices in ngspice")
    distort.add_argument("--ic", type=float, default=None, metavar="IC",
                         help="IC of each simulated device at its bias (default: 0.03 weak, 10 strong)")
    distort.add_argument("--length", type=float, default=None, metavar="UM",
                         help="length of the simulated devices in um (default: 2)")
    distort.add_argument("--corner", default=None, help="corner of the simulated devices (default: mos_tt)")
    distort.add_argument("--build", default="build", help="build folder with the lookup tables (default: build)")
    distort.set_defaults(handler=command_distort)

    size = commands.add_parser("size", help="size a circuit from its specification file")
    size.add_argument("circuit", choices=["amp"], help="amp: bb_buffer")
    size.add_argument("spec", metavar="SPEC", help="specification file, such as specs/bb_buffer.toml")
    size.add_argument("--build", default="build", help="build folder (default: build)")
    size.add_argument("--jobs", type=int, default=None,
                      help="corners and temperatures predicted at once (default: the core count)")
    size.set_defaults(handler=command_size)

    layout = commands.add_parser("layout", help="lay out a circuit's cells from the kit's PCells")
    layout.add_argument("circuit", choices=["amp"], help="amp: bb_buffer")
    layout.add_argument("--build", default="build", help="build folder (default: build)")
    layout.set_defaults(handler=command_layout)

    check = commands.add_parser("check", help="check a built cell")
    checks = check.add_subparsers(dest="check", required=True)
    check_layout = checks.add_parser("layout", help="check each GDS for closed guard rings and row-end dummies")
    check_layout.add_argument("paths", nargs="+", metavar="GDS", help="GDS file with a single top cell")
    check_layout.set_defaults(handler=command_check_layout)
    check_gmid = checks.add_parser("gmid", help="compare predicted gm/ID with ngspice at every corner, 27 °C")
    check_gmid.add_argument("--build", default="build", help="build folder that holds the tables (default: build)")
    check_gmid.add_argument("--corner", nargs="+", default=["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"],
                            metavar="CORNER", help="corners to check (default: all five)")
    check_gmid.set_defaults(handler=command_check_gmid)

    measure = commands.add_parser("wiring", help="sum the extracted capacitance on nets of extracted netlists")
    measure.add_argument("paths", nargs="+", metavar="NETLIST",
                         help="extracted netlist, such as build/signoff/bb_buffer/netlists/output_stage.spice")
    measure.add_argument("--net", action="append", metavar="NET",
                         help="net to measure, with its pieces NET__*; may repeat (default: A, B, Z1 and Z2)")
    measure.set_defaults(handler=command_wiring)

    mismatch = commands.add_parser("mc", help="judge a row's mismatch samples that signoff sim ran, and report them")
    mismatch.add_argument("runs", metavar="RUNS", help="the --out folder of signoff sim, such as build/signoff/bb_buffer.mc")
    mismatch.add_argument("--samples", type=int, required=True, help="samples that signoff sim was asked for")
    mismatch.add_argument("--simulation", required=True, metavar="COMMAND",
                          help="the signoff sim command that ran the samples, for the report")
    mismatch.add_argument("--limits", default="signoff/bb_buffer.limits.toml",
                          help="limits file of the specification (default: signoff/bb_buffer.limits.toml)")
    mismatch.add_argument("--row", default="offset", help="specification row (default: offset)")
    mismatch.add_argument("--report", default="runs/mc_offset.md", help="report to write (default: runs/mc_offset.md)")
    mismatch.set_defaults(handler=command_mc)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (RuntimeError, ValueError, OSError) as error:
        print("troic: error: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
