# ----------------------------------------------------------------------------
# test_trim.py    tests of the trim procedure
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from tumref import trim

ROOT = Path(__file__).resolve().parents[1]


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "tumref.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# Known answers
@pytest.mark.parametrize("reading, code, predicted", [
    (96.0,  18, 100.0),
    (100.0, 16, 100.0),
    (125.0, 6,  98.958333),
    (80.0,  28, 100.0),
    (150.0, 0,  100.0),
])
def test_known_answer(reading, code, predicted):
    result = trim.choose_code(reading)
    assert result.code == code
    assert result.predicted_na == pytest.approx(predicted, abs=1e-6)
    assert not result.flagged


def test_prediction():
    assert trim.predict(96.0, 0) == pytest.approx(64.0)
    assert trim.predict(96.0, 31) == pytest.approx(126.0)
    assert trim.predict(120.0, 16) == pytest.approx(120.0)


def test_error_sign():
    assert trim.choose_code(125.0).error_pct == pytest.approx(-1.041667, abs=1e-5)
    assert trim.choose_code(103.0).error_pct == pytest.approx(100 * (103 * 47 / 48 - 100) / 100)


def test_reading_as_text():
    assert trim.choose_code(" 96.0 ").code == 18


# Nearest code and ties
def test_unequal_both_orders():
    pairs = [(5, 99.5), (6, 100.4)]
    assert trim.nearest_code(pairs) == 6
    assert trim.nearest_code(pairs[::-1]) == 6


def test_tie_both_orders():
    pairs = [(3, 99.0), (4, 101.0)]
    assert trim.nearest_code(pairs) == 3
    assert trim.nearest_code(pairs[::-1]) == 3


def test_tie_within_rounding():
    pairs = [(9, 102.5), (8, 97.5 - 1e-12)]
    assert trim.nearest_code(pairs) == 8
    assert trim.nearest_code(pairs[::-1]) == 8


def test_tie_from_reading():
    # Codes 0 and 1 lie exactly half a step either side of the target.
    assert trim.choose_code(4800 / 32.5).code == 0


def test_no_candidates():
    with pytest.raises(ValueError):
        trim.nearest_code([])


# Bad readings
@pytest.mark.parametrize("reading, words", [
    (None,         "missing"),
    ("abc",        "not a number"),
    ("",           "not a number"),
    (float("nan"), "not a number"),
    ("nan",        "not a number"),
    (True,         "not a number"),
    (float("inf"), "not finite"),
    ("-inf",       "not finite"),
    (1e-7,         "outside"),
    (29.9,         "outside"),
    (300.1,        "outside"),
    (-100.0,       "outside"),
])
def test_bad_reading(reading, words):
    with pytest.raises(trim.ReadingError, match=words):
        trim.choose_code(reading)


# float() takes these, the procedure must not
@pytest.mark.parametrize("reading", [
    "1_00",
    "9_6.0",
    "\uff11\uff10\uff10",
    "\uff19\uff16.\uff10",
    "\u0669\u0666",
    "\u00a0100",
    "100\u2003",
    b"100",
])
def test_reading_not_plain_ascii_decimal(reading):
    with pytest.raises(trim.ReadingError, match="not a"):
        trim.choose_code(reading)


@pytest.mark.parametrize("reading, code", [("96", 18), ("+96.", 18), ("1e2", 16), ("\t125.0\n", 6)])
def test_plain_decimal_forms(reading, code):
    assert trim.choose_code(reading).code == code


def test_reading_error_is_value_error():
    assert issubclass(trim.ReadingError, ValueError)


def test_window_edges():
    assert trim.choose_code(30.0).code == 31
    assert trim.choose_code(300.0).code == 0


# Flagged parts
def test_flagged_low():
    result = trim.choose_code(70.0)
    assert result.code == 31
    assert result.predicted_na == pytest.approx(91.875)
    assert result.flagged


def test_flagged_high():
    result = trim.choose_code(160.0)
    assert result.code == 0
    assert result.error_pct == pytest.approx(100 * (160 * 32 / 48 - 100) / 100)
    assert result.flagged


def test_flag_edge():
    # Code 31 reaches -3% at a reading of 73.905 nA.
    assert not trim.choose_code(74.0).flagged
    assert trim.choose_code(73.8).flagged
    assert not trim.choose_code(154.0).flagged
    assert trim.choose_code(155.0).flagged


# Command line
def test_command_good():
    result = command("125")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "code = 6" in lines
    assert "pins = TRIM4..TRIM0 00110" in lines
    assert "reading_na = 125.000" in lines
    assert "predicted_na = 98.958" in lines
    assert "flagged = 0" in lines
    assert "rejected" not in result.stdout


@pytest.mark.parametrize("code, levels", [(0, "00000"), (1, "00001"), (6, "00110"), (16, "10000"),
                                          (24, "11000"), (31, "11111")])
def test_pin_levels_put_trim4_first(code, levels):
    assert trim.pin_levels(code) == levels


def test_pin_levels_outside_the_codes_fail():
    with pytest.raises(ValueError):
        trim.pin_levels(32)


@pytest.mark.parametrize("reading, code, levels", [("100", 16, "10000"), ("150", 0, "00000"),
                                                   ("97", 17, "10001")])
def test_command_prints_the_pins(reading, code, levels):
    lines = command(reading).stdout.splitlines()
    assert f"code = {code}" in lines
    assert f"pins = TRIM4..TRIM0 {levels}" in lines


@pytest.mark.parametrize("reading, code, error", [("40", 31, "-47.50%"), ("70", 31, "-8.12%"),
                                                  ("300", 0, "+100.00%")])
def test_command_rejects_a_flagged_part(reading, code, error):
    result = command(reading)
    assert result.returncode == trim.REJECTED
    assert trim.REJECTED not in (0, trim.USAGE, trim.BAD_READING)
    lines = result.stdout.splitlines()
    assert lines[-2:] == ["flagged = 1",
                          f"rejected: the part cannot be trimmed, no code comes within 3% of 100 nA "
                          f"(best predicted error {error} at code {code})"]


def test_command_statuses():
    assert command().returncode == trim.USAGE == 2
    assert command("abc").returncode == trim.BAD_READING == 1
    assert command("74").returncode == 0


@pytest.mark.parametrize("arguments", [("abc",), ("1e-7",), ("nan",), (), ("1_00",), ("\uff11\uff10\uff10",)])
def test_command_bad(arguments):
    result = command(*arguments)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "code =" not in result.stdout
