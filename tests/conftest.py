# Shared test fixtures
import json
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
        print("\nsizing bb_buffer into %s" % BUILD, flush=True)
        assert cli.main(["size", "amp", str(BUILD.parent / "specs" / "bb_buffer.toml"), "--build", str(BUILD)]) == 0
    return path


# The tables that `make fit` writes, which `make test` makes first
BUILD = Path(__file__).resolve().parent.parent / "build"


def fitted_build(temperatures):
    """The project's build folder, holding the tables of both devices at every corner and temperature given.

    A table that is still missing, as when pytest runs without `make test`,
    is fitted into build/lut as `make fit` would write it.
    """
    requests = [(device, corner, temp) for temp in temperatures for corner in fit.CORNERS for device in fit.DEVICES]
    missing = [request for request in requests if not fit.table_path(BUILD, *request).is_file()]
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
    """Every leaf cell of `troic layout amp`, made once for the session: its build folder and GDS by cell."""
    import os
    import shutil

    from troic.layout import amp

    # A missing tool or kit is a failure, not a skip.
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH; the leaf cells cannot be generated")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the leaf cells cannot be generated")
    build = write_device_table(tmp_path_factory.mktemp("layout"))
    return build, {path.stem: path for path in amp.layout_amp(build)}
