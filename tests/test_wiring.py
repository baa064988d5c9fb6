# Wiring capacitance tests
#
# The sums run on a netlist summed by hand and on one extracted netlist of
# summing_mirror, which is also held against signoff's own total and against
# a hand calculation of one coupling from the kit's Magic coefficients.
from pathlib import Path

import pytest

from troic import cli
from troic.layout import wiring

CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "wiring_hand.spice"
EXTRACTED = CASES / "summing_mirror_extracted.spice"

# signoff's pex figure summing_mirror.wiring_fF of the run that left EXTRACTED
SIGNOFF_WIRING_FF = 120.31625

# B's bus and BL's bus in that layout (um): 1.5 apart edge to edge and side by
# side from x = 26.545, where B's bus starts, to 73.215, where it ends on its
# strap. The kit's Magic deck gives Metal2 beside Metal2 40.981 aF·um/um over
# the spacing less 0.033 um.
BUS_SPACING = 1.5
BUS_OVERLAP = 73.215 - 26.545
METAL2_SIDEWALL = (40.981, -0.033)


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_hand_summed_nets_match():
    cell, capacitors = wiring.read_capacitors(HAND)
    found = wiring.net_wiring(capacitors, ["A", "B"])
    print("\n%s: A %.3f fF, B %.3f fF" % (cell, found["A"].total * 1e15, found["B"].total * 1e15))
    assert cell == "handcell"
    assert found["A"].total == pytest.approx(1.90e-15, rel=1e-9)
    assert found["B"].total == pytest.approx(0.65e-15, rel=1e-9)
    assert found["A"].capacitors == 4
    assert found["A"].partners == pytest.approx({"VSS": 1.5e-15, "B": 0.25e-15, "A": 0.1e-15, "VDD": 0.05e-15})


@pytest.mark.parametrize("first, second", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_largest_partner_comes_first_in_either_order(first, second):
    found = wiring.net_wiring([("B", "X", first), ("B__piece", "Y", second)], ["B"])["B"]
    ranked = found.largest()
    print("\npartners %s" % ranked)
    assert ranked[0][1] == max(first, second) and ranked[1][1] == min(first, second)
    assert ranked[0][0] == ("X" if first > second else "Y")
    assert found.largest(1) == ranked[:1]


def test_extracted_total_matches_signoff():
    _, capacitors = wiring.read_capacitors(EXTRACTED)
    total = sum(value for _, _, value in capacitors) * 1e15
    print("\nsummed %.5f fF against signoff's %.5f fF" % (total, SIGNOFF_WIRING_FF))
    assert total == pytest.approx(SIGNOFF_WIRING_FF, rel=1e-6)


def test_coupling_of_the_quiet_bus_matches_a_hand_calculation():
    # Hand value: 40.981 / (1.5 - 0.033) aF/um over 46.67 um, 1.30 fF.
    measured = wiring.measure([EXTRACTED], ["B"])[0][2]["B"]
    coefficient, offset = METAL2_SIDEWALL
    hand = coefficient / (BUS_SPACING + offset) * BUS_OVERLAP * 1e-18
    print("\nB to BL: extracted %.3f fF, by hand %.3f fF" % (measured.partners["BL"] * 1e15, hand * 1e15))
    assert measured.partners["BL"] == pytest.approx(hand, rel=0.1)
    assert measured.largest(1)[0][0] == "VSS"


@pytest.mark.parametrize("line, message", [
    ("Cw9 A VSS 1.5q", "unknown scale"),
    ("Cw9 A VSS abc", "no number"),
    ("Cw9 A VSS", "two nodes and a value"),
    ("Cw9 A VSS 1f m=2", "two nodes and a value"),
    ("Cw9 A VSS -1f", "negative"),
])
def test_a_garbled_capacitor_fails(tmp_path, line, message):
    path = write(tmp_path, ".subckt cell A VSS\n%s\n.ends\n" % line)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_capacitors(path)


def test_a_continued_capacitor_fails(tmp_path):
    path = write(tmp_path, ".subckt cell A VSS\nCw0 A VSS\n+ 1f\n.ends\n")
    with pytest.raises(wiring.WiringError, match="two nodes and a value"):
        wiring.read_capacitors(path)
    path = write(tmp_path, ".subckt cell A VSS\nCw0 A VSS 1f\n+ m=2\n.ends\n")
    with pytest.raises(wiring.WiringError, match=r"\+ line"):
        wiring.read_capacitors(path)


def test_a_missing_or_cellless_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.read_capacitors(tmp_path / "absent.spice")
    with pytest.raises(wiring.WiringError, match="no .subckt"):
        wiring.read_capacitors(write(tmp_path, "Cw0 A VSS 1f\n"))


def test_a_net_that_no_netlist_holds_fails():
    with pytest.raises(wiring.WiringError, match="touches Z1"):
        wiring.measure([HAND], ["A", "Z1"])
    with pytest.raises(wiring.WiringError, match="no net"):
        wiring.measure([HAND], [])
    with pytest.raises(wiring.WiringError, match="named twice"):
        wiring.measure([HAND], ["A", "a"])


def test_cli_prints_each_net_and_fails_on_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["wiring", str(HAND), "--net", "A", "--net", "B"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "wiring: handcell A 1.90 fF in 4 capacitors" in printed
    assert "wiring: B 0.65 fF summed over 1 of 1 netlists" in printed
    assert cli.main(["wiring", str(HAND), str(tmp_path / "absent.spice"), "--net", "A"]) == 1
