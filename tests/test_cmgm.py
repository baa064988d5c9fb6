# Input gm bench tests
#
# Tests the post script of the cmgm bench on made-up transients, then runs
# the bench on the committed netlists at tt, 27 °C and holds its Gm against
# the loop probe at three common modes and against the Gm that `troic size`
# predicts where each pair works alone.
import importlib.util
import json
import math
import re

import pytest
from conftest import sized_table
from test_benches import CELLS, PARAMETERS, ROOT, TYPICAL, bench_deck

from troic import spice
from troic.sizing import passives

CASES = ROOT / "tests" / "cases"
PROBE_COMMON_MODES = (0.1, 0.6, 1.1)
PAIR_ALONE = {"PMOS": 0.3, "NMOS": 0.9}      # common modes where the switch's share is 0 and 1 at tt, 27 °C


def load_post():
    # Import the post script as a module.
    specification = importlib.util.spec_from_file_location("cmgm_post", ROOT / "benches" / "cmgm_post.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


post = load_post()


def made_transient(gain_list, samples=20, amplitude=2e-3, phase=-math.pi / 2):
    """Rows of time, error, time and output with one gain a step, sampled evenly as the deck's linearize does."""
    period = 1.0 / post.FREQUENCY
    step = period / samples
    end = post.COUNT * post.DWELL + period
    rows = []
    for index in range(int(round(end / step)) + 1):
        time = index * step
        # The gain changes during each step's rise, outside the held periods
        held = min(max(int(math.floor((time - post.RISE + 2 * post.EDGE) / post.DWELL)), 0), len(gain_list) - 1)
        error = amplitude * math.sin(2 * math.pi * post.FREQUENCY * time)
        output = gain_list[held] * amplitude * math.sin(2 * math.pi * post.FREQUENCY * time + phase)
        rows.append((time, error, time, output))
    return rows


def write_rows(path, rows):
    path.write_text("".join(" %.12e  %.12e  %.12e  %.12e \n" % row for row in rows))
    return path


def test_the_deck_steps_as_the_post_script_reads():
    text = (ROOT / "benches" / "cmgm.sp").read_text()
    values = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))
    print("deck parameters: %s" % values)
    scale = {"m": 1e-3, "u": 1e-6, "k": 1e3}

    def number(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    assert number(values["step"]) == pytest.approx(post.STEP)
    assert number(values["rise"]) == pytest.approx(post.RISE)
    assert number(values["dwell"]) == pytest.approx(post.DWELL)
    assert number(values["frequency"]) == pytest.approx(post.FREQUENCY)
    # The transient ends one period after the last step's rise
    stop = re.search(r"^tran \S+ (\S+) ", text, re.MULTILINE).group(1)
    assert number(stop) >= post.COUNT * post.DWELL
    assert round(PARAMETERS["vdd"] / post.STEP) + 1 == post.COUNT


@pytest.mark.parametrize("order", ["least first", "greatest first"])
def test_the_deviation_and_its_common_modes_follow_the_gains_in_either_order(tmp_path, order):
    gain_list = [10.0] * post.COUNT
    low, high = (5, 40) if order == "least first" else (40, 5)
    gain_list[low], gain_list[high] = 8.0, 12.0
    table = post.read_table(write_rows(tmp_path / "cmgm.txt", made_transient(gain_list)))
    measured = post.gains(*table)
    print("%s: gains at %d and %d read %.4f and %.4f" % (order, low, high, measured[low], measured[high]))
    assert measured == pytest.approx(gain_list, rel=1e-3)
    result = post.figures(measured, 1.2)
    assert result["gm_dev_pct"] == pytest.approx(20.0, rel=1e-3)
    assert result["cm_gm_least_v"] == pytest.approx(low * post.STEP)
    assert result["cm_gm_greatest_v"] == pytest.approx(high * post.STEP)
    assert result["gain_100k_mid"] == pytest.approx(10.0, rel=1e-3)


def test_a_deviation_just_past_the_row_reads_past_it(tmp_path):
    # Gains of 100 and 100·(115.1/84.9) give a deviation of 15.1%, just past the 15% of gm_flatness
    gain_list = [100.0] * post.COUNT
    gain_list[30] = 100.0 * 115.1 / 84.9
    result = post.figures(post.gains(*post.read_table(write_rows(tmp_path / "cmgm.txt",
                                                                  made_transient(gain_list)))), 1.2)
    print("deviation %.3f %%" % result["gm_dev_pct"])
    assert 15.0 < result["gm_dev_pct"] < 15.2


def test_a_missing_garbled_or_short_transient_fails(tmp_path):
    rows = made_transient([10.0] * post.COUNT)
    with pytest.raises(post.PostError, match="cannot be read"):
        post.read_table(tmp_path / "absent.txt")
    garbled = write_rows(tmp_path / "garbled.txt", rows)
    garbled.write_text(garbled.read_text() + " 1.0e-3 nan 1.0e-3 \n")
    with pytest.raises(post.PostError, match="line"):
        post.read_table(garbled)
    words = write_rows(tmp_path / "words.txt", rows)
    words.write_text(words.read_text().replace("e-", "x-", 1))
    with pytest.raises(post.PostError, match="not four numbers"):
        post.read_table(words)
    # A run that stopped before the last step's held period
    short = post.read_table(write_rows(tmp_path / "short.txt", rows[:len(rows) // 2]))
    with pytest.raises(post.PostError, match="does not span"):
        post.gains(*short)
    with pytest.raises(post.PostError, match="gains"):
        post.figures([10.0] * (post.COUNT - 1), 1.2)
    with pytest.raises(post.PostError, match="gains"):
        post.figures([10.0] * (post.COUNT - 1) + [float("nan")], 1.2)


def test_the_script_fails_without_its_environment_or_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "cannot be read" in capsys.readouterr().err


def probe_gain(folder, level):
    """|v(out)/(v(inp) - v(inn))| at 100 kHz from the loop probe's voltage injection, and |T| from both."""
    title, *body = (CASES / "cmgm_probe.sp").read_text().splitlines()
    deck = "\n".join([title] + TYPICAL + [".param %s=%g" % item for item in PARAMETERS.items()] +
                     [".param level=%g" % level] + [".include %s" % cell for cell in CELLS] + body) + "\n"
    print("bench: loop probe at %.2f V in %s" % (level, folder), flush=True)
    return spice.printed(deck, folder)


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """The cmgm bench at tt, 27 °C on the committed netlists: its gains at each step."""
    folder = tmp_path_factory.mktemp("cmgm")
    # The deck prints nothing and leaves its transient to the post script
    print("bench: running cmgm.sp in %s" % folder, flush=True)
    spice.execute(bench_deck(ROOT / "benches" / "cmgm.sp", CELLS), folder, raw=False)
    gain_list = post.gains(*post.read_table(folder / "cmgm.txt"))
    print("bench: gains from %.3f to %.3f" % (min(gain_list), max(gain_list)), flush=True)
    return gain_list


def test_the_stepped_transient_agrees_with_the_loop_probe(typical_run, tmp_path):
    for level in PROBE_COMMON_MODES:
        probe = probe_gain(tmp_path / ("probe_%g" % level), level)
        stepped = typical_run[round(level / post.STEP)]
        print("%.2f V: transient %.4f, probe %.4f, |T|/beta %.4f" % (level, stepped, probe["open_gain"],
                                                                   probe["loop_gain"] * 2))
        # The loop probe's |T| is the open-loop gain times the feedback factor of 1/2
        assert probe["loop_gain"] * 2 == pytest.approx(probe["open_gain"], rel=0.01)
        assert stepped == pytest.approx(probe["open_gain"], rel=0.03)


def test_the_bench_gm_agrees_with_the_prediction_where_each_pair_works_alone(typical_run):
    data = json.loads(sized_table().read_text())
    point = next(point for point in data["predicted"] if point["corner"] == "tt" and point["temp"] == 27)
    capacitors = [row for row in data["devices"] if row["name"] in ("CC1", "CC2")]
    total = sum(passives.capacitance("cap_typ", row["w"], row["units"]) for row in capacitors)
    assert len(capacitors) == 2
    common = point["common"]
    for pair, level in PAIR_ALONE.items():
        index = round(level / post.STEP)
        assert common["cm_v"][index] == pytest.approx(level)
        share = common["share"][index]
        # The switch's share shows which pair works
        assert share < 0.01 if pair == "PMOS" else share > 0.99
        measured = typical_run[index] * 2 * math.pi * post.FREQUENCY * total * 1e6
        predicted = common["gm_us"][index]
        print("%s pair alone at %.2f V: bench Gm %.2f uS, predicted %.2f uS (%+.1f %%), pairs' gm %.2f uS" % (
            pair, level, measured, predicted, 100 * (predicted / measured - 1), common["gm_pairs_us"][index]))
        assert predicted == pytest.approx(measured, rel=0.15)
