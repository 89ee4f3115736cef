# ----------------------------------------------------------------------------
# trim.py    trim code from the tester's mid-code reading
# ----------------------------------------------------------------------------

import math
import numbers
import re
import string
import sys
from typing import NamedTuple

# Trim constants
TARGET_NA      = 100.0
FIXED_UNITS    = 32
MID_CODE       = 16
MID_UNITS      = FIXED_UNITS + MID_CODE
CODES          = range(32)
READING_MIN_NA = 30.0
READING_MAX_NA = 300.0
FLAG_PCT       = 3.0
TIE_NA         = 1e-9
PLAIN_DECIMAL  = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
PINS           = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")

# Exit status of the command
BAD_READING    = 1
USAGE          = 2
REJECTED       = 3


class ReadingError(ValueError):
    pass


class Trim(NamedTuple):
    code:         int
    predicted_na: float
    error_pct:    float
    flagged:      bool


def plain_decimal(text):
    return PLAIN_DECIMAL.fullmatch(text.strip(string.whitespace)) is not None


def reading_value(reading):
    if reading is None:
        raise ReadingError("reading is missing")
    if isinstance(reading, bool) or not isinstance(reading, (str, numbers.Real)):
        raise ReadingError(f"reading {reading!r} is not a number")
    try:
        value = float(reading)
    except (TypeError, ValueError):
        raise ReadingError(f"reading {reading!r} is not a number") from None
    if math.isnan(value):
        raise ReadingError(f"reading {reading!r} is not a number")
    if math.isinf(value):
        raise ReadingError(f"reading {reading!r} is not finite")

    # float() also takes digit separators and digits of other scripts.
    if isinstance(reading, str) and not plain_decimal(reading):
        raise ReadingError(f"reading {reading!r} is not a plain ASCII decimal number")

    # A reading in amperes (1e-7) lands far below the window.
    if not READING_MIN_NA <= value <= READING_MAX_NA:
        raise ReadingError(f"reading {value:g} nA is outside {READING_MIN_NA:g} nA to "
                           f"{READING_MAX_NA:g} nA, check the unit")
    return value


def predict(reading_na, code):
    if code not in CODES:
        raise ValueError(f"code {code!r} is outside {CODES.start} to {CODES.stop - 1}")
    return reading_na * (FIXED_UNITS + code) / MID_UNITS


def pin_levels(code):
    """Levels of TRIM4 down to TRIM0, MSB first (code 16 is 10000)."""
    if code not in CODES:
        raise ValueError(f"code {code!r} is outside {CODES.start} to {CODES.stop - 1}")
    return "".join(str(code >> bit & 1) for bit in reversed(range(len(PINS))))


def nearest_code(candidates):
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no candidate codes")

    # Ties are judged against the best distance, so the order never matters.
    best = min(abs(predicted - TARGET_NA) for _, predicted in candidates)
    return min(code for code, predicted in candidates
               if abs(predicted - TARGET_NA) - best < TIE_NA)


def choose_code(reading):
    value     = reading_value(reading)
    code      = nearest_code((code, predict(value, code)) for code in CODES)
    predicted = predict(value, code)
    error_pct = 100.0 * (predicted - TARGET_NA) / TARGET_NA
    return Trim(code, predicted, error_pct, abs(error_pct) > FLAG_PCT)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m tumref.trim READING_NA", file=sys.stderr)
        return USAGE
    try:
        reading = reading_value(arguments[0])
    except ReadingError as error:
        print(f"error: {error}", file=sys.stderr)
        return BAD_READING

    trim = choose_code(reading)
    print(f"code = {trim.code}")
    print(f"pins = {PINS[0]}..{PINS[-1]} {pin_levels(trim.code)}")
    print(f"reading_na = {reading:.3f}")
    print(f"predicted_na = {trim.predicted_na:.3f}")
    print(f"flagged = {int(trim.flagged)}")

    # Rejected part
    if trim.flagged:
        print(f"rejected: the part cannot be trimmed, no code comes within {FLAG_PCT:g}% of "
              f"{TARGET_NA:g} nA (best predicted error {trim.error_pct:+.2f}% at code {trim.code})")
        return REJECTED
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
