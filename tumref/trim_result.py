# ----------------------------------------------------------------------------
# trim_result.py    chosen code of one trim run against iref_trimmed
# ----------------------------------------------------------------------------
"""The trim bench's figures of one run, judged against the row iref_trimmed.

signoff judges iref_trimmed only over its mismatch samples, so a single run
without mismatch (make trim) is judged here against the same limits, read
from the locked limits file.

    python3 -m tumref.trim_result COMMAND.LOG
"""

import os
import sys
import tomllib

from tumref import measure, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tumref.limits.toml")
ROW = "iref_trimmed"
NEEDED = ("code", "reading_na", "iref_na", "flagged")


class ResultError(ValueError):
    """A run or a limits file that gives no verdict."""


def row_limits(path=LIMITS, row=ROW):
    """(figure name, min, max) of one row of the limits file."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"cannot read the limits: {error}")
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1:
        raise ResultError(f"{path} holds {len(found)} rows named {row}")
    entry = found[0]
    if "min" not in entry or "max" not in entry:
        raise ResultError(f"{row} has no min or no max")
    return entry["figure"].split(".")[-1], float(entry["min"]), float(entry["max"])


def read_figures(text, names):
    """{name: value} of the 'name = number' lines; every one of names must be there."""
    try:
        return measure.printed_figures(text, names)
    except measure.MeasurementError as error:
        raise ResultError(str(error))


def pins(code):
    """TRIM4 down to TRIM0 as a string of levels."""
    if code != int(code):
        raise ResultError(f"code {code:g} is no {len(trim.PINS)}-bit code")
    try:
        return trim.pin_levels(int(code))
    except ValueError:
        raise ResultError(f"code {code:g} is no {len(trim.PINS)}-bit code")


def summary(figures, figure, low, high):
    """Two lines for the chosen code and whether its error lies within low to high."""
    error = figures[figure]
    met = low <= error <= high
    flagged = " (flagged by the procedure)" if figures["flagged"] else ""
    return [
        f"code {int(figures['code'])}, TRIM4..TRIM0 = {pins(figures['code'])}{flagged},"
        f" from a mid-code reading of {figures['reading_na']:.2f} nA",
        f"I_REF {figures['iref_na']:.2f} nA, {error:+.2f}% against {ROW} {low:+g}% to {high:+g}%:"
        f" {'met' if met else 'missed'}",
    ], met


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tumref.trim_result COMMAND.LOG (exactly one trim run)",
              file=sys.stderr)
        return 2
    try:
        figure, low, high = row_limits()
        with open(argv[1]) as handle:
            figures = read_figures(handle.read(), NEEDED + (figure,))
        lines, met = summary(figures, figure, low, high)
    except OSError as error:
        print(f"trim_result: cannot read the run: {error}", file=sys.stderr)
        return 1
    except ResultError as error:
        print(f"trim_result: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
