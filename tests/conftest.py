# Shared test fixtures
import contextlib
import fcntl
import json
import os
from pathlib import Path

import pytest

from troic import fit
from troic.layout import quad

# Input pair sizes of the quads that the layout tests draw
QUAD_SIZES = {"n": quad.PairSize(w=12.5e-6, l=2e-6, fingers=4), "p": quad.PairSize(w=25e-6, l=1e-6, fingers=4)}


def write_device_table(build):
    """Write the project's device table with the input pairs at QUAD_SIZES, as `troic layout amp` reads it."""
    data = json.loads(sized_table().read_text())
    for row in data["devices"]:
        kind = {"MN1": "n", "MN2": "n", "MP1": "p", "MP2": "p"}.get(row["name"])
        if kind:
            row.update(w=QUAD_SIZES[kind].w, l=QUAD_SIZES[kind].l, fingers=QUAD_SIZES[kind].fingers)
    path = build / "size" / "bb_buffer.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return build


def sized_table():
    """The device table that `make size` writes, sized into build/size first if it is missing."""
    path = BUILD / "size" / "bb_buffer.json"
    if not path.is_file():
        from troic import cli
        fitted_build(fit.TEMPERATURES)
        with build_lock():
            # Size only if no other worker has sized while this one waited.
            if not path.is_file():
                print("\nsizing bb_buffer into %s" % BUILD, flush=True)
                assert cli.main(["size", "amp", str(BUILD.parent / "specs" / "bb_buffer.toml"),
                                 "--build", str(BUILD)]) == 0
    return path


# The tables that `make fit` writes, which `make test` makes first
BUILD = Path(__file__).resolve().parent.parent / "build"


@contextlib.contextmanager
def locked(path):
    """Hold an exclusive lock on a lock file for as long as the block runs; other workers wait for it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def build_lock():
    """The lock of the project's build folder.

    Parallel test workers share build/lut and build/size, so a worker that
    finds a file missing fits or sizes it under this lock. The fit and the
    sizing write each file through a temporary one, so a worker that finds
    a file present reads it without the lock.
    """
    return locked(BUILD / ".tests.lock")


def shared_folder(tmp_path_factory):
    """A temporary folder that every worker of this pytest run shares.

    Under pytest-xdist each worker has a temporary folder of its own inside
    the run's, so the run's folder is the shared one.
    """
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


def fitted_build(temperatures):
    """The project's build folder, holding the tables of both devices at every corner and temperature given.

    A table that is still missing, as when pytest runs without `make test`,
    is fitted into build/lut as `make fit` would write it.
    """
    requests = [(device, corner, temp) for temp in temperatures for corner in fit.CORNERS for device in fit.DEVICES]
    missing = [request for request in requests if not fit.table_path(BUILD, *request).is_file()]
    if missing:
        with build_lock():
            # Fit only what no other worker has fitted while this one waited.
            missing = [request for request in missing if not fit.table_path(BUILD, *request).is_file()]
            if missing:
                print("\nfitting the %d missing tables into %s" % (len(missing), BUILD / "lut"), flush=True)
                fit.fit_tables(missing, build=BUILD)
    return BUILD


@pytest.fixture(scope="session")
def tables():
    """Build folder with the fitted tables of both devices at every corner, 27 °C."""
    return fitted_build((27,))


@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    """Every leaf cell of `troic layout amp`, made once for the pytest run: its build folder and GDS by cell.

    The first worker that asks for the cells lays them out in a folder that
    all workers share, and lists them there, and the others read that list.
    The tests only read the folder.
    """
    import shutil

    from troic.layout import amp

    # A missing tool or kit is a failure, not a skip.
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH; the leaf cells cannot be generated")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the leaf cells cannot be generated")
    shared = shared_folder(tmp_path_factory)
    build, listing = shared / "layout", shared / "layout.json"
    with locked(shared / "layout.lock"):
        if not listing.is_file():
            print("\nlaying out the leaf cells into %s" % build, flush=True)
            paths = amp.layout_amp(write_device_table(build))
            listing.write_text(json.dumps([str(path) for path in paths]))
    return build, {Path(path).stem: Path(path) for path in json.loads(listing.read_text())}
