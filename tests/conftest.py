# Shared test fixtures
import json
from pathlib import Path

import pytest

from troic import fit
from troic.layout import quad

# Input pair sizes of the quads that the layout tests draw
QUAD_SIZES = {"n": quad.PairSize(w=12.5e-6, l=2e-6, fingers=4), "p": quad.PairSize(w=25e-6, l=1e-6, fingers=4)}


def write_device_table(build):
    """Write a device table that holds only the input pairs, as `troic layout amp` reads it."""
    rows = [{"name": name, "w": QUAD_SIZES[kind].w, "l": QUAD_SIZES[kind].l, "fingers": QUAD_SIZES[kind].fingers}
            for name, kind in (("MN1", "n"), ("MP1", "p"))]
    path = build / "size" / "bb_buffer.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"devices": rows}))
    return build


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
