# Kit PCells through KLayout
#
# Makes the requested SG13_dev device variants in `klayout -zz -r` and reads
# them back with gdstk.
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).with_name("pcell_bridge.py")


class BridgeError(RuntimeError):
    """The kit's PCells could not be made."""


def kit_klayout_folder():
    # Locate the kit's klayout folder under PDK_ROOT.
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BridgeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise BridgeError("the kit's klayout folder %s does not exist" % folder)
    return folder


def make_pcells(variants, output):
    """Make each variant {name, device, params} into one GDS and return its cells by name."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BridgeError("klayout is not on PATH")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    request = output.with_suffix(".json")
    request.write_text(json.dumps({"variants": variants}, indent=1) + "\n")

    # Run the bridge script in KLayout's own Python
    # The kit's PCell library writes preprocessed modules under fixed names in
    # the temporary folder and deletes them after loading, so runs that start
    # together share and remove each other's files. Each run gets its own folder.
    folder = kit_klayout_folder()
    if output.exists():
        output.unlink()
    with tempfile.TemporaryDirectory(prefix="troic-klayout-") as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(folder), TMPDIR=private, TMP=private, TEMP=private)
        result = subprocess.run(
            [klayout, "-zz", "-r", str(SCRIPT), "-rd", "request=%s" % request, "-rd", "output=%s" % output],
            env=environment, capture_output=True, text=True, timeout=600)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0 or not output.exists():
        # Give KLayout's own errors too, such as a kit library that failed to load.
        messages = [line for line in lines if "pcell bridge" in line or line.startswith("ERROR")]
        detail = "\n".join(messages) or "\n".join(lines)[-2000:]
        raise BridgeError("klayout could not make the PCells (exit %d):\n%s" % (result.returncode, detail))

    # Read the cells back and check that each one is there
    library = gdstk.read_gds(str(output))
    cells = {cell.name: cell for cell in library.cells}
    missing = [variant["name"] for variant in variants if variant["name"] not in cells]
    if missing:
        raise BridgeError("the bridge wrote no cell for %s" % ", ".join(missing))
    return cells
