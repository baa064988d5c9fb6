# Batch ngspice
#
# Runs one deck in its own folder with the IHP SG13G2 models through
# spicelib's ngspice runner and reads back the vectors it wrote with
# spicelib's raw reader. Every run is single-threaded; parallel runs are the
# caller's, one folder each.
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib.raw.raw_read import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"
RAW = "out.raw"
DECK = "deck.sp"
RUN_LIMIT = 1800        # seconds; a run this long has hung and fails
# A warning on the way, such as a singular matrix that gmin stepping then
# clears, is no failure; these lines are.
TROUBLE = re.compile(r"^\s*error|abort|no convergence|too small|iteration limit|could not find|unknown|not found|"
                     r"source stepping failed|not available", re.IGNORECASE)
# A figure as a bench prints it, with print or meas
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.IGNORECASE)


class SpiceError(RuntimeError):
    """ngspice could not run, or its run cannot be trusted."""


class KitNgspice(NGspiceSimulator):
    """spicelib's ngspice runner as the kit needs it.

    spicelib asks ngspice for a compatibility mode of its own choosing; the
    kit's models are written for ngspice's default behaviour, so none is set.
    """

    _compatibility_mode = None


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


def execute(deck, folder, raw=True):
    """Run a deck in its folder and return ngspice's log.

    The run fails on an error line, a non-zero exit, and, when raw is true,
    a missing raw file.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    simulator = KitNgspice.create_from(ngspice())

    # Prepare the run folder
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    logs = (folder / "deck.log", folder / "deck.err")
    for stale in (folder / RAW,) + logs:
        if stale.exists():
            stale.unlink()
    (folder / DECK).write_text(deck)

    # Run ngspice; the kit's .spiceinit reads PDK from the environment. Its
    # output goes to deck.log and its errors to deck.err. Standard output is
    # a pipe, which lets Python notice the end of the run at once rather than
    # by polling.
    os.environ.update(PDK=KIT, OMP_NUM_THREADS="1")
    try:
        with open(logs[1], "w") as errors:
            code = simulator.run(folder / DECK, cwd=folder, timeout=RUN_LIMIT, stdout=subprocess.PIPE,
                                 stderr=errors)
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice did not finish within %d s in %s" % (RUN_LIMIT, folder))
    log = "".join(path.read_text(errors="replace") for path in logs if path.is_file())
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if code != 0 or trouble or (raw and not (folder / RAW).is_file()):
        detail = "\n".join(trouble[:10]) or log[-1500:]
        raise SpiceError("ngspice failed in %s (exit %d):\n%s" % (folder, code, detail))
    return log


def run(deck, folder, rows=None):
    """Run a deck that ends in `write out.raw ...` and return its vectors by name.

    Names are lowercase, as ngspice writes them. rows, when given, is the
    number of points each vector must hold.
    """
    execute(deck, folder)
    raw = Path(folder).resolve() / RAW
    vectors = read_raw(raw)
    for name, values in vectors.items():
        if rows is not None and len(values) != rows:
            raise SpiceError("%s holds %d points of %s where %d were swept" % (raw, len(values), name, rows))
        if not np.all(np.isfinite(values)):
            raise SpiceError("%s holds a value that is not finite in %s" % (raw, name))
    return vectors


def printed(deck, folder):
    """Run a bench deck and return the figures it prints as `name = number` lines.

    A name printed twice, a value that is not finite and a run that prints
    no figure fail.
    """
    figures = {}
    for line in execute(deck, folder, raw=False).splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in figures:
            raise SpiceError("the run in %s prints %s twice" % (folder, name))
        if not np.isfinite(value):
            raise SpiceError("the run in %s prints %s = %s, which is not finite" % (folder, name, value))
        figures[name] = value
    if not figures:
        raise SpiceError("the run in %s prints no figure" % folder)
    return figures


def read_raw(path):
    """Read a raw file of ngspice, real or complex, into {name: array}.

    The file must hold one plot whose vectors have distinct names.
    """
    try:
        plots = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False).plots
        if len(plots) != 1:
            raise SpiceError("%s holds %d plots where one was written" % (path, len(plots)))
        plot = plots[0]
        names = plot.get_trace_names()
        if len(names) != plot.nVariables:
            raise SpiceError("%s lists %d vectors where it announces %d" % (path, len(names), plot.nVariables))
        if len(set(name.lower() for name in names)) != len(names):
            raise SpiceError("%s names a vector twice" % path)
        return {name.lower(): np.array(plot.get_wave(name)) for name in names}
    except SpiceError:
        raise
    except Exception as error:
        # spicelib raises its own, value and index errors on a garbled file
        raise SpiceError("%s cannot be read: %s: %s" % (path, type(error).__name__, error))
