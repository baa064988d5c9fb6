# Node capacitance check tests
#
# The netlists in tests/cases are written for these tests. Three fixtures are
# signoff's own extractions, kept as signoff wrote them.
# tests/fixtures/output_stage_extracted.spice is signoff's extraction of the
# leaf cell output_stage (parasitics = "rc"), copied unchanged from the
# netlists folder of a sign-off run of bb_buffer.
# tests/fixtures/metal2_wire_100x1_extracted.spice and
# metal2_wire_100x10_extracted.spice are `signoff extract` of a single
# Metal2 rectangle of 100 um by 1 um and by 10 um, labelled A, in a scratch
# configuration of kind analog with parasitics = "c"; the project's
# configuration holds no such cell.
import math
import os
import re
from pathlib import Path

import pytest

from troic import cli
from troic.checks import nodes

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FIXTURES = TESTS / "fixtures"
OUTPUT_STAGE = FIXTURES / "output_stage_extracted.spice"
WIRES = {(100.0, 1.0): FIXTURES / "metal2_wire_100x1_extracted.spice",
         (100.0, 10.0): FIXTURES / "metal2_wire_100x10_extracted.spice"}
LIMIT = "40"


def run(capsys, path, *nets, limit=None):
    # Run `troic check nodes` and return its exit status, output and error.
    arguments = ["check", "nodes", str(path)] + [word for net in nets for word in ("--net", net)]
    arguments += ["--limit", limit] if limit is not None else []
    status = cli.main(arguments)
    captured = capsys.readouterr()
    print("troic %s: exit status %d\n%s%s" % (" ".join(arguments), status, captured.out, captured.err))
    return status, captured.out, captured.err


def figures(output):
    """{figure: value} of the lines 'name = number' that the check printed."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


# Limit

def test_a_at_39_ff_passes(capsys):
    status, output, _ = run(capsys, CASES / "nodes_a_39ff.spice", "A", "B", limit=LIMIT)
    assert status == 0
    assert figures(output) == pytest.approx({"cap_a_ff": 39.0, "cap_b_ff": 10.0})
    assert output.splitlines()[-1].startswith("check nodes: PASS")


def test_a_at_41_ff_fails(capsys):
    status, output, _ = run(capsys, CASES / "nodes_a_41ff.spice", "A", "B", limit=LIMIT)
    assert status == 1
    assert figures(output) == pytest.approx({"cap_a_ff": 41.0, "cap_b_ff": 10.0})
    verdict = output.splitlines()[-1]
    assert verdict.startswith("check nodes: FAIL") and "A (41.0000 fF)" in verdict and "B (" not in verdict


@pytest.mark.parametrize("case, order", [
    ("nodes_over_a45_b50.spice", ("A", "B")),
    ("nodes_over_a45_b50.spice", ("B", "A")),
    ("nodes_over_a50_b45.spice", ("A", "B")),
    ("nodes_over_a50_b45.spice", ("B", "A")),
])
def test_both_nets_over_are_reported(capsys, case, order):
    status, output, _ = run(capsys, CASES / case, *order, limit=LIMIT)
    assert status == 1
    lines = output.splitlines()
    # Print every figure first, in the order the nets were named
    assert [line.split(" = ")[0] for line in lines[:2]] == ["cap_%s_ff" % net.lower() for net in order]
    assert sorted(figures(output).values()) == pytest.approx([45.0, 50.0])
    assert lines[-1].startswith("check nodes: FAIL") and "A (" in lines[-1] and "B (" in lines[-1]


def test_without_limit_prints_figures_only(capsys):
    status, output, _ = run(capsys, CASES / "nodes_a_41ff.spice", "A", "B")
    assert status == 0
    assert output.splitlines() == ["cap_a_ff = 41.0000", "cap_b_ff = 10.0000"]


@pytest.mark.parametrize("limit", ["0", "-5", "nan"])
def test_limit_must_be_positive(capsys, limit):
    status, output, error = run(capsys, CASES / "nodes_a_39ff.spice", "A", limit=limit)
    assert status == 1 and output == "" and "--limit" in error


# Nets and pieces

def test_pieces_count_and_lookalikes_do_not(capsys):
    status, output, _ = run(capsys, CASES / "nodes_pieces.spice", "A", "B", "AB", "xdut_A")
    assert status == 0
    # A: A and A__x1 to VSS, A__label0xt3 to B; A to A__x1 adds nothing
    assert figures(output) == pytest.approx({"cap_a_ff": 19.0, "cap_b_ff": 80.0, "cap_ab_ff": 4.0,
                                             "cap_xdut_a_ff": 8.0})


def test_capacitor_between_a_and_b_counts_on_both():
    sums = {one.net: one.femtofarads for one in nodes.run_check(CASES / "nodes_pieces.spice", ["A", "B"])}
    print("A %.4f fF, B %.4f fF" % (sums["A"], sums["B"]))
    assert sums["A"] == pytest.approx(1 + 2 + 16) and sums["B"] == pytest.approx(16 + 64)


def test_capacitor_between_pieces_of_a_counts_zero():
    netlist = nodes.read_netlist(CASES / "nodes_pieces.spice")
    inner = [capacitor for capacitor in netlist.capacitors if capacitor.name == "C6"]
    assert [capacitor.nodes for capacitor in inner] == [("A", "A__x1")]
    print("C6 between A and A__x1, %.1f fF" % (inner[0].farads * 1e15))
    with_inner = nodes.net_sum(netlist, "A").femtofarads
    netlist.capacitors.remove(inner[0])
    assert nodes.net_sum(netlist, "A").femtofarads == pytest.approx(with_inner)


def test_value_forms_and_continuation(capsys):
    status, output, _ = run(capsys, CASES / "nodes_value_forms.spice", "A")
    assert status == 0
    assert figures(output) == pytest.approx({"cap_a_ff": 12.0})


def test_net_names_are_read_in_any_case(capsys):
    status, output, _ = run(capsys, CASES / "nodes_pieces.spice", "a")
    assert status == 0
    assert figures(output) == pytest.approx({"cap_a_ff": 19.0})


# Refusals

@pytest.mark.parametrize("case, words", [
    ("nodes_no_b.spice", "the net B has no piece"),
    ("nodes_garbled.spice", "'1.2xf' is not a number"),
    ("nodes_hierarchy.spice", "holds 2 subcircuits"),
    ("nodes_no_capacitor.spice", "the net A has no capacitor"),
    ("nodes_orphan_continuation.spice", "a continuation line follows no line"),
    ("nodes_negative.spice", "is negative"),
    ("nodes_model_capacitor.spice", "'cmodel' after the value"),
    ("nodes_include.spice", ".include reads another file"),
])
def test_refused_netlist_fails(capsys, case, words):
    status, output, error = run(capsys, CASES / case, "A", "B", limit=LIMIT)
    assert status == 1
    assert output == ""
    assert words in error


def test_missing_file_fails(capsys, tmp_path):
    status, output, error = run(capsys, tmp_path / "missing.spice", "A", "B", limit=LIMIT)
    assert status == 1 and output == "" and "cannot read the netlist" in error


def test_unreadable_file_fails(capsys, tmp_path):
    status, output, error = run(capsys, tmp_path, "A", limit=LIMIT)
    assert status == 1 and output == "" and "cannot read the netlist" in error


@pytest.mark.parametrize("nets, words", [
    (("A", "a"), "named twice"),
    (("A__x1",), "not a plain name"),
    (("xdut.A",), "not a plain name"),
])
def test_bad_net_names_fail(capsys, nets, words):
    status, output, error = run(capsys, CASES / "nodes_pieces.spice", *nets)
    assert status == 1 and output == "" and words in error


# Extracted netlists

def plain_sum(path, net):
    """Sum the capacitors on a net in fF by a second method, a regular expression over plain exponent values."""
    total = 0.0
    piece = re.compile(r"%s(__\S*)?" % re.escape(net))
    for first, second, value in re.findall(r"(?m)^C\w*[ \t]+(\S+)[ \t]+(\S+)[ \t]+([-+0-9.eE]+)[ \t]*$",
                                           path.read_text()):
        ends = [bool(piece.fullmatch(node)) for node in (first, second)]
        if ends.count(True) == 1:
            total += float(value) * 1e15
    return total


def test_output_stage_fixture(capsys):
    status, output, _ = run(capsys, OUTPUT_STAGE, "A", "B", limit=LIMIT)
    assert status == 0
    found = figures(output)
    expected = {"cap_a_ff": plain_sum(OUTPUT_STAGE, "A"), "cap_b_ff": plain_sum(OUTPUT_STAGE, "B")}
    print("second method: A %.4f fF, B %.4f fF" % (expected["cap_a_ff"], expected["cap_b_ff"]))
    # Every C line of the fixture must be one the second method reads
    lines = [line for line in OUTPUT_STAGE.read_text().splitlines() if line[:1] in "Cc"]
    assert len(lines) == 78
    assert found == pytest.approx(expected, rel=1e-4)
    assert found["cap_a_ff"] == pytest.approx(12.0, abs=0.1)
    assert found["cap_b_ff"] == pytest.approx(12.2, abs=0.1)


def kit_metal2_values():
    """Metal2 to substrate in the kit's Magic extraction rules, nominal variant: (aF/um², aF/um)."""
    # A missing kit is a failure, not a skip.
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the kit's extraction rules cannot be read")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    text = path.read_text()
    # Take the section of nominal capacitances, from its variants line to the next
    nominal = re.search(r"(?ms)^variants \(\)\n# Nominal capacitances\n(.*?)^variants ", text)
    assert nominal, "no section of nominal capacitances in %s" % path
    area = re.search(r"(?m)^\s*defaultareacap\s+allm2\s+metal2\s+(\S+)\s*$", nominal[1])
    perimeter = re.search(r"(?m)^\s*defaultperimeter\s+allm2\s+metal2\s+(\S+)\s*$", nominal[1])
    assert area and perimeter, "no Metal2 area or perimeter capacitance in %s" % path
    return float(area[1]), float(perimeter[1])


@pytest.mark.parametrize("size", sorted(WIRES))
def test_metal2_wire_against_hand_calculation(capsys, size):
    length, width = size
    area, perimeter = kit_metal2_values()
    hand = (area * length * width + perimeter * 2 * (length + width)) / 1000
    print("kit: Metal2 %.3f aF/um² and %.3f aF/um; wire %g um by %g um, by hand %.4f fF" % (
        area, perimeter, length, width, hand))
    status, output, _ = run(capsys, WIRES[size], "A")
    assert status == 0
    assert figures(output)["cap_a_ff"] == pytest.approx(hand, rel=0.02)
