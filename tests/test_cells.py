# Leaf cell plan tests
import json
import re
from pathlib import Path

import pytest

from conftest import sized_table
from troic.sizing import cells, netlist
from troic.sizing.amp import Part

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def parts():
    # Read the device table that `make size` writes.
    rows = json.loads(sized_table().read_text())["devices"]
    return {row["name"]: Part(**dict(row, nodes=tuple(row["nodes"]))) for row in rows}


def test_every_part_lies_in_one_leaf_cell(parts):
    cells.assign(parts)
    found = {}
    for name, part in parts.items():
        found.setdefault(part.cell, []).append(name)
    print("\n" + "\n".join("%s: %s" % (cell, " ".join(names)) for cell, names in found.items()))
    assert set(found) == set(cells.ORDER)


def test_a_part_that_no_cell_draws_is_refused(parts):
    extra = dict(parts, MX=Part("MX", "nmos", ("A", "B", "VSS", "VSS"), "test", w=1e-6, l=1e-6))
    with pytest.raises(cells.CellError, match="no leaf cell draws MX"):
        cells.assign(extra)


def test_a_cell_part_missing_from_the_table_is_refused(parts):
    fewer = {name: part for name, part in parts.items() if name != "MPOR"}
    with pytest.raises(cells.CellError, match="output_stage lists MPOR"):
        cells.assign(fewer)


def test_a_part_in_two_cells_is_refused(parts, monkeypatch):
    monkeypatch.setitem(cells.PASSIVE_CELLS, "zero_resistors", ("RZ1", "RZ2", "RB"))
    with pytest.raises(cells.CellError, match="RB lies in both"):
        cells.assign(dict(parts))


def test_ports_leave_out_the_nets_inside_a_cell(parts):
    cells.assign(parts)
    # X1 and X2 join the core's devices only, and MS2's inner nodes stay in its stack.
    assert cells.ports(parts, "bias_core", netlist.TOP_PORTS) == [
        "N1", "NS", "RN", "SU", "VABP", "VBP", "VCP", "VSW", "VSS"]
    assert cells.ports(parts, "startup_stack", netlist.TOP_PORTS) == ["SU", "VDD", "VSS"]
    # The Miller array touches neither rail.
    assert cells.ports(parts, "miller_array", netlist.TOP_PORTS) == ["OUT", "Z1", "Z2"]


def test_the_makefile_checks_every_cell_with_mos_rows():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^MOS_CELLS := ((?:.*\\\n)*.*)$", text, re.MULTILINE).group(1).replace("\\\n", " ").split()
    assert sorted(listed) == sorted(list(cells.QUAD_CELLS) + list(cells.MOS_CELLS))
