# ----------------------------------------------------------------------------
# benches.py    command benches around the macro's decks
# ----------------------------------------------------------------------------
"""The macro's benches, run by signoff once for each corner and sample.

Every bench builds its ngspice deck around the netlist that signoff hands it,
through the deck heads and the runner of tumref.deck. The trim bench runs
the mid-code reading and every code at the row's condition in one ngspice
run, so that one mismatch sample serves them all. The drift bench reads the
mid code in one run and sweeps the chosen code over temperature in a second.
The trim procedure sees only the mid-code reading. A figure of every output
of the tree is printed once for each output under one name.
"""

import os
import re
import sys

from tumref import deck, drift, measure, trim
from tumref.deck import (CODES, MID_CODE, OUTPUT_COLUMNS, ROOT, SAVE, TEST_TEMP, TEST_VDD,
                         BenchError, deck_head, netlist_head, print_point, read_columns,
                         read_points, read_sweep, row_condition, run_ngspice, set_code,
                         set_condition, write_outputs, write_sweep)
from tumref.deadstate import deadstate_bench
from tumref.lod import lod_bench
from tumref.model_bench import model_bench

SINKS = ("isnk1", "isnk2", "isnk3")

# Tree compliance
SINK_RANGE = (0.4, 1.4)    # V, every sink
SINK_REFERENCE = 1.0       # V
SOURCE_LOW = 0.2           # V, ISRC from here to VDD less the headroom
SOURCE_HEADROOM = 0.4      # V
SOURCE_REFERENCE = 0.6     # V, inside ISRC's range at every supply
STEP = 0.02                # V


# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------

def trim_bench():
    """The mid-code reading at the test condition, then every code at the row's condition.

    Both stand in one ngspice run, so that one mismatch sample serves the
    reading and every code. The procedure sees only the reading, so the
    other codes are not simulated at the test condition. Every output of
    the tree is read at the chosen code from the same sweep.
    """
    temp, vdd = row_condition()
    lines = deck_head("tumref trim bench: the mid-code reading and 32 codes at the row condition")
    lines += [".control", SAVE]
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(MID_CODE)
    lines += ["op"] + print_point("test", MID_CODE)
    lines += set_condition(temp, vdd)
    lines += [f"dc vcode {CODES.start} {CODES.stop - 1} 1"]
    lines += write_sweep("row") + write_outputs("row_outputs")
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, "trim"), 1)
    row = read_sweep("row", CODES)
    _, outputs = read_columns("row_outputs", OUTPUT_COLUMNS, CODES)

    reading_na = points[("test", str(MID_CODE))][0] * 1e9
    choice = trim.choose_code(reading_na)
    iref, iptc, intc = row[choice.code]
    sinks = [iref] + [outputs[name][choice.code] for name in SINKS]
    return {
        "iref_error_pct": error_pct(iref),
        "sink_error_pct": [error_pct(current) for current in sinks],
        "source_error_pct": error_pct(outputs["isrc"][choice.code]),
        "code": choice.code,
        "reading_na": reading_na,
        "flagged": int(choice.flagged),
        "iref_na": iref * 1e9,
        "iptc_na": iptc * 1e9,
        "intc_na": intc * 1e9,
        **measure.bit_weights(row[code][0] for code in CODES),
    }


def error_pct(current):
    """An output current in A against the target, in percent."""
    if not current > 0:
        raise BenchError(f"an output carries {current!r} A")
    return (current * 1e9 - trim.TARGET_NA) / trim.TARGET_NA * 100


# ----------------------------------------------------------------------------
# Drift bench
# ----------------------------------------------------------------------------

def drift_bench():
    """Procedure's code from the test reading, then 0 C to 70 C at 1.8 V at every output."""
    reading_na, choice, loops, outputs = drift.drift_curve()
    currents = [loop[0] for loop in loops]
    mean = sum(currents) / len(currents)
    curves = [currents] + [outputs[name] for name in OUTPUT_COLUMNS]
    return {
        "drift_pct": measure.spread_pct(currents, mean),
        "output_drift_pct": [measure.spread_pct(curve, sum(curve) / len(curve)) for curve in curves],
        "code": choice.code,
        "reading_na": reading_na,
        "iref_mean_na": mean * 1e9,
        "iptc_na": min(loop[1] for loop in loops) * 1e9,
        "intc_na": min(loop[2] for loop in loops) * 1e9,
    }


# ----------------------------------------------------------------------------
# Tree compliance bench
# ----------------------------------------------------------------------------

def sweep_points(low, high, step=STEP):
    """The points of a dc sweep from low to high, high included."""
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-9:
        raise BenchError(f"{low:g} V to {high:g} V is no whole number of {step:g} V steps")
    return [round(low + index * step, 9) for index in range(count + 1)]


def compliance_spreads(scale, currents, reference):
    """Spread of each output's current over the sweep, against its own current at reference."""
    return [measure.spread_pct(values, measure.value_at(scale, values, reference))
            for values in currents]


def tree_bench():
    """Every output over its compliance range at the mid code.

    The four sinks are forced together from 0.4 V to 1.4 V with ISRC held
    at 0.6 V, near its load's level, then ISRC is forced from 0.2 V to
    VDD - 0.4 V with the sinks held at 1.0 V. The outputs share only gates, so forcing the
    sinks together shows each one's own output resistance.
    """
    _, vdd = row_condition()
    sinks = sweep_points(*SINK_RANGE)
    source = sweep_points(SOURCE_LOW, round(vdd - SOURCE_HEADROOM, 9))
    forced = ("IOUT",) + tuple(name.upper() for name in SINKS)
    lines = netlist_head("tumref tree bench: every output over its compliance range")
    lines += deck.code_harness(load=False, outputs=False)
    lines += [f"VSINKS SINKS 0 DC {SINK_REFERENCE:g}", f"VSOURCE ISRC 0 DC {SOURCE_REFERENCE:g}"]
    lines += [f"VFORCE{index} SINKS {node} 0" for index, node in enumerate(forced)]
    meters = " ".join(f"i(vforce{index})" for index in range(len(forced)))
    lines += [".control", f"save {meters} i(vsource) $ptc_device $ntc_device"]
    lines += [f"dc vsinks {sinks[0]:g} {sinks[-1]:g} {STEP:g}",
              "let iptc = $ptc_sign*$ptc_device", "let intc = $ntc_sign*$ntc_device",
              f"wrdata sinks.dat {meters} iptc intc"]
    lines += [f"dc vsource {source[0]:g} {source[-1]:g} {STEP:g}",
              "let iptc = $ptc_sign*$ptc_device", "let intc = $ntc_sign*$ntc_device",
              "wrdata source.dat i(vsource) iptc intc"]
    lines += [".endc", ".end"]
    run_ngspice(lines, "tree")

    names = tuple(f"out{index}" for index in range(len(forced)))
    scale, forced_sinks = read_columns("sinks", names + ("iptc", "intc"), sinks)
    source_scale, forced_source = read_columns("source", ("isrc", "iptc", "intc"), source)
    spreads = compliance_spreads(scale, [forced_sinks[name] for name in names], SINK_REFERENCE)
    spreads += compliance_spreads(source_scale, [forced_source["isrc"]], SOURCE_REFERENCE)
    return {
        "compliance_pct": spreads,
        "sink_na": [measure.value_at(scale, forced_sinks[name], SINK_REFERENCE) * 1e9
                    for name in names],
        "isrc_na": measure.value_at(source_scale, forced_source["isrc"], SOURCE_REFERENCE) * 1e9,
        "iptc_na": min(forced_sinks["iptc"] + forced_source["iptc"]) * 1e9,
        "intc_na": min(forced_sinks["intc"] + forced_source["intc"]) * 1e9,
    }


# ----------------------------------------------------------------------------
# Deck benches
# ----------------------------------------------------------------------------

OUTPUT_FIGURES = ("iref_na", "isnk1_na", "isnk2_na", "isnk3_na", "isrc_na")
PRINTED = {
    "iref":   OUTPUT_FIGURES + ("iptc_na", "intc_na"),
    "supply": ("iq_ua", "iref_na", "isrc_na", "startup_na", "iptc_na", "intc_na"),
}

# Each output's load, by the instance that the supply bench leaves out in turn
LOADS = (("iout", "XLOAD"), ("isnk1", "XLOAD1"), ("isnk2", "XLOAD2"), ("isnk3", "XLOAD3"),
         ("isrc", "XLOADS"))
LOADS_DECK = os.path.join(ROOT, "bench", "loads.spice")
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
    try:
        return measure.printed_figures(log, names)
    except measure.MeasurementError as error:
        raise BenchError(str(error))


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


def without_load(lines, instance):
    """Deck lines with the loads deck read in place and one load instance left out."""
    with open(LOADS_DECK) as handle:
        loads = handle.read().splitlines()
    inline = []
    for line in lines:
        fields = line.split()
        if fields[:2] == [".include", LOADS_DECK]:
            inline += loads
        else:
            inline.append(line)
    kept = [line for line in inline if line.split()[:1] != [instance]]
    if len(kept) != len(inline) - 1:
        raise BenchError(f"the supply deck holds no single load {instance}")
    return kept


def unloaded_supply(lines):
    """The supply current in uA with each output's load left out in turn."""
    currents = []
    for output, instance in LOADS:
        log = run_ngspice(without_load(lines, instance), f"without_{output}")
        currents.append(printed_figures(log, ("iq_ua",))["iq_ua"])
    return currents


def dip_lines(lines, vdd, dips=None, extra=()):
    """The dip deck with its supply and run length from a schedule, the corner's by default."""
    try:
        dips = dips or measure.dip_schedule(vdd)
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return (lines[:1] + measure.dip_source(vdd, dips) + list(extra)
            + [".control", f"set dip_stop = {dips[-1].until:.9g}", ".endc"] + lines[1:])


# ----------------------------------------------------------------------------
# Dip trigger with the held node early and settled
# ----------------------------------------------------------------------------
# The sweep of the dip bench reaches the levels at which loops stop 22 ms to
# 40 ms after the ramp, when H has risen further. Here each level gets a
# power-up of its own and one dip 1 ms after the ramp, once with H as it
# then is and once with H started at VDD, the limit that it settles toward.

def single_dip(vdd, level, settled):
    """The record of one dip to level 1 ms after the ramp."""
    down = measure.RAMP + measure.DIP_START
    back = down + 2 * measure.DIP_EDGE + measure.DIP_HOLD
    dips = (measure.Dip(level, down, back, back + measure.DIP_AFTER),)
    extra = [f".ic v(xdut.xstartup.h)={vdd:g}"] if settled else []
    run_lowest_gmin(dip_lines(deck_lines("dip"), vdd, dips, extra), "dip")
    try:
        return measure.read_dip_run(os.environ.get("SIGNOFF_DIR") or ".", dips)[2][0]
    except measure.MeasurementError as error:
        raise BenchError(f"the dip to {level:.1f} V: {error}")


def trigger_search(vdd, settled):
    """Records of single dips from 0.1 V below the supply down to the first that stops a loop, and 0 V."""
    records = []
    for dip in measure.dip_schedule(vdd):
        records.append(single_dip(vdd, dip.level, settled))
        if records[-1]["least_loop"] <= measure.LOOP_FLOOR:
            break
    if records[-1]["dip"].level > 0:
        records.append(single_dip(vdd, 0.0, settled))
    return records


def trigger_bench():
    """Stop level, arm level and margin with H 1 ms after the ramp and with H at VDD."""
    _, vdd = row_condition()
    figures = {}
    for mode, settled in (("early", False), ("settled", True)):
        records = trigger_search(vdd, settled)
        summary, notes = measure.dip_summary(records)
        print(f"{mode}:", file=sys.stderr)
        print("\n".join(measure.dip_table(records)), file=sys.stderr)
        for note in notes:
            print(f"{mode}: {note}", file=sys.stderr)
        for name in ("stop_level_v", "arm_level_v", "arm_margin_v"):
            if name in summary:
                figures[f"{mode}_{name}"] = summary[name]
    return figures


def deck_bench(name):
    """Runs bench/NAME.spice; returns its figures and a failure that leaves them standing."""
    lines = deck_lines(name)
    if name == "dip":
        lines = dip_lines(lines, row_condition()[1])
    if name in PRINTED:
        figures, failure = guarded_figures(run_ngspice(lines, "run"), PRINTED[name])
        if figures and name == "iref":
            figures["output_na"] = [figures[output] for output in OUTPUT_FIGURES]

        # Judged at tt, 1.8 V and 27 C alone, like the supply current row
        if figures and name == "supply" and unloaded_condition():
            figures["iq_without_load_ua"] = unloaded_supply(lines)
        return figures, failure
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


def unloaded_condition():
    """True at the supply current row's corner and condition."""
    try:
        temp, vdd = row_condition()
    except BenchError:
        return False
    return os.environ.get("SIGNOFF_PROCESS") == "tt" and temp == TEST_TEMP and vdd == TEST_VDD


def main(argv):
    commands = {"trim": trim_bench, "drift": drift_bench, "model": model_bench, "lod": lod_bench,
                "tree": tree_bench, "deadstate": deadstate_bench, "trigger": trigger_bench}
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
    for line in measure.figure_lines(figures):
        print(line)
    if failure:
        # The missing figure fails its row; the others stand.
        print(f"{argv[1]}: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
