# Mismatch statistics of a bench
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BIN_WIDTH = 0.5         # in the row's unit, mV for the offset
BAR_LENGTH = 40         # characters of the fullest histogram bin
SAMPLE_FOLDER = re.compile(r"(?P<where>.+)_sample_(?P<number>\d+)")
ANALYSIS_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class SampleError(ValueError):
    """The samples cannot be read or judged."""


@dataclass
class Limit:
    row: str
    bench: str
    quantity: str
    maximum: float
    minimum: float
    unit: str
    lone_max: bool


@dataclass
class Sample:
    number: int
    value: float
    temperature: float
    where: str


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def three_sigma(self):
        return 3.0 * self.sigma

    @property
    def low(self):
        return self.mean - self.three_sigma

    @property
    def high(self):
        return self.mean + self.three_sigma


def read_limit(path, row):
    """The row's figure and limits from the specification's limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SampleError("%s cannot be read: %s" % (path, error)) from None
    entries = [entry for entry in table.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1:
        raise SampleError("%s holds %d rows named %s, not one" % (path, len(entries), row))
    entry = entries[0]
    bench, _, quantity = entry.get("figure", "").rpartition(".")
    if not bench or not quantity:
        raise SampleError("the row %s of %s names no figure BENCH.NAME" % (row, path))
    if "max" not in entry:
        raise SampleError("the row %s of %s has no max to judge the samples against" % (row, path))
    # Hold a lone max on both sides, as signoff does for a signed figure.
    maximum = float(entry["max"])
    minimum = float(entry.get("min", -maximum))
    return Limit(row, bench, quantity.lower(), maximum, minimum, entry.get("unit", ""), "min" not in entry)


def read_value(log, quantity):
    """The one value that a run's log prints as 'quantity = number'."""
    if not log.is_file():
        raise SampleError("the run folder %s has no run.log, so its sample has no value" % log.parent)
    text = log.read_text(errors="replace")
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        # Take every line that starts with the name, so that a garbled one is refused, not skipped.
        if not re.match(r"\s*%s\b" % re.escape(quantity), line, re.IGNORECASE):
            continue
        match = re.fullmatch(r"\s*%s\s*=\s*(\S+)\s*" % re.escape(quantity), line, re.IGNORECASE)
        try:
            value = float(match.group(1)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise SampleError("%s line %d is garbled: %r is not '%s = number'" % (log, number, line.strip(), quantity))
        if not math.isfinite(value):
            raise SampleError("%s line %d gives %s = %s, which is not finite" % (log, number, quantity, match.group(1)))
        values.append(value)
    if not values:
        raise SampleError("%s holds no line '%s = number', so its sample has no value" % (log, quantity))
    if len(values) > 1:
        raise SampleError("%s prints %s %d times, and a sample gives one value" % (log, quantity, len(values)))
    temperatures = set(ANALYSIS_TEMPERATURE.findall(text))
    if len(temperatures) != 1:
        raise SampleError("%s shows %d analysis temperatures, not one" % (log, len(temperatures)))
    return values[0], float(temperatures.pop())


def read_samples(folder, quantity, samples):
    """Every sample's value from signoff's run folders, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError("%s does not exist, so no sample was run" % folder)
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = SAMPLE_FOLDER.fullmatch(run.name)
        if not match:
            raise SampleError("%s is not the run folder of a mismatch sample" % run)
        found[int(match.group("number"))] = (run, match.group("where"))
    wanted = range(1, samples + 1)
    missing = [number for number in wanted if number not in found]
    if missing:
        raise SampleError("%s holds %d of the %d samples asked for; sample %s has no run folder" % (
            folder, samples - len(missing), samples, ", ".join(map(str, missing[:5])) + " ..." * (len(missing) > 5)))
    if len(found) > samples:
        raise SampleError("%s holds %d sample folders, more than the %d asked for" % (folder, len(found), samples))
    places = sorted({where for _, where in found.values()})
    if len(places) != 1:
        raise SampleError("%s holds samples of %d conditions (%s), not one" % (folder, len(places), ", ".join(places)))
    result = []
    for number in wanted:
        run, where = found[number]
        value, temperature = read_value(run / "run.log", quantity)
        result.append(Sample(number, value, temperature, where))
    temperatures = sorted({sample.temperature for sample in result})
    if len(temperatures) != 1:
        raise SampleError("the samples ran at %d temperatures (%s), not one" % (
            len(temperatures), ", ".join("%g" % temperature for temperature in temperatures)))
    return result


def summarize(values):
    """Mean, sample standard deviation (n - 1), least and greatest of the values."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise SampleError("a standard deviation needs 2 samples or more, not %d" % len(values))
    if not np.all(np.isfinite(values)):
        raise SampleError("a sample value is not finite")
    if np.all(values == values[0]):
        raise SampleError("all %d samples gave %g, so mismatch did not act" % (len(values), values[0]))
    return Summary(len(values), float(np.mean(values)), float(np.std(values, ddof=1)),
                   float(np.min(values)), float(np.max(values)))


def judge(summary, limit):
    """True when mean - 3σ and mean + 3σ both lie within the row's limits."""
    return limit.minimum <= summary.low and summary.high <= limit.maximum


def histogram(values, limit):
    """Rows of (lower edge, upper edge, count) on fixed bins over the limits, with an open bin each side.

    Each bin holds its lower edge and not its upper one.
    """
    span = BIN_WIDTH * math.ceil(max(abs(limit.minimum), abs(limit.maximum)) / BIN_WIDTH)
    edges = np.linspace(-span, span, int(round(2 * span / BIN_WIDTH)) + 1)
    counts = np.bincount(np.digitize(np.asarray(values, dtype=float), edges), minlength=len(edges) + 1)
    bounds = [-math.inf, *map(float, edges), math.inf]
    return [(low, high, int(count)) for low, high, count in zip(bounds[:-1], bounds[1:], counts)]


def source_commit(root="."):
    """HEAD of the project's repository, with -dirty when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SampleError("git cannot name the source commit: %s" % error) from None
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def report_lines(summary, limit, rows, samples, met, simulation, statistics, commit):
    """The generated report as markdown lines."""
    unit = limit.unit
    verdict = "met" if met else "missed"
    where = samples[0].where
    lines = [
        "# Mismatch statistics of %s.%s" % (limit.bench, limit.quantity),
        "",
        "Generated by `troic mc` from the runs of `signoff sim`. `make mc` runs both commands below; do not edit.",
        "",
        "| Item | Value |",
        "|---|---|",
        "| Simulation | `%s` |" % simulation,
        "| Statistics | `%s` |" % statistics,
        "| Source commit | %s |" % commit,
        "| Figure | %s.%s, specification row %s |" % (limit.bench, limit.quantity, limit.row),
        "| Condition | %s, %g °C in every run's log |" % (where.replace("_", " "), samples[0].temperature),
        "| Samples | %d |" % summary.count,
        "| Mean | %.4f %s |" % (summary.mean, unit),
        "| σ, sample standard deviation with n − 1 | %.4f %s |" % (summary.sigma, unit),
        "| 3σ | %.4f %s |" % (summary.three_sigma, unit),
        "| Mean − 3σ | %.4f %s |" % (summary.low, unit),
        "| Mean + 3σ | %.4f %s |" % (summary.high, unit),
        "| Least sample | %.4f %s |" % (summary.least, unit),
        "| Greatest sample | %.4f %s |" % (summary.greatest, unit),
        "| Limit | mean ± 3σ within %g to %g %s |" % (limit.minimum, limit.maximum, unit),
        "| Verdict | %s |" % verdict,
        "",
        "Like the 3sigma statistic of signoff, the verdict holds both mean − 3σ and mean + 3σ to the row's limits.",
    ]
    if limit.lone_max:
        lines[-1] += (" The row gives only a max, and signoff fails a figure that meets a lone max by its sign alone, "
                      "so a bound below −%g %s misses as well." % (limit.maximum, unit))
    lines += [
        "",
        "## Histogram",
        "",
        "Bins are %g %s wide and fixed, and each holds its lower edge. The bars are scaled to the fullest bin." % (
            BIN_WIDTH, unit),
        "",
        "| Bin (%s) | Samples | Bar |" % unit,
        "|---|---|---|",
    ]
    fullest = max(count for _, _, count in rows)
    for low, high, count in rows:
        if low == -math.inf:
            name = "below %.1f" % high
        elif high == math.inf:
            name = "%.1f and above" % low
        else:
            name = "%.1f to %.1f" % (low, high)
        bar = "#" * max(1, round(BAR_LENGTH * count / fullest)) if count else ""
        lines.append("| %s | %d | %s |" % (name, count, bar))
    return lines


def run(folder, samples, limits, row, report, simulation, statistics, commit, say=print):
    """Read the samples, write the report and return whether the row's limit is met."""
    limit = read_limit(limits, row)
    runs = Path(folder) / "spec" / limit.bench
    say("mc: reading %d samples of %s.%s from %s" % (samples, limit.bench, limit.quantity, runs))
    found = read_samples(runs, limit.quantity, samples)
    summary = summarize([sample.value for sample in found])
    met = judge(summary, limit)
    rows = histogram([sample.value for sample in found], limit)
    lines = report_lines(summary, limit, rows, found, met, simulation, statistics, commit)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    say("mc: %d samples at %g °C, mean %.4f %s, σ %.4f %s (n − 1), 3σ %.4f %s" % (
        summary.count, found[0].temperature, summary.mean, limit.unit, summary.sigma, limit.unit,
        summary.three_sigma, limit.unit))
    say("mc: mean ± 3σ from %.4f to %.4f %s against %g to %g %s: %s" % (
        summary.low, summary.high, limit.unit, limit.minimum, limit.maximum, limit.unit,
        "met" if met else "missed"))
    say("mc: wrote %s" % report)
    return met
