# ----------------------------------------------------------------------------
# drift.py    tester reading and the trimmed curve over temperature
# ----------------------------------------------------------------------------
"""The tester's mid-code reading, then the procedure's code over 0 C to 70 C.

Shared by the drift bench and the lod bench. The reading and the sweep are
two ngspice runs, so the sweep holds only the chosen code. The drift rows
are judged at the corners, which carry no mismatch sample.
"""

from tumref import model, trim
from tumref.deck import (MID_CODE, OUTPUT_COLUMNS, SAVE, TEST_TEMP, TEST_VDD, deck_head,
                         print_point, read_columns, read_points, read_sweep, run_ngspice, set_code,
                         set_condition, write_outputs, write_sweep)

TEMPS = model.DRIFT_TEMPS


def mid_code_reading(title, name):
    """The tester's mid-code reading in nA at the test condition, from one op run."""
    lines = deck_head(title)
    lines.append(".control")
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(MID_CODE)
    lines += ["op"] + print_point("test", MID_CODE)
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, name), 1)
    return points[("test", str(MID_CODE))][0] * 1e9


def drift_curve():
    """Procedure's choice, its currents and the tree's other outputs over TEMPS at 1.8 V.

    Returns the reading, the choice, (iref, iptc, intc) at each temperature
    and {output: currents over TEMPS} of ISNK1 to ISNK3 and ISRC.
    """
    reading_na = mid_code_reading("tumref drift bench: mid-code reading", "reading")
    choice = trim.choose_code(reading_na)

    step = TEMPS[1] - TEMPS[0]
    lines = deck_head("tumref drift bench: the procedure's code over temperature")
    lines += [".control", SAVE]
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(choice.code)
    lines += [f"dc temp {TEMPS[0]} {TEMPS[-1]} {step}"]
    lines += write_sweep("drift") + write_outputs("drift_outputs")
    lines += [".endc", ".end"]
    run_ngspice(lines, "drift")
    sweep = read_sweep("drift", TEMPS)
    _, outputs = read_columns("drift_outputs", OUTPUT_COLUMNS, TEMPS)
    return reading_na, choice, [sweep[temp] for temp in TEMPS], outputs
