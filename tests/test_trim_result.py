# ----------------------------------------------------------------------------
# test_trim_result.py    tests of the trim run's verdict against iref_trimmed
# ----------------------------------------------------------------------------

import pytest

from tumref import trim_result
from tumref.trim_result import ResultError

LOG = """iref_error_pct = 0.973296
code = 16
reading_na = 100.973
flagged = 0
iref_na = 100.973
iptc_na = 76.1385
intc_na = 71.9532
"""


def figures(text=LOG):
    return trim_result.read_figures(text, trim_result.NEEDED + ("iref_error_pct",))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_of_the_locked_row():
    assert trim_result.row_limits() == ("iref_error_pct", -3.0, 3.0)


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "iref_trimmed"\nfigure = "trim.iref_error_pct"\nmax = 3\n',
    '[[spec]]\nname = "iref_trimmed"\n[[spec]]\nname = "iref_trimmed"\n',
    "[[spec]\n",
])
def test_limits_that_give_no_bounds_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ResultError):
        trim_result.row_limits(str(path))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ResultError, match="cannot read"):
        trim_result.row_limits(str(tmp_path / "absent.toml"))


# ----------------------------------------------------------------------------
# Figures and pins
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    found = figures()
    assert found["code"] == 16
    assert found["iref_error_pct"] == pytest.approx(0.973296)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("code = 16\n", ""), "no code"),
    ("", "no code"),
    (LOG.replace("iref_na = 100.973", "iref_na = 1OO.9"), "garbled"),
    (LOG.replace("iref_error_pct = 0.973296", "iref_error_pct = nan"), "not finite"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ResultError, match=message):
        figures(text)


@pytest.mark.parametrize("code, levels", [(16, "10000"), (1, "00001"), (17, "10001"), (0, "00000"),
                                          (31, "11111")])
def test_pins_from_trim4_down(code, levels):
    assert trim_result.pins(code) == levels


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_no_five_bit_code_fails(code):
    with pytest.raises(ResultError):
        trim_result.pins(code)


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    lines, met = trim_result.summary(figures(), "iref_error_pct", -3, 3)
    assert met
    assert lines[0] == "code 16, TRIM4..TRIM0 = 10000, from a mid-code reading of 100.97 nA"
    assert lines[1] == "I_REF 100.97 nA, +0.97% against iref_trimmed -3% to +3%: met"


@pytest.mark.parametrize("error, met", [(3.0, True), (-3.0, True), (3.01, False), (-3.01, False)])
def test_summary_edges_on_both_sides(error, met):
    found = dict(figures(), iref_error_pct=error)
    lines, verdict = trim_result.summary(found, "iref_error_pct", -3, 3)
    assert verdict is met
    assert lines[1].endswith("met" if met else "missed")


def test_flagged_part_says_so():
    lines, _ = trim_result.summary(dict(figures(), flagged=1.0), "iref_error_pct", -3, 3)
    assert "flagged" in lines[0]


def test_main_exit_status(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert trim_result.main(["trim_result", str(log)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(": met")
    log.write_text(LOG.replace("iref_error_pct = 0.973296", "iref_error_pct = -4.2"))
    assert trim_result.main(["trim_result", str(log)]) == 1
    assert trim_result.main(["trim_result", str(tmp_path / "absent.log")]) == 1
    assert trim_result.main(["trim_result", str(log), str(log)]) == 2
