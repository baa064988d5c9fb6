# Parallel prediction tests
import os
import re
import time
from pathlib import Path

import pytest
from conftest import fitted_build

from troic import cli
from troic.sizing import amp, predict
from troic.sizing.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bb_buffer.toml"
ORDER = [(corner[0], temp) for corner in predict.CORNERS for temp in predict.TEMPERATURES]
PROGRESS = r"size: \[(\d+)/(\d+)\] (tt|ss|ff|sf|fs), (-40|27|85) °C predicted \(\d+ s\)"
# A few points at three corners and all three temperatures, out of the
# specification's order; each real point takes seconds to predict.
FEW = [(predict.CORNERS[0], 27.0), (predict.CORNERS[1], 85.0), (predict.CORNERS[2], -40.0)]
HOLD_LIMIT = 300        # seconds that the held point waits for another to finish


def say(text, **keywords):
    # Print a progress line of the sizing at once.
    print(text, flush=True)


def recorder(lines):
    """A say function that prints each progress line and keeps it in lines."""
    def record(text, **keywords):
        # Print a progress line and keep it.
        say(text)
        lines.append(text)
    return record


def progress(lines, total):
    """The (corner, temp) of each progress line, in the order printed; the lines must count from 1 to total."""
    matches = [re.fullmatch(PROGRESS, line) for line in lines]
    assert all(matches), lines
    assert [(int(match.group(1)), int(match.group(2))) for match in matches] == [
        (number, total) for number in range(1, total + 1)]
    return [(match.group(3), float(match.group(4))) for match in matches]


def hold_back(first, marker, monkeypatch):
    """Make the point of the first task wait until another task has finished, so that the points finish out of order.

    Another task marks its end in its switch point, the last step of a
    task. The workers are forked from this process, so they run the
    wrapped functions.
    """
    point_function, switch_function = predict.predict_point, predict.switch_point

    def held_point(design, tables, resistors, corner, temp, vdd, sweep=False):
        # Wait at the held task's points until the marker exists.
        if (corner[0], temp) == first:
            deadline = time.monotonic() + HOLD_LIMIT
            while not marker.exists():
                if time.monotonic() > deadline:
                    raise RuntimeError("no other point finished within %d s of %s, %g °C" % (HOLD_LIMIT, *first))
                time.sleep(0.05)
        return point_function(design, tables, resistors, corner, temp, vdd, sweep=sweep)

    def marking_switch(design, tables, point):
        # Mark the end of any task but the held one.
        switch = switch_function(design, tables, point)
        if (point.corner, point.temp) != first:
            marker.touch()
        return switch

    monkeypatch.setattr(predict, "predict_point", held_point)
    monkeypatch.setattr(predict, "switch_point", marking_switch)


def plain(prediction):
    # Return a prediction as values that compare, with each PredictionError as its message.
    return (prediction.corner, prediction.temp, prediction.switch,
            [str(point) if isinstance(point, predict.PredictionError) else point for point in prediction.points])


def bare_point(design, tables, resistors, corner, temp, vdd, sweep=False):
    # Return a point with no figures, which takes no time to predict.
    return predict.Point(corner[0], temp, vdd)


def size_with(point_function, design, build, monkeypatch, capsys):
    """Run `troic size amp` on two jobs with the sizing and each point's prediction replaced; return status and error.

    The workers are forked from this process, so they run the replaced functions.
    """
    monkeypatch.setattr(amp, "size_amp", lambda spec, build, say: design)
    monkeypatch.setattr(predict, "predict_point", point_function)
    monkeypatch.setattr(predict, "switch_point", lambda design, tables, point: None)
    status = cli.main(["size", "amp", str(SPEC), "--build", str(build), "--jobs", "2"])
    error = capsys.readouterr().err
    print("\nexit %d: %s" % (status, error.strip()))
    return status, error


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """bb_buffer sized in a build folder of its own, from the project's tables."""
    build = tmp_path_factory.mktemp("parallel")
    (build / "lut").symlink_to(fitted_build(predict.TEMPERATURES) / "lut", target_is_directory=True)
    return build, amp.size_amp(read_spec(SPEC), build, say=say)


# Jobs

@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_jobs_under_one_are_refused(jobs, tmp_path, capsys):
    build = tmp_path / "build"
    status = cli.main(["size", "amp", str(SPEC), "--build", str(build), "--jobs", jobs])
    error = capsys.readouterr().err
    print("\n--jobs %s: exit %d: %s" % (jobs, status, error.strip()))
    assert status == 1
    assert error == "troic: error: --jobs takes 1 or more processes, not %s\n" % jobs
    assert not build.exists()


def test_one_and_two_jobs_give_the_same_points_in_the_same_order(sized, tmp_path, monkeypatch):
    build, design = sized
    supplies = (design.spec["supply"]["vdd"], design.spec["supply"]["stretch"])
    order = [(corner[0], temp) for corner, temp in FEW]

    # The sizing's own process predicts tt, 27 °C
    tables = predict.Tables(build, "mos_tt", 27.0, say)
    resistors = predict.passives.resistor_table(build, design.spec["resistors"]["width"], predict.TEMPERATURES)
    point = predict.predict_point(design, tables, resistors, predict.CORNERS[0], 27.0, supplies[0], sweep=True)
    switch = predict.switch_point(design, tables, point)

    runs, finished = {}, {}
    for jobs in (1, 2):
        lines = []
        if jobs == 2:
            hold_back(order[0], tmp_path / "finished", monkeypatch)
        print("\npredicting %d points with %d job(s)" % (len(FEW), jobs), flush=True)
        runs[jobs] = predict.predict(design, build, supplies, jobs=jobs, say=recorder(lines), tasks=FEW)
        finished[jobs] = progress(lines, len(FEW))
        assert [(prediction.corner, prediction.temp) for prediction in runs[jobs]] == order
    assert [plain(prediction) for prediction in runs[2]] == [plain(prediction) for prediction in runs[1]]

    # The first point finished after another on two jobs, so a pool that
    # returned the points as they finished would fail the order above.
    print("finished on one job: %s; on two: %s" % (finished[1], finished[2]))
    assert finished[1] == order
    assert finished[2][0] != order[0]

    # The worker predicts tt, 27 °C as the sizing's own process does
    assert runs[2][0].points[0] == point
    assert runs[2][0].switch == switch


def test_the_prediction_runs_every_corner_and_temperature_by_default(sized, monkeypatch):
    build, design = sized
    monkeypatch.setattr(predict, "predict_point", bare_point)
    monkeypatch.setattr(predict, "switch_point", lambda design, tables, point: None)
    lines = []
    predictions = predict.predict(design, build, (design.spec["supply"]["vdd"],), jobs=2, say=recorder(lines))
    assert sorted(progress(lines, len(ORDER))) == sorted(ORDER)
    assert [(prediction.corner, prediction.temp) for prediction in predictions] == ORDER


def test_a_prediction_error_in_a_worker_fails_the_command_with_its_message(sized, tmp_path, monkeypatch, capsys):
    build, design = sized

    def faulty(design, tables, resistors, corner, temp, vdd, sweep=False):
        # Fail at ss, 85 °C and 1.2 V only.
        if (corner[0], temp, vdd) == ("ss", 85.0, 1.2):
            raise predict.PredictionError("the test's fault")
        return bare_point(design, tables, resistors, corner, temp, vdd)

    status, error = size_with(faulty, design, build, monkeypatch, capsys)
    assert status == 1
    assert error == "troic: error: no operating point at ss, 85 °C, VDD = 1.2 V: the test's fault\n"
    assert not (build / "size" / "bb_buffer.json").exists()


def test_a_worker_that_crashes_fails_the_command(sized, monkeypatch, capsys):
    build, design = sized

    def crashing(design, tables, resistors, corner, temp, vdd, sweep=False):
        # Stop the worker process at ff, 27 °C as a crash would.
        if (corner[0], temp) == ("ff", 27.0):
            os._exit(3)
        return bare_point(design, tables, resistors, corner, temp, vdd)

    status, error = size_with(crashing, design, build, monkeypatch, capsys)
    assert status == 1
    assert re.fullmatch(r"troic: error: a worker of the prediction stopped before (tt|ss|ff|sf|fs), (-40|27|85) °C "
                        r"was predicted: .+\n", error)
    assert not (build / "size" / "bb_buffer.json").exists()
