# Miller array GDS
#
# Writes build/gds/miller_array.gds for the sign-off of the generator alone,
# from the kit's PCells, with CC1 and CC2 as the schematic in
# cells/miller_array.spice has them.
import argparse
from pathlib import Path

from troic.layout import amp, bridge, miller


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the Miller array.")
    parser.add_argument("--side", type=float, default=12.355e-6, help="unit side in metres")
    parser.add_argument("--units", type=int, default=4, help="units of each capacitor")
    parser.add_argument("--build", default="build", help="build folder")
    arguments = parser.parse_args()

    # Describe both capacitors
    capacitors = [miller.Capacitor("CC1", ("OUT", "Z1"), arguments.side, arguments.side, arguments.units),
                  miller.Capacitor("CC2", ("OUT", "Z2"), arguments.side, arguments.side, arguments.units)]
    build = Path(arguments.build)

    # Make the unit PCell and the array
    print("miller: making the cmim unit PCell", flush=True)
    pcells = bridge.make_pcells(miller.pcell_variants(capacitors), build / "pcells" / "miller_array_pcells.gds")
    cell = miller.miller_array("miller_array", capacitors, pcells)
    path = build / "gds" / "miller_array.gds"
    amp.write_cell(cell, path)
    x0, y0, x1, y1 = (v for corner in cell.bounding_box() for v in corner)
    print("miller: miller_array %.2f x %.2f um, %.0f um2 -> %s" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), path),
          flush=True)


if __name__ == "__main__":
    main()
