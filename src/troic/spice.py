# Batch ngspice
#
# Runs one deck in its own folder with the IHP SG13G2 models and reads back
# the vectors it wrote. Every run is single-threaded; parallel runs are the
# caller's, one folder each.
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
RAW = "out.raw"
RUN_LIMIT = 1800        # seconds; a run this long has hung and fails
# A warning on the way, such as a singular matrix that gmin stepping then
# clears, is no failure; these lines are.
TROUBLE = re.compile(r"^\s*error|abort|no convergence|too small|iteration limit|could not find|unknown|not found|"
                     r"source stepping failed", re.IGNORECASE)


class SpiceError(RuntimeError):
    """ngspice could not run, or its run cannot be trusted."""


def kit_models():
    # Locate the kit's ngspice folder under PDK_ROOT.
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds %s" % KIT)
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    for needed in (folder / ".spiceinit", folder / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            raise SpiceError("the kit %s is not complete under PDK_ROOT=%s: %s is missing" % (KIT, root, needed))
    return folder


def ngspice():
    # Find ngspice on PATH.
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, rows=None):
    """Run a deck that ends in `write out.raw ...` and return its vectors by name.

    rows, when given, is the number of points each vector must hold.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    program = ngspice()

    # Prepare the run folder
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    raw = folder / RAW
    if raw.exists():
        raw.unlink()
    (folder / "deck.sp").write_text(deck)

    # Run ngspice
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice did not finish within %d s in %s" % (RUN_LIMIT, folder))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble or not raw.is_file():
        detail = "\n".join(trouble[:10]) or log[-1500:]
        raise SpiceError("ngspice failed in %s (exit %d):\n%s" % (folder, result.returncode, detail))

    # Read the vectors back
    vectors = read_raw(raw)
    for name, values in vectors.items():
        if rows is not None and len(values) != rows:
            raise SpiceError("%s holds %d points of %s where %d were swept" % (raw, len(values), name, rows))
        if not np.all(np.isfinite(values)):
            raise SpiceError("%s holds a value that is not finite in %s" % (raw, name))
    return vectors


def read_raw(path):
    """Read a real binary raw file of ngspice into {name: array}."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError("%s is not a binary raw file" % path)
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SpiceError("unreadable variable line in %s: %r" % (path, line))
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError("%s has no variable or point count" % path)
    if "complex" in fields.get("Flags", ""):
        raise SpiceError("%s holds complex data, which this reader does not take" % path)
    if len(names) != count:
        raise SpiceError("%s lists %d variables where it announces %d" % (path, len(names), count))
    start = marker + len(b"Binary:\n")
    if len(blob) - start != 8 * count * points:
        raise SpiceError("%s holds %d bytes of data where %d x %d values were announced"
                         % (path, len(blob) - start, points, count))
    data = np.frombuffer(blob, dtype="<f8", offset=start)
    table = data.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
