# Parallel prediction tests
import os
import re
from pathlib import Path

import pytest
from conftest import fitted_build

from troic import cli
from troic.sizing import amp, predict
from troic.sizing.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bb_buffer.toml"
ORDER = [(corner[0], temp) for corner in predict.CORNERS for temp in predict.TEMPERATURES]
PROGRESS = r"size: \[(\d+)/15\] (tt|ss|ff|sf|fs), (-40|27|85) °C predicted \(\d+ s\)"


def say(text, **keywords):
    # Print a progress line of the sizing at once.
    print(text, flush=True)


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


def test_one_and_two_jobs_give_the_same_points_in_the_same_order(sized):
    build, design = sized
    supplies = (design.spec["supply"]["vdd"], design.spec["supply"]["stretch"])
    runs = {}
    for jobs in (1, 2):
        lines = []

        def record(text, **keywords):
            # Print a progress line and keep it.
            say(text)
            lines.append(text)

        print("\npredicting with %d job(s)" % jobs, flush=True)
        runs[jobs] = predict.predict(design, build, supplies, jobs=jobs, say=record)
        # One progress line a point, counted up as the points finish
        assert [int(re.fullmatch(PROGRESS, line).group(1)) for line in lines] == list(range(1, 16))
        assert [(prediction.corner, prediction.temp) for prediction in runs[jobs]] == ORDER
    assert [plain(prediction) for prediction in runs[2]] == [plain(prediction) for prediction in runs[1]]

    # The worker predicts tt, 27 °C as the sizing's own process does
    tables = predict.Tables(build, "mos_tt", 27.0, say)
    resistors = predict.passives.resistor_table(build, design.spec["resistors"]["width"], predict.TEMPERATURES)
    point = predict.predict_point(design, tables, resistors, predict.CORNERS[0], 27.0, supplies[0])
    assert runs[2][ORDER.index(("tt", 27.0))].points[0] == point
    assert runs[2][ORDER.index(("tt", 27.0))].switch == predict.switch_point(design, tables, point)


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
