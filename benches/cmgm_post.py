# Input gm over the common mode
#
# Runs after each run of the cmgm bench: reads the transient that the deck
# wrote to cmgm.txt, takes the open-loop gain at 100 kHz over the held
# period of each common-mode step, and prints gm_dev_pct, the deviation
# 100·(max - min)/(max + min) of the gain and so of the input stage's Gm,
# with the common modes of the least and the greatest gain and the gain at
# mid-supply.
import cmath
import math
import os
import sys
from pathlib import Path

# The deck's steps, which test_cmgm holds equal to its .param lines
STEP = 25e-3
RISE = 5e-6
DWELL = 15e-6
FREQUENCY = 100e3
COUNT = 49
LEAST_SAMPLES = 16          # samples a held period needs for its Fourier sums
EDGE = 1e-9                 # slack on the ends of a held period, s


class PostError(RuntimeError):
    """A transient that cannot be read or judged."""


def read_table(path):
    """Times, error voltages and output voltages from the wrdata file of the deck."""
    times, errors, outputs = [], [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError("%s cannot be read: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError("%s line %d is not four numbers: %s" % (path, number, line.strip()))
        if len(values) != 4 or values[0] != values[2] or not all(math.isfinite(value) for value in values):
            raise PostError("%s line %d is not a time, an error, the same time and an output: %s"
                            % (path, number, line.strip()))
        times.append(values[0])
        errors.append(values[1])
        outputs.append(values[3])
    if not all(later > earlier for earlier, later in zip(times, times[1:])):
        raise PostError("%s holds times that do not rise" % path)
    return times, errors, outputs


def phasor(times, values, start, frequency=FREQUENCY):
    """The complex amplitude of one frequency over one period from start, by the trapezoidal rule."""
    period = 1.0 / frequency
    total = 0j
    for index in range(1, len(times)):
        before = values[index - 1] * cmath.exp(-2j * math.pi * frequency * (times[index - 1] - start))
        after = values[index] * cmath.exp(-2j * math.pi * frequency * (times[index] - start))
        total += (before + after) / 2 * (times[index] - times[index - 1])
    return 2 * total / period


def gains(times, errors, outputs, count=COUNT):
    """The open-loop gain |v(out)/(v(inp) - v(inn))| at FREQUENCY over the held period of each step."""
    results = []
    for step in range(count):
        start, end = step * DWELL + RISE, (step + 1) * DWELL
        window = [index for index, time in enumerate(times) if start - EDGE <= time <= end + EDGE]
        if len(window) < LEAST_SAMPLES or times[window[0]] > start + EDGE or times[window[-1]] < end - EDGE:
            raise PostError("the held period of step %d, %.1f to %.1f us, holds %d samples and does not span it"
                            % (step, start * 1e6, end * 1e6, len(window)))
        chosen = [times[index] for index in window]
        error = phasor(chosen, [errors[index] for index in window], start)
        output = phasor(chosen, [outputs[index] for index in window], start)
        if not abs(error) > 0:
            raise PostError("step %d has no error signal at %g Hz" % (step, FREQUENCY))
        results.append(abs(output / error))
    return results


def figures(gain_list, vdd):
    """The printed figures from the gain at each step, in the order of the common modes."""
    if len(gain_list) != COUNT or not all(math.isfinite(gain) and gain > 0 for gain in gain_list):
        raise PostError("%d gains, of which not all are positive numbers; %d needed" % (len(gain_list), COUNT))
    greatest, least = max(gain_list), min(gain_list)
    middle = round(vdd / 2 / STEP)
    if not 0 <= middle < COUNT:
        raise PostError("mid-supply of %g V lies outside the steps" % vdd)
    return {"gm_dev_pct": 100 * (greatest - least) / (greatest + least),
            "cm_gm_least_v": gain_list.index(least) * STEP,
            "cm_gm_greatest_v": gain_list.index(greatest) * STEP,
            "gain_100k_mid": gain_list[middle]}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print("cmgm_post: the run's environment lacks or garbles %s" % error, file=sys.stderr)
        return 1
    try:
        table = read_table(folder / "cmgm.txt")
        result = figures(gains(*table), vdd)
    except PostError as error:
        print("cmgm_post: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
