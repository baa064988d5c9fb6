# troic command line
import argparse
import sys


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="troic", description="Size CMOS circuits by the inversion coefficient.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="lay out a circuit's cells from the kit's PCells")
    layout.add_argument("circuit", choices=["amp"], help="amp: bb_buffer")
    layout.add_argument("--build", default="build", help="build folder (default: build)")
    layout.set_defaults(handler=command_layout)

    check = commands.add_parser("check", help="check a built cell")
    checks = check.add_subparsers(dest="check", required=True)
    check_layout = checks.add_parser("layout", help="check each GDS for closed guard rings and row-end dummies")
    check_layout.add_argument("paths", nargs="+", metavar="GDS", help="GDS file with a single top cell")
    check_layout.set_defaults(handler=command_check_layout)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (RuntimeError, ValueError, OSError) as error:
        print("troic: error: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
