# ----------------------------------------------------------------------------
# test_plots.py    tests of the mismatch sample reader
# ----------------------------------------------------------------------------

import pytest

from tumref import samples
from tumref.samples import SampleError

CORNER = "ss_0C_1v60"
HEADER = "row,where,value,unit,netlist\n"
NOMINAL = "iref_corners,ss_0C_1v60 temp=27.0 vdd=1.8,0.5,%,schematic\n"
OTHER_CORNER = "iref_trimmed,tt_27C_1v80 temp=27.0 vdd=1.8 sample 2,9.9,%,schematic\n"


def sample_line(sample, value):
    return f"iref_trimmed,{CORNER} temp=27.0 vdd=1.8 sample {sample},{value},%,schematic\n"


def test_known_answer_in_sample_order():
    text = HEADER + NOMINAL + sample_line(3, "1.25") + OTHER_CORNER + sample_line(1, "-0.5") \
        + sample_line(2, "2e-1")
    assert samples.trim_errors(text, CORNER, 3) == pytest.approx([-0.5, 0.2, 1.25])


@pytest.mark.parametrize("lines", [
    [(1, "-0.5"), (3, "1.25")],
    [(1, "-0.5"), (2, ""), (3, "1.25")],
    [(1, "-0.5"), (2, "0.2x"), (3, "1.25")],
    [(1, "-0.5"), (2, "nan"), (3, "1.25")],
    [(1, "-0.5"), (2, "0.2"), (2, "0.3"), (3, "1.25")],
])
def test_missing_or_garbled_sample_raises(lines):
    text = HEADER + "".join(sample_line(sample, value) for sample, value in lines)
    with pytest.raises(SampleError):
        samples.trim_errors(text, CORNER, 3)
