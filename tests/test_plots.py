# ----------------------------------------------------------------------------
# test_plots.py    tests of the sample reader and the dip points
# ----------------------------------------------------------------------------

import pytest

from tumref import plots, samples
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


# ----------------------------------------------------------------------------
# Dip points
# ----------------------------------------------------------------------------

LEVELS     = [1.7, 0.9, 0.5, 0.0]
RECOVERIES = [47e-6, 66.6e-6, None, 134e-6]
STOPPED    = [False, False, True, True]


def test_dip_points_known_answer():
    recovered, unrecovered, stop = plots.dip_points(LEVELS, RECOVERIES, STOPPED)
    assert [level for level, _ in recovered] == [0.0, 0.9, 1.7]
    assert [us for _, us in recovered] == pytest.approx([134, 66.6, 47])
    assert unrecovered == [0.5]
    assert stop == 0.5


def test_dip_points_in_either_order():
    forward = plots.dip_points(LEVELS, RECOVERIES, STOPPED)
    backward = plots.dip_points(LEVELS[::-1], RECOVERIES[::-1], STOPPED[::-1])
    assert forward == backward


def test_dip_points_without_a_stop():
    assert plots.dip_points([1.7, 0.9], [47e-6, None], [False, False])[2] is None


@pytest.mark.parametrize("levels, recoveries, stopped", [
    ([1.7, None, 0.0], [47e-6, 66.6e-6, 134e-6], [False, False, True]),
    ([1.7, -0.1, 0.0], [47e-6, 66.6e-6, 134e-6], [False, False, True]),
    ([1.7, 0.9, 0.0], [47e-6, -66.6e-6, 134e-6], [False, False, True]),
    ([1.7, 0.9, 0.0], [47e-6, float("nan"), 134e-6], [False, False, True]),
    ([1.7, 0.9, 0.0], [47e-6, "66.6e-6", 134e-6], [False, False, True]),
    ([1.7, 0.9, 0.9], [47e-6, 66.6e-6, 134e-6], [False, False, True]),
    ([1.7, 0.9, 0.0], [47e-6, 66.6e-6], [False, False, True]),
    ([1.7, 0.9, 0.0], [47e-6, 66.6e-6, 134e-6], [False, 0, True]),
    ([], [], []),
])
def test_garbled_dips_raise(levels, recoveries, stopped):
    with pytest.raises(ValueError):
        plots.dip_points(levels, recoveries, stopped)
