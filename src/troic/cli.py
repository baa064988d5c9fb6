# troic command line
import argparse
import sys


def command_layout(arguments):
    from troic.layout.amp import layout_amp
    layout_amp(arguments.build)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="troic", description="Size CMOS circuits by the inversion coefficient.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="lay out a circuit's cells from the kit's PCells")
    layout.add_argument("circuit", choices=["amp"], help="amp: bb_buffer")
    layout.add_argument("--build", default="build", help="build folder (default: build)")
    layout.set_defaults(handler=command_layout)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (RuntimeError, ValueError, OSError) as error:
        print("troic: error: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
