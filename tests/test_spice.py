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


def raw_file(path, names, rows, flags="real", count=None, extra=b""):
    # Write a small binary raw file of ngspice's layout.
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: %s" % flags,
              "No. Variables: %d" % (len(names) if count is None else count), "No. Points: %d" % len(rows),
              "Variables:"] + ["\t%d\t%s\tvoltage" % (index, name) for index, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes() + extra)
    return path


def test_read_raw_takes_every_vector(tmp_path):
    vectors = spice.read_raw(raw_file(tmp_path / "a.raw", ["v(sweep)", "x"], [[0.0, 1.0], [0.5, 2.0]]))
    assert list(vectors) == ["v(sweep)", "x"]
    assert vectors["x"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("damage", ["no binary marker", "short data", "count", "complex", "variable line"])
def test_read_raw_refuses_a_garbled_file(tmp_path, damage):
    path = tmp_path / "a.raw"
    if damage == "no binary marker":
        path.write_text("Title: test\nNo. Variables: 1\n")
    elif damage == "short data":
        raw_file(path, ["x"], [[1.0], [2.0]])
        path.write_bytes(path.read_bytes()[:-4])
    elif damage == "count":
        raw_file(path, ["x"], [[1.0]], count=2)
    elif damage == "complex":
        raw_file(path, ["x"], [[1.0]], flags="complex")
    else:
        path.write_bytes(b"Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\tzero\n" + b"Binary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_run_returns_the_written_vectors(tmp_path):
    vectors = spice.run(DECK, tmp_path / "run", rows=3)
    assert vectors["current"] == pytest.approx([0.0, 0.5e-3, 1e-3])
    assert (tmp_path / "run" / ".spiceinit").is_file()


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
