# ----------------------------------------------------------------------------
# measure.py    figures of the DC and start-up benches
# ----------------------------------------------------------------------------
"""Figures that the benches print, computed from what ngspice wrote.

A DC figure is printed only when both loop currents exceed LOOP_FLOOR at
every point and the log shows no transient fallback of the operating point,
and a transient figure only when both exceed it at the run's settled point,
so that a zero-current or one-loop state fails instead of passing.
"""

import collections
import math
import numbers
import os
import re
import sys

from tumref import trim

LOOP_FLOOR = 5e-9          # A, least current of either loop
SETTLE_BAND = 0.01         # share of the final value
FINAL_WINDOW = 50e-6       # s, averaged for the final value
FINAL_DRIFT = 0.002        # share, largest move allowed inside that window
LOOP_CHECK_TIME = 200e-6   # s, weaker loop read here
TRIM_BITS = range(5)       # bits of the trim code
RAMP = 10e-6               # s, the benches' supply ramp
DIP_START = 1e-3           # s after the ramp, the first dip
DIP_STEP = 0.1             # V between the levels of successive dips
DIP_EDGE = 10e-6           # s, each edge of a dip
DIP_HOLD = 1e-3            # s at a dip's level
DIP_AFTER = 2e-3           # s at the supply after each dip
PRE_WINDOW = 50e-6         # s, averaged before a dip
ARM_SHARE = 0.5            # of VINJ after the deepest dip, counted as the injection running
DEADSTART_END = 600e-3     # s, end of bench/deadstart.spice
DEADSTART_WINDOW = 2e-3    # s, averaged for its settled value
NO_CONVERGENCE = re.compile(r"timestep too small|stepping failed|singular matrix|iteration limit"
                            r"|transient solution failed|simulation\(s\) aborted", re.IGNORECASE)


class MeasurementError(ValueError):
    """A bench output that cannot give a trustworthy figure."""


class DeadLoop(MeasurementError):
    """A loop current at or below the floor."""


class NotSettled(MeasurementError):
    """A current that has not settled by the end of its window."""


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def parse_columns(text):
    """Rows of floats from wrdata text; every row must have the same width."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"line {number} is not numeric: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"line {number} has {len(row)} columns, not {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasurementError("no data")
    return rows


def read_vectors(path, names):
    """Scale and named vectors from a wrdata file holding (scale, value) pairs."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        rows = parse_columns(handle.read())
    if len(rows[0]) != 2 * len(names):
        raise MeasurementError(f"{path} has {len(rows[0])} columns for {len(names)} vectors")
    scale = [row[0] for row in rows]
    vectors = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}
    for name, values in vectors.items():
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{name} holds a value that is not finite")
    return scale, vectors


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed_figures(text, names):
    """The named figures of a log's 'name = number' lines, each finite; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled figure line: {line.strip()}")
            if not math.isfinite(value):
                raise MeasurementError(f"figure is not finite: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    return figures


def check_log(text):
    """Fail on a transient fallback of the operating point or an ngspice error."""
    if re.search(r"transient op", text, re.IGNORECASE):
        raise MeasurementError("the operating point fell back to a transient")
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise MeasurementError(f"ngspice reported: {line.strip()}")


def check_loops(ptc, ntc, floor=LOOP_FLOOR):
    """Both loop currents above the floor at every point."""
    if not ptc or len(ptc) != len(ntc):
        raise MeasurementError("loop currents are missing")
    least = (min(ptc), min(ntc))
    if not all(math.isfinite(value) and value > floor for value in least):
        raise DeadLoop(f"loop currents down to {least[0] * 1e9:.3g} nA (PTC) and "
                       f"{least[1] * 1e9:.3g} nA (NTC), not both above {floor * 1e9:g} nA")


def settled_loops(time, vectors, start, end=math.inf):
    """Loop guard of a transient run over its samples from start to end."""
    inside = [index for index, t in enumerate(time) if start <= t <= end]
    check_loops([vectors["iptc"][index] for index in inside],
                [vectors["intc"][index] for index in inside])


def nonconvergence(text):
    """True when an ngspice log shows that the analysis did not converge."""
    return bool(NO_CONVERGENCE.search(text))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spread_pct(values, reference):
    """Largest minus smallest value over the sweep, as a share of the reference."""
    if not values:
        raise MeasurementError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError(f"reference {reference!r} is not a positive current")
    return 100.0 * (max(values) - min(values)) / reference


def bit_weights(currents):
    """Each trim bit's weight in units, from I_REF at every code in code order.

    Code 0 carries the fixed units alone, so I(0)/FIXED_UNITS is one unit of
    this part's own, and bit k adds I(2^k) - I(0), nominally 2^k units.
    """
    currents = list(currents)
    if len(currents) != len(trim.CODES):
        raise MeasurementError(f"{len(currents)} currents for {len(trim.CODES)} codes")
    for code, current in enumerate(currents):
        if isinstance(current, bool) or not isinstance(current, numbers.Real) \
                or not math.isfinite(current):
            raise MeasurementError(f"code {code} reads {current!r}, not a finite current")
    if not currents[0] > 0:
        raise MeasurementError(f"code 0 reads {currents[0]!r}, not a positive current")
    unit = currents[0] / trim.FIXED_UNITS
    return {f"weight_bit{bit}": (currents[2 ** bit] - currents[0]) / unit for bit in TRIM_BITS}


def value_at(scale, values, point, tolerance=1e-6):
    """The value at a sweep point that the sweep holds exactly."""
    for x, value in zip(scale, values):
        if abs(x - point) <= tolerance:
            return value
    raise MeasurementError(f"the sweep has no point at {point}")


def interpolate(time, values, at):
    """Linear interpolation inside the time axis."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at} lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            if span <= 0:
                return values[index]
            share = (at - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def final_value(time, values, window=FINAL_WINDOW, drift=FINAL_DRIFT):
    """Mean over the last window; fails if the signal still moves there."""
    start = time[-1] - window
    tail = [value for t, value in zip(time, values) if t >= start]
    if len(tail) < 2 or time[0] > start:
        raise MeasurementError("the run is too short for a final value")
    mean = sum(tail) / len(tail)
    if mean <= 0:
        raise MeasurementError("the final current is not positive")
    if (max(tail) - min(tail)) > drift * mean:
        raise NotSettled("the current still moves at the end of the run")
    return mean


def recovery_time(time, values, reference, start, end, band=SETTLE_BAND):
    """Time after start until the values stay within the band of reference up to end."""
    window = [(t, value) for t, value in zip(time, values) if start <= t <= end]
    if len(window) < 2:
        raise MeasurementError(f"the run holds no samples from {start} s to {end} s")
    recovered = window[0][0]
    for index, (t, value) in enumerate(window):
        if abs(value - reference) > band * reference:
            if index + 1 == len(window):
                raise NotSettled(f"the current never settles: not recovered by {end} s")
            recovered = window[index + 1][0]
    return recovered - start


def settle_time(time, values, final, band=SETTLE_BAND):
    """First time after which every sample stays within the band of final."""
    if len(time) != len(values) or not time:
        raise MeasurementError("time and current differ in length")
    return time[0] + recovery_time(time, values, final, time[0], time[-1], band)


# ----------------------------------------------------------------------------
# Bench post-processing
# ----------------------------------------------------------------------------

def _log_text(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def sweep_figure(folder, data, reference_point):
    """Spread and reference current of a DC sweep with the loop guard."""
    check_log(_log_text(folder))
    scale, vectors = read_vectors(os.path.join(folder, data), ("iref", "iptc", "intc"))
    check_loops(vectors["iptc"], vectors["intc"])
    reference = value_at(scale, vectors["iref"], reference_point)
    figures = {
        "spread_pct": spread_pct(vectors["iref"], reference),
        "iref_na": reference * 1e9,
        "iptc_na": value_at(scale, vectors["iptc"], reference_point) * 1e9,
        "intc_na": value_at(scale, vectors["intc"], reference_point) * 1e9,
    }
    return figures


def startup_figures(folder, data="startup.dat"):
    """Weaker loop at 200 us, power-up peak, and the settling time from the start of the ramp.

    Nothing is returned unless both loops conduct over the final window.
    The loop figure stands on its own, so it is returned even when the
    current has not settled; the settling failure is returned beside it.
    """
    check_log(_log_text(folder))
    time, vectors = read_vectors(os.path.join(folder, data), ("iref", "iptc", "intc"))
    settled_loops(time, vectors, time[-1] - FINAL_WINDOW)
    ptc = interpolate(time, vectors["iptc"], LOOP_CHECK_TIME)
    ntc = interpolate(time, vectors["intc"], LOOP_CHECK_TIME)
    figures = {"weaker_loop_na": min(ptc, ntc) * 1e9, "iptc_na": ptc * 1e9,
               "intc_na": ntc * 1e9, "iref_peak_na": max(vectors["iref"]) * 1e9}
    try:
        final = final_value(time, vectors["iref"])
        figures["settle_us"] = settle_time(time, vectors["iref"], final) * 1e6
        figures["iref_na"] = final * 1e9
    except MeasurementError as error:
        return figures, error
    return figures, None


def recovery(time, vectors, reference, start, end):
    """Recovery time after start, or None when the run holds none up to end.

    A recovery keeps I_REF inside the band of reference and both loops
    above the floor from then until end.
    """
    # Samples with either loop at or below the floor count as out of band.
    # A loop that returns later than I_REF then sets the recovery.
    live = [value if min(ptc, ntc) > LOOP_FLOOR else math.inf
            for value, ptc, ntc in zip(vectors["iref"], vectors["iptc"], vectors["intc"])]
    try:
        return recovery_time(time, live, reference, start, end)
    except NotSettled:
        return None


Dip = collections.namedtuple("Dip", "level down back until")
Dip.__doc__ = "One dip: its level in V, the start of its fall, the end of its return and the next dip, in s."

DETECTORS = ("sense_p", "sense_n", "vinj_p", "vinj_n")


def dip_schedule(vdd):
    """Every dip of the dip bench at a supply, from 0.1 V below it down to 0 V.

    The first dip falls 1 ms after the ramp, and each is followed by 2 ms at
    the supply. A supply that is no whole number of steps ends on 0 V too.
    """
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) or not math.isfinite(vdd) \
            or vdd <= DIP_STEP:
        raise MeasurementError(f"supply {vdd!r} V leaves no dip")
    levels = []
    while vdd - (len(levels) + 1) * DIP_STEP > 1e-6:
        levels.append(round(vdd - (len(levels) + 1) * DIP_STEP, 6))
    levels.append(0.0)
    period = 2 * DIP_EDGE + DIP_HOLD + DIP_AFTER
    dips = []
    for index, level in enumerate(levels):
        down = RAMP + DIP_START + index * period
        back = down + 2 * DIP_EDGE + DIP_HOLD
        dips.append(Dip(level, down, back, back + DIP_AFTER))
    return tuple(dips)


def dip_source(vdd, dips):
    """SPICE lines of the dip bench's supply: the ramp, then every dip of the schedule."""
    points = [(0.0, 0.0), (RAMP, vdd)]
    for dip in dips:
        points += [(dip.down, vdd), (dip.down + DIP_EDGE, dip.level),
                   (dip.back - DIP_EDGE, dip.level), (dip.back, vdd)]
    points.append((dips[-1].until, vdd))
    lines = [f"Vsupply SRC 0 DC {vdd:.9g} PWL("]
    lines += [f"+ {t:.9g} {v:.9g}" for t, v in points]
    lines.append("+ )")
    return lines


def least(time, values, start, end):
    """The least value from start to end."""
    inside = [value for t, value in zip(time, values) if start <= t <= end]
    if not inside:
        raise MeasurementError(f"the run holds no samples from {start} s to {end} s")
    return min(inside)


def peak(time, values, start, end):
    """The largest value from start to end."""
    return -least(time, [-value for value in values], start, end)


def dip_records(time, vectors, nodes, dips):
    """One record a dip: its reference, recovery, least loop current and the start-up's nodes.

    The reference is I_REF before the dip. After a dip that was not
    recovered, that current is no reference, and the settled current before
    the first dip stands in, with a note. A recovery of None is a dip not
    recovered within its window.
    """
    first = None
    records = []
    for dip in dips:
        before = [value for t, value in zip(time, vectors["iref"])
                  if dip.down - PRE_WINDOW <= t <= dip.down]
        if len(before) < 2:
            raise MeasurementError(f"the run holds no samples before the dip at {dip.down:g} s")
        reference = sum(before) / len(before)
        note = None
        if first is None:
            # The power-up must have settled with both loops on
            settled_loops(time, vectors, dip.down - PRE_WINDOW, dip.down)
            if reference <= 0:
                raise MeasurementError("the current before the first dip is not positive")
            first = reference
        elif abs(reference - first) > SETTLE_BAND * first:
            note = (f"the dip to {dip.level:.1f} V starts from {reference * 1e9:.4g} nA and is "
                    f"judged against {first * 1e9:.4g} nA, the current before the first dip")
            reference = first
        loops = min(least(time, vectors["iptc"], dip.down, dip.until),
                    least(time, vectors["intc"], dip.down, dip.until))
        records.append({
            "dip": dip, "reference": reference, "note": note, "least_loop": loops,
            "recovery": recovery(time, vectors, reference, dip.back, dip.until),
            "sense": tuple(interpolate(time, nodes[name], dip.back) for name in DETECTORS[:2]),
            "vinj": tuple(peak(time, nodes[name], dip.back, dip.until) for name in DETECTORS[2:]),
        })
    return records


def dip_summary(records):
    """Worst recovery in us and its level, the highest level that stopped a loop, and notes.

    A dip not recovered within its window counts as its window, a lower
    bound, so that the worst is never taken from an unfinished dip's
    absence. The first of equal recoveries in the schedule's order is named.
    """
    if not records:
        raise MeasurementError("no dips")
    figures = {}
    notes = [record["note"] for record in records if record["note"]]
    worst = None
    for record in records:
        dip = record["dip"]
        taken = record["recovery"]
        if taken is None:
            taken = round(dip.until - dip.back, 9)
            notes.append(f"the dip to {dip.level:.1f} V is not recovered {taken * 1e6:g} us after "
                         f"the supply's return; {taken * 1e6:g} us is a lower bound")
        if worst is None or taken > worst[0]:
            worst = (taken, dip.level)
    figures["recovery_us"] = worst[0] * 1e6
    figures["recovery_level_v"] = worst[1]
    stopped = [record["dip"].level for record in records if record["least_loop"] <= LOOP_FLOOR]
    if stopped:
        figures["stop_level_v"] = max(stopped)
    else:
        notes.append("no dip took a loop to the floor")
    armed = arm_level(records)
    if armed is None:
        notes.append("the injection did not run again after the deepest dip")
    else:
        figures["arm_level_v"] = armed
        if stopped:
            figures["arm_margin_v"] = round(armed - max(stopped), 6)
    return figures, notes


def arm_level(records):
    """The highest level at and below which every dip started the injection again, or None.

    A dip arms when both VINJ rise after the return to at least ARM_SHARE of
    their peaks after the deepest dip, which always starts the injection.
    """
    ordered = sorted(records, key=lambda record: record["dip"].level)
    full = ordered[0]["vinj"]
    if not all(math.isfinite(value) and value > 0 for value in full):
        return None
    level = None
    for record in ordered:
        if not all(value >= ARM_SHARE * peak for value, peak in zip(record["vinj"], full)):
            break
        level = record["dip"].level
    return level


def dip_table(records):
    """The log's lines, one a dip: recovery, least loop, detectors at the return, VINJ after it."""
    lines = ["level_v  recovery_us  least_loop_na  sense_p_v  sense_n_v  vinj_p_peak_v  vinj_n_peak_v"]
    for record in records:
        taken = record["recovery"]
        window = round(record["dip"].until - record["dip"].back, 9) * 1e6
        shown = f"{taken * 1e6:11.1f}" if taken is not None else f"{'>' + format(window, 'g'):>11}"
        lines.append(f"{record['dip'].level:7.1f}  {shown}  {record['least_loop'] * 1e9:13.3g}  "
                     f"{record['sense'][0]:9.3f}  {record['sense'][1]:9.3f}  "
                     f"{record['vinj'][0]:13.3f}  {record['vinj'][1]:13.3f}")
    return lines


def read_dip_run(folder, dips, data="dip.dat", detectors="detectors.dat"):
    """Time, currents and one record a dip of a dip run's folder, its log and files checked.

    Nothing is returned unless both loops conduct before the first dip.
    """
    check_log(_log_text(folder))
    time, vectors = read_vectors(os.path.join(folder, data), ("iref", "iptc", "intc"))
    node_time, nodes = read_vectors(os.path.join(folder, detectors), DETECTORS)
    if len(node_time) != len(time) or any(abs(a - b) > 1e-12 for a, b in zip(node_time, time)):
        raise MeasurementError(f"{detectors} and {data} hold different time points")
    if time[-1] < dips[-1].until * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before {dips[-1].until:g} s")
    return time, vectors, dip_records(time, vectors, nodes, dips)


def dip_figures(folder, dips, data="dip.dat", detectors="detectors.dat"):
    """Recovery after every dip of the schedule, with a failure note, and the log's table."""
    time, vectors, records = read_dip_run(folder, dips, data, detectors)
    figures, notes = dip_summary(records)
    down = dips[0].down
    figures["iref_na"] = records[0]["reference"] * 1e9
    figures["iptc_na"] = interpolate(time, vectors["iptc"], down) * 1e9
    figures["intc_na"] = interpolate(time, vectors["intc"], down) * 1e9
    return figures, (MeasurementError("; ".join(notes)) if notes else None), dip_table(records)


def deadstart_figures(folder, data="deadstart.dat", end=None, window=DEADSTART_WINDOW):
    """Time from t = 0 until I_REF stays within the band of its settled value, and a failure note.

    A run that has not settled by its end, or whose loops are not both
    above the floor there, prints the window that the recovery exceeded.
    """
    end = end or DEADSTART_END
    check_log(_log_text(folder))
    time, vectors = read_vectors(os.path.join(folder, data), ("iref", "iptc", "intc"))
    if time[-1] < end * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before {end:g} s")
    loops = {"iptc_na": vectors["iptc"][-1] * 1e9, "intc_na": vectors["intc"][-1] * 1e9}
    beyond = {"beyond_ms": time[-1] * 1e3, **loops}
    note = f"not recovered by the end of the run at {time[-1] * 1e3:g} ms"
    try:
        settled_loops(time, vectors, time[-1] - window)
        final = final_value(time, vectors["iref"], window)
    except (NotSettled, DeadLoop) as error:
        return beyond, MeasurementError(f"{note}: {error}")
    taken = recovery(time, vectors, final, time[0], time[-1])
    if taken is None:
        return beyond, MeasurementError(note)
    return {"recover_ms": taken * 1e3, "iref_na": final * 1e9, **loops}, None


def output_settling(folder, data="outputs.dat"):
    """Settling time in us from the start of the ramp of ISNK1 to ISNK3 and ISRC.

    Each output is judged against its own final value, as I_REF is.
    """
    time, vectors = read_vectors(os.path.join(folder, data), OUTPUTS)
    times = []
    for name in OUTPUTS:
        final = final_value(time, vectors[name])
        times.append(settle_time(time, vectors[name], final) * 1e6)
    return times


POSTS = ("line", "compliance", "startup", "dip", "deadstart")


def bench_supply():
    """The corner's supply in V that signoff hands to a bench."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD must be set to the corner's supply")
    return vdd


OUTPUTS = ("isnk1", "isnk2", "isnk3", "isrc")


def post_figures(kind, folder):
    """Figures of one bench run's folder, and a failure that leaves them standing.

    A transient bench whose loops are down at its settled point returns no
    figure, only the failure.
    """
    if kind not in POSTS:
        raise MeasurementError(f"no figures are known for bench {kind}")
    try:
        if kind == "startup":
            figures, failure = startup_figures(folder)
            if failure is None:
                try:
                    figures["output_settle_us"] = [figures["settle_us"]] + output_settling(folder)
                except NotSettled as error:
                    failure = error
            return figures, failure
        if kind == "dip":
            figures, failure, table = dip_figures(folder, dip_schedule(bench_supply()))
            # The log: each dip's return, one line a dip
            print("\n".join(table), file=sys.stderr)
            return figures, failure
        if kind == "deadstart":
            return deadstart_figures(folder)
    except DeadLoop as error:
        return {}, error
    point = 1.8 if kind == "line" else 1.0
    figures = sweep_figure(folder, kind + ".dat", point)
    figures[kind + "_pct"] = figures.pop("spread_pct")
    return figures, None


def figure_lines(figures):
    """'name = value' lines; a list prints one line a value under its one name."""
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m tumref.measure {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    try:
        figures, failure = post_figures(argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures):
        print(line)
    if failure:
        # The missing figure fails its row; the others stand.
        print(f"{argv[1]}: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
