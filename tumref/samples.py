# ----------------------------------------------------------------------------
# samples.py    trim errors of the fixed-seed mismatch samples
# ----------------------------------------------------------------------------

import csv
import io
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/tumref.toml"
ROW = "iref_trimmed"
UNIT = "%"
SAMPLES = 30
TRIM_CONDITION = ("temp=27", "vdd=1.8")
SIGNOFF_CORNERS = ("tt_27C_1v80", "ss_0C_1v60", "ff_70C_2v00")


class SampleError(RuntimeError):
    """A mismatch run whose samples cannot all be read."""


# ----------------------------------------------------------------------------
# Reading values.csv
# ----------------------------------------------------------------------------

def trim_errors(text, corner, count=SAMPLES):
    """Errors in % of samples 1 to count at one corner, from the text of values.csv."""
    rows = csv.DictReader(io.StringIO(text))
    if rows.fieldnames is None or not {"row", "where", "value", "unit"} <= set(rows.fieldnames):
        raise SampleError(f"values.csv has the columns {rows.fieldnames}")
    pattern = re.compile(rf"^{re.escape(corner)} (?:.* )?sample (\d+)$")
    errors = {}
    for row in rows:
        if row["row"] != ROW:
            continue
        match = pattern.match(row["where"] or "")
        if not match:
            continue
        sample = int(match.group(1))
        if row["unit"] != UNIT:
            raise SampleError(f"sample {sample} at {corner} is in {row['unit']!r}, not {UNIT}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SampleError(f"sample {sample} at {corner} reads {row['value']!r}") from None
        if not math.isfinite(value):
            raise SampleError(f"sample {sample} at {corner} reads {row['value']!r}")
        if sample in errors:
            raise SampleError(f"sample {sample} at {corner} appears twice")
        errors[sample] = value
    return in_order(errors, count, f"{ROW} at {corner}")


def in_order(found, count, what):
    """Values of samples 1 to count by sample; a missing or extra sample fails."""
    expected = set(range(1, count + 1))
    missing = sorted(expected - set(found))
    if missing:
        raise SampleError(f"{what} lacks samples {missing}")
    extra = sorted(set(found) - expected)
    if extra:
        raise SampleError(f"{what} holds samples {extra} beyond {count}")
    return [found[sample] for sample in sorted(found)]


# ----------------------------------------------------------------------------
# Mismatch run
# ----------------------------------------------------------------------------

def trim_samples(corner, count=SAMPLES, cores=1):
    """Trim errors of the trim bench's mismatch samples at one corner, from signoff sim."""
    if corner not in SIGNOFF_CORNERS:
        raise SampleError(f"unknown corner {corner}")
    out = os.path.join(ROOT, "build", "plots", f"trim_{corner}")
    command = ["signoff", "sim", "-j", str(cores), "--out", out, CONFIG, "trim",
               "--corner", corner, "--samples", str(count)]
    for condition in TRIM_CONDITION:
        command += ["--at", condition]

    # A worker that ran a bench before still holds its SIGNOFF_ variables,
    # which signoff must not inherit.
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)

    # Exit 1 also stands for an unmet row, whose samples are still wanted,
    # so only a failed run or a refused command stops here.
    if result.returncode not in (0, 1) or " runs failed" in result.stdout:
        raise SampleError(f"signoff sim of trim at {corner} failed, see {out}/sim.log")
    path = os.path.join(out, "spec", "values.csv")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from None
    return trim_errors(text, corner, count)
