# Shared test fixtures
import json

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


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """Build folder with the fitted tables of both devices at every corner, 27 °C."""
    build = tmp_path_factory.mktemp("build")
    requests = [(device, corner, 27) for corner in fit.CORNERS for device in fit.DEVICES]
    print("\nfitting %d tables into %s" % (len(requests), build), flush=True)
    fit.fit_tables(requests, build=build)
    return build
