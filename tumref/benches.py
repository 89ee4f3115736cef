# ----------------------------------------------------------------------------
# benches.py    command benches around the macro's decks
# ----------------------------------------------------------------------------
"""The macro's benches, run by signoff once for each corner and sample.

Every bench builds its ngspice deck around the netlist that signoff hands it,
through the deck heads and the runner of tumref.deck. The trim bench runs
the mid-code reading and every code at the row's condition in one ngspice
run, so that one mismatch sample serves them all. The drift bench reads the
mid code in one run and sweeps the chosen code over temperature in a second.
The trim procedure sees only the mid-code reading.
"""

import os
import re
import sys

from tumref import measure, trim
from tumref.deck import (CODES, MID_CODE, ROOT, TEST_TEMP, TEST_VDD, BenchError, deck_head,
                         netlist_head, print_point, read_points, read_sweep, row_condition,
                         run_ngspice, set_code, set_condition, write_sweep)

DRIFT_TEMPS = (0, 10, 20, 30, 40, 50, 60, 70)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------

def trim_bench():
    """The mid-code reading at the test condition, then every code at the row's condition.

    Both stand in one ngspice run, so that one mismatch sample serves the
    reading and every code. The procedure sees only the reading, so the
    other codes are not simulated at the test condition.
    """
    temp, vdd = row_condition()
    lines = deck_head("tumref trim bench: the mid-code reading and 32 codes at the row condition")
    lines += [".control", "save i(vmeter) $ptc_device $ntc_device"]
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(MID_CODE)
    lines += ["op"] + print_point("test", MID_CODE)
    lines += set_condition(temp, vdd)
    lines += [f"dc vcode {CODES.start} {CODES.stop - 1} 1"] + write_sweep("row")
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, "trim"), 1)
    row = read_sweep("row", CODES)

    reading_na = points[("test", str(MID_CODE))][0] * 1e9
    choice = trim.choose_code(reading_na)
    iref, iptc, intc = row[choice.code]
    return {
        "iref_error_pct": (iref * 1e9 - trim.TARGET_NA) / trim.TARGET_NA * 100,
        "code": choice.code,
        "reading_na": reading_na,
        "flagged": int(choice.flagged),
        "iref_na": iref * 1e9,
        "iptc_na": iptc * 1e9,
        "intc_na": intc * 1e9,
        **measure.bit_weights(row[code][0] for code in CODES),
    }


# ----------------------------------------------------------------------------
# Drift bench
# ----------------------------------------------------------------------------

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
    """Procedure's choice and its currents over DRIFT_TEMPS at 1.8 V.

    The reading and the sweep are two ngspice runs, so the sweep holds only
    the chosen code. The drift rows are judged at the corners, which carry
    no mismatch sample.
    """
    reading_na = mid_code_reading("tumref drift bench: mid-code reading", "reading")
    choice = trim.choose_code(reading_na)

    step = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
    lines = deck_head("tumref drift bench: the procedure's code over temperature")
    lines += [".control", "save i(vmeter) $ptc_device $ntc_device"]
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(choice.code)
    lines += [f"dc temp {DRIFT_TEMPS[0]} {DRIFT_TEMPS[-1]} {step}"] + write_sweep("drift")
    lines += [".endc", ".end"]
    run_ngspice(lines, "drift")
    sweep = read_sweep("drift", DRIFT_TEMPS)
    return reading_na, choice, [sweep[temp] for temp in DRIFT_TEMPS]


def drift_bench():
    """Procedure's code from the test reading, then 0 C to 70 C at 1.8 V."""
    reading_na, choice, loops = drift_curve()
    currents = [loop[0] for loop in loops]
    mean = sum(currents) / len(currents)
    return {
        "drift_pct": measure.spread_pct(currents, mean),
        "code": choice.code,
        "reading_na": reading_na,
        "iref_mean_na": mean * 1e9,
        "iptc_na": min(loop[1] for loop in loops) * 1e9,
        "intc_na": min(loop[2] for loop in loops) * 1e9,
    }


# ----------------------------------------------------------------------------
# Deck benches
# ----------------------------------------------------------------------------

PRINTED = {
    "iref":   ("iref_na", "iptc_na", "intc_na"),
    "supply": ("iq_ua", "iref_na", "startup_na", "iptc_na", "intc_na"),
}
GMIN_BENCHES = ("dip", "deadstart")
GMIN_STEPS = (1e-15, 1e-14, 1e-13, 1e-12)
GMIN_LINE = re.compile(r"^\.option\s+gmin\s*=\s*\S+$", re.IGNORECASE)


def deck_lines(name):
    """bench/NAME.spice under the netlist head, its includes made absolute."""
    path = os.path.join(ROOT, "bench", name + ".spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2 or fields[1].startswith("macro/"):
                raise BenchError(f"{path}: the runner supplies the macro, not {line.strip()}")
            line = f".include {os.path.join(ROOT, fields[1])}"
        body.append(line)
    return netlist_head(lines[0]) + body


def printed_figures(log, names):
    """The named figures that a deck printed as 'name = number'."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure line: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return figures


def guarded_figures(log, names):
    """Printed figures of a transient deck, or none when a loop is down at its settled point."""
    figures = printed_figures(log, names)
    try:
        measure.check_loops([figures["iptc_na"] * 1e-9], [figures["intc_na"] * 1e-9])
    except measure.DeadLoop as error:
        return {}, error
    return figures, None


def run_lowest_gmin(lines, name):
    """Runs the deck at the lowest of GMIN_STEPS at which it converges, and returns that gmin.

    The deck sets gmin once, and the line is rewritten for each step. The
    log of a step that did not converge is kept beside the run's own. An
    aborted transient inside a control section need not end ngspice with an
    error, so the log is searched even when the run passed.
    """
    lines = list(lines)
    found = [index for index, line in enumerate(lines) if GMIN_LINE.match(line.strip())]
    if len(found) != 1:
        raise BenchError(f"bench/{name}.spice must set gmin exactly once, not {len(found)} times")
    folder = os.environ.get("SIGNOFF_DIR") or "."
    log = os.path.join(folder, "run.log")
    for gmin in GMIN_STEPS:
        lines[found[0]] = f".option gmin={gmin:g}"
        try:
            run_ngspice(lines, "run")
        except BenchError:
            with open(log) as handle:
                if not measure.nonconvergence(handle.read()):
                    raise
        else:
            with open(log) as handle:
                if not measure.nonconvergence(handle.read()):
                    return gmin
        os.replace(log, os.path.join(folder, f"run.gmin_{gmin:g}.log"))
    raise BenchError(f"the run converged at no gmin up to {GMIN_STEPS[-1]:g}")


def deck_bench(name):
    """Runs bench/NAME.spice; returns its figures and a failure that leaves them standing."""
    lines = deck_lines(name)
    if name in PRINTED:
        return guarded_figures(run_ngspice(lines, "run"), PRINTED[name])
    gmin = None
    if name in GMIN_BENCHES:
        gmin = run_lowest_gmin(lines, name)
    else:
        run_ngspice(lines, "run")
    try:
        figures, failure = measure.post_figures(name, os.environ.get("SIGNOFF_DIR") or ".")
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    if gmin is not None:
        figures["gmin"] = gmin
    return figures, failure


def main(argv):
    from tumref.lod import lod_bench
    from tumref.model_bench import model_bench
    commands = {"trim": trim_bench, "drift": drift_bench, "model": model_bench, "lod": lod_bench}
    names = sorted(commands) + sorted(set(PRINTED) | set(measure.POSTS))
    if len(argv) != 2 or argv[1] not in names:
        print(f"usage: python3 -m tumref.benches {'|'.join(names)}", file=sys.stderr)
        return 2
    failure = None
    try:
        if argv[1] in commands:
            figures = commands[argv[1]]()
        else:
            figures, failure = deck_bench(argv[1])
    except (BenchError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failure:
        # The missing figure fails its row; the others stand.
        print(f"{argv[1]}: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
