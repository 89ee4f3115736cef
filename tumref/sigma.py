# ----------------------------------------------------------------------------
# sigma.py    model mismatch sigmas against the transistor samples
# ----------------------------------------------------------------------------
"""The model's untrimmed and trim-unit sigmas beside the trim bench's samples.

Each sigma of the samples comes with its chi-square interval, and a model
sigma outside either interval fails the corner.
"""

import argparse
import math
import os
import re
import sys
from statistics import NormalDist
from typing import NamedTuple

from tumref import measure, model, samples, trim
from tumref.samples import SampleError

CONFIDENCE    = 0.95
MIN_DEGREES   = 20
WEIGHTS       = tuple(f"weight_bit{bit}" for bit in measure.TRIM_BITS)
TRIM_FIGURES  = ("reading_na",) + WEIGHTS
MODEL_FIGURES = ("untrimmed_sigma_pct", "unit_sigma_pct")
BUILD         = os.path.join(samples.ROOT, "build")


class Comparison(NamedTuple):
    name:       str
    model_pct:  float
    sample_pct: float
    low_pct:    float
    high_pct:   float

    @property
    def inside(self):
        return self.low_pct <= self.model_pct <= self.high_pct


# ----------------------------------------------------------------------------
# Chi-square interval
# ----------------------------------------------------------------------------

def chi2_quantile(probability, degrees):
    """Chi-square quantile by Wilson and Hilferty's cube-root approximation.

    It is within 0.3% of the exact quantile from 20 degrees of freedom up,
    so fewer are refused.
    """
    if not 0 < probability < 1:
        raise ValueError(f"probability {probability!r} is outside 0 to 1")
    if degrees < MIN_DEGREES:
        raise ValueError(f"{degrees} degrees of freedom, the approximation needs {MIN_DEGREES}")
    spread = 2 / (9 * degrees)
    z = NormalDist().inv_cdf(probability)
    return degrees * (1 - spread + z * math.sqrt(spread)) ** 3


def sigma_interval(sigma, degrees, confidence=CONFIDENCE):
    """Two-sided interval of a true sigma from a sample sigma with these degrees of freedom."""
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(degrees / chi2_quantile(1 - tail, degrees)),
            sigma * math.sqrt(degrees / chi2_quantile(tail, degrees)))


# ----------------------------------------------------------------------------
# Sample sigmas
# ----------------------------------------------------------------------------

def reading_sigma_pct(readings):
    """Sample sigma of the mid-code readings in % of their mean, and its degrees of freedom."""
    mean, sigma = model.mean_sigma(readings)
    return sigma / mean * 100, len(readings) - 1


def unit_sigma_pct(weights):
    """One trim unit's relative current sigma in %, and its degrees of freedom.

    Each sample's weights are its bits' units over its fixed part's, so
    they share the fixed part's error. The six groups' mean units (fixed
    and five bits), weighted by their unit counts, scatter about the whole
    mirror's mean with a sum of squares of the unit variance times a
    chi-square of five degrees. Each bit's mean over the samples stands in
    for its nominal weight, to take out the switch drop, at the cost of
    five degrees in all.
    """
    weights = [list(row) for row in weights]
    if len(weights) < 2 or any(len(row) != len(WEIGHTS) for row in weights):
        raise ValueError(f"the unit sigma needs {len(WEIGHTS)} weights from two samples or more")
    if not all(math.isfinite(weight) for row in weights for weight in row):
        raise ValueError("a weight is not finite")
    counts = [2 ** bit for bit in measure.TRIM_BITS]
    total = trim.FIXED_UNITS + sum(counts)
    means = [sum(column) / len(column) for column in zip(*weights)]
    if not all(mean > 0 for mean in means):
        raise ValueError(f"the bits' mean weights {means} are not all positive")

    squares = 0.0
    for row in weights:
        errors = [weight / mean - 1 for weight, mean in zip(row, means)]
        shift = sum(count * error for count, error in zip(counts, errors))
        squares += sum(count * error ** 2 for count, error in zip(counts, errors)) - shift ** 2 / total
    degrees = len(counts) * (len(weights) - 1)
    return math.sqrt(squares / degrees) * 100, degrees


def compare(trim_figures, model_figures):
    """The model's two sigmas beside the samples' with their intervals."""
    readings = [run["reading_na"] for run in trim_figures]
    weights = [[run[weight] for weight in WEIGHTS] for run in trim_figures]
    rows = []
    for name, figure, (sigma, degrees) in (
            ("untrimmed", "untrimmed_sigma_pct", reading_sigma_pct(readings)),
            ("trim unit", "unit_sigma_pct", unit_sigma_pct(weights))):
        low, high = sigma_interval(sigma, degrees)
        rows.append(Comparison(name, model_figures[figure], sigma, low, high))
    return rows


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def logged_figures(text, names, where):
    """The named figures of a command.log; each must stand once, finite, on its own line."""
    counts = {name: 0 for name in names}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if "=" in line and name in counts:
            counts[name] += 1
    twice = [name for name, count in counts.items() if count > 1]
    if twice:
        raise SampleError(f"{where} prints {', '.join(twice)} more than once")
    try:
        return measure.printed_figures(text, names)
    except measure.MeasurementError as error:
        raise SampleError(f"{where}: {error}") from None


def read_log(folder):
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            return path, handle.read()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from None


def run_folders(folder, corner):
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise SampleError(f"cannot list {folder}: {error}") from None
    return [name for name in names if re.match(rf"^{re.escape(corner)}(?:_|$)", name)]


def trim_runs(folder, corner, count=samples.SAMPLES):
    """Figures of samples 1 to count from a trim run's folder (spec/trim)."""
    pattern = re.compile(rf"^{re.escape(corner)}_(?:.*_)?sample_(\d+)$")
    found = {}
    for name in run_folders(folder, corner):
        match = pattern.match(name)
        if not match:
            continue
        sample = int(match.group(1))
        if sample in found:
            raise SampleError(f"sample {sample} at {corner} appears twice in {folder}")
        path, text = read_log(os.path.join(folder, name))
        found[sample] = logged_figures(text, TRIM_FIGURES, path)
    return samples.in_order(found, count, f"trim at {corner}")


def model_run(folder, corner):
    """The model bench's sigmas from its run's folder (spec/model), which holds one run."""
    runs = run_folders(folder, corner)
    if len(runs) != 1:
        raise SampleError(f"{folder} holds {len(runs)} runs at {corner}, not one")
    path, text = read_log(os.path.join(folder, runs[0]))
    return logged_figures(text, MODEL_FIGURES, path)


def trim_folder(corner):
    return os.path.join(BUILD, "corners", f"trim.{corner}", "spec", "trim")


def model_folder(corner):
    return os.path.join(BUILD, "signoff", f"model.{corner.split('_')[0]}", "spec", "model")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table_lines(corner, count, rows):
    percent = f"{CONFIDENCE:.0%}"
    lines = [f"--- model sigma against {count} transistor samples at {corner}",
             f"{'sigma (%)':<12}{'model':>8}{'samples':>10}{percent + ' interval':>20}"]
    for row in rows:
        interval = f"{row.low_pct:.3f} to {row.high_pct:.3f}"
        lines.append(f"{row.name:<12}{row.model_pct:>8.3f}{row.sample_pct:>10.3f}{interval:>20}"
                     + ("" if row.inside else "  OUTSIDE"))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tumref.sigma")
    parser.add_argument("--samples", type=int, default=samples.SAMPLES)
    parser.add_argument("corners", nargs="+", choices=samples.SIGNOFF_CORNERS)
    arguments = parser.parse_args(argv)

    outside = []
    for corner in arguments.corners:
        try:
            runs = trim_runs(trim_folder(corner), corner, arguments.samples)
            rows = compare(runs, model_run(model_folder(corner), corner))
        except (SampleError, ValueError, model.ModelError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(table_lines(corner, arguments.samples, rows)))
        outside += [f"{row.name} at {corner}" for row in rows if not row.inside]

    if outside:
        print(f"error: the model's sigma lies outside the samples' interval: {', '.join(outside)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
