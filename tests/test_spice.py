# Batch ngspice tests
import numpy as np
import pytest

from troic import spice

DECK = """* one resistor
r1 a 0 1k
v1 a 0 1
.control
dc v1 0 1 0.5
let current = -i(v1)
settype notype current
write out.raw current
.endc
.end
"""


def raw_file(path, names, rows, flags="real", count=None, extra=b"", plot="DC transfer characteristic"):
    # Write a small binary raw file of ngspice's layout.
    header = ["Title: test", "Plotname: %s" % plot, "Flags: %s" % flags,
              "No. Variables: %d" % (len(names) if count is None else count), "No. Points: %d" % len(rows),
              "Variables:"] + ["\t%d\t%s\tvoltage" % (index, name) for index, name in enumerate(names)] + ["Binary:"]
    data = np.asarray(rows, dtype="<c16" if flags == "complex" else "<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes() + extra)
    return path


def test_read_raw_takes_every_vector(tmp_path):
    vectors = spice.read_raw(raw_file(tmp_path / "a.raw", ["v(sweep)", "x"], [[0.0, 1.0], [0.5, 2.0]]))
    assert list(vectors) == ["v(sweep)", "x"]
    assert vectors["x"].tolist() == [1.0, 2.0]


def test_read_raw_takes_complex_vectors(tmp_path):
    rows = [[1.0 + 0j, 0.5 - 0.25j], [10.0 + 0j, -0.125 + 2j]]
    vectors = spice.read_raw(raw_file(tmp_path / "a.raw", ["frequency", "V(OUT)"], rows, flags="complex",
                                      plot="AC Analysis"))
    assert list(vectors) == ["frequency", "v(out)"]
    assert vectors["v(out)"].tolist() == [0.5 - 0.25j, -0.125 + 2j]


@pytest.mark.parametrize("damage", ["no binary marker", "short data", "count", "complex flag over real data",
                                    "variable line", "same name twice", "two plots"])
def test_read_raw_refuses_a_garbled_file(tmp_path, damage):
    path = tmp_path / "a.raw"
    if damage == "no binary marker":
        path.write_text("Title: test\nNo. Variables: 1\n")
    elif damage == "short data":
        raw_file(path, ["x"], [[1.0], [2.0]])
        path.write_bytes(path.read_bytes()[:-4])
    elif damage == "count":
        raw_file(path, ["x"], [[1.0]], count=2)
    elif damage == "complex flag over real data":
        raw_file(path, ["x"], [[1.0]], flags="complex")
        path.write_bytes(path.read_bytes()[:-8])
    elif damage == "same name twice":
        raw_file(path, ["v(sweep)", "x", "X"], [[0.0, 1.0, 2.0]])
    elif damage == "two plots":
        second = raw_file(tmp_path / "b.raw", ["v(sweep)", "x"], [[0.5, 3.0]] * 40)
        raw_file(path, ["v(sweep)", "x"], [[0.0, 1.0]] * 40, extra=second.read_bytes())
    elif damage == "variable line":
        path.write_bytes(b"Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\tzero\n" + b"Binary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_run_returns_the_written_vectors(tmp_path, monkeypatch):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    vectors = spice.run(DECK, tmp_path / "run", rows=3)
    assert vectors["current"] == pytest.approx([0.0, 0.5e-3, 1e-3])
    # Keep every file of the run in its folder, none where troic was started
    assert {".spiceinit", "deck.sp", "deck.log", "deck.err", "out.raw"} <= {path.name for path in
                                                                               (tmp_path / "run").iterdir()}
    assert list(elsewhere.iterdir()) == []


def test_run_returns_complex_vectors_of_an_ac_run(tmp_path):
    deck = DECK.replace("v1 a 0 1", "v1 a 0 dc 1 ac 1").replace("r1 a 0 1k", "r1 a b 1k\nc1 b 0 1u").replace(
        "dc v1 0 1 0.5\nlet current = -i(v1)\nsettype notype current\nwrite out.raw current",
        "ac lin 3 100 300\nwrite out.raw v(b)")
    vectors = spice.run(deck, tmp_path / "run", rows=3)
    # Compare with the RC low-pass worked out by hand
    expected = [1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-6) for frequency in (100.0, 200.0, 300.0)]
    assert vectors["frequency"].real.tolist() == pytest.approx([100.0, 200.0, 300.0])
    assert vectors["v(b)"] == pytest.approx(expected, rel=1e-6)


def test_run_refuses_a_wrong_point_count(tmp_path):
    with pytest.raises(spice.SpiceError, match="where 4 were swept"):
        spice.run(DECK, tmp_path / "run", rows=4)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = DECK.replace("write out.raw current", "write out.raw nothing_of_that_name")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path / "run")


def test_run_fails_on_an_unknown_model(tmp_path):
    deck = DECK.replace("r1 a 0 1k", "xm1 a a 0 0 nokit_nmos w=1u l=1u")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")


def test_run_fails_on_a_value_that_is_not_finite(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "read_raw", lambda path: {"current": np.array([0.0, np.nan, 1.0])})
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.run(DECK, tmp_path / "run", rows=3)


def test_run_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(DECK, tmp_path / "run")


def test_run_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not complete"):
        spice.run(DECK, tmp_path / "run")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run(DECK, tmp_path / "run")


# Printed figures of a bench

PRINTING = "* printed figures\nv1 a 0 2\nr1 a 0 1k\n.control\nop\n%s\n.endc\n.end\n"


def test_printed_returns_each_figure(tmp_path):
    # Sweep the source to 1 V and 2 V, then print one figure and measure another
    control = "let current_ma = -i(v1)[1] * 1e3\nprint current_ma\nmeas dc volts find v(a) at = 1"
    figures = spice.printed(PRINTING.replace("op\n", "dc v1 1 2 1\n") % control, tmp_path / "run")
    assert figures == pytest.approx({"current_ma": 2.0, "volts": 1.0})


@pytest.mark.parametrize("control, message", [
    ("let x = 1\nprint x\nprint x", "prints x twice"),
    ("echo nothing here", "prints no figure"),
    ("let x = sqrt(-1)\nprint x", "ngspice failed|not finite|prints no figure"),
    ("print nothing_of_that_name", "ngspice failed"),
])
def test_printed_refuses_a_run_it_cannot_read(tmp_path, control, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(PRINTING % control, tmp_path / "run")
