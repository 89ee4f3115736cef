# ----------------------------------------------------------------------------
# benches.py    trim and drift command benches
# ----------------------------------------------------------------------------
"""Trim and drift benches, run by signoff once for each corner and sample.

The trim bench writes one ngspice deck around the netlist that signoff hands
it and runs every code in that single ngspice run, so that one mismatch sample
serves every code. The drift bench reads the mid code in one run and sweeps
the chosen code over temperature in a second. The trim procedure sees only
the mid-code reading at the test condition.
"""

import os
import re
import subprocess
import sys

from tumref import measure, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_TEMP = 27.0
TEST_VDD = 1.8
MID_CODE = trim.MID_CODE
CODES = trim.CODES
DRIFT_TEMPS = (0, 10, 20, 30, 40, 50, 60, 70)
PTC_PROBE = "@m.xdut.xcore.xptc.xm1.msky130_fd_pr__nfet_01v8[id]"
NTC_PROBE = "@m.xdut.xcore.xntc.xm1.msky130_fd_pr__nfet_01v8[id]"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    """A bench run that cannot give a figure."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def kit_library():
    """The kit's combined model library, for runs outside signoff."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "combined", "sky130.lib.spice")


def harness():
    """Bench supply, trim drivers at the mid code and the output load."""
    return [
        f".include {ROOT}/bench/harness.spice",
        ".param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u",
        "Vsupply SRC 0 DC {vdd} PWL(0 0 {tramp} {vdd})",
        f".include {ROOT}/bench/dut.spice",
        "VMETER LOAD IOUT 0",
        "XLOAD SUP LOAD bench_load",
    ]


def deck_head(title):
    """Header, netlist, upper levels and harness at the mid code."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/macro/tumref_core.spice",
        f".include {ROOT}/macro/tumref.spice",
    ] + harness()


def set_condition(temp, vdd):
    """Control lines for a temperature and a supply, bits kept at CMOS levels."""
    return [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}"]


def set_code(code, vdd):
    return [f"alter vin{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(5)]


def print_point(label, x):
    """Control lines that echo one parseable point: label, x and the three currents."""
    return [
        "let iref = i(vmeter)",
        f"let iptc = {PTC_PROBE}",
        f"let intc = {NTC_PROBE}",
        f'echo "point {label} {x} $&iref $&iptc $&intc end"',
    ]


def run_ngspice(deck_lines, name):
    folder = os.environ.get("SIGNOFF_DIR") or "."
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    try:
        measure.check_log(log)
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return log


def read_points(log, expected):
    """Points as {(label, x): (iref, iptc, intc)} with the loop guard applied."""
    points = {}
    for line in log.splitlines():
        match = POINT.match(line)
        if not match:
            continue
        if match.group(6) != "end":
            raise BenchError(f"garbled point line: {line}")
        try:
            values = tuple(float(match.group(index)) for index in (3, 4, 5))
        except ValueError:
            raise BenchError(f"garbled point line: {line}")
        points[(match.group(1), match.group(2))] = values
    if len(points) != expected:
        raise BenchError(f"{len(points)} points in the log, {expected} expected")
    ptc = [value[1] for value in points.values()]
    ntc = [value[2] for value in points.values()]
    try:
        measure.check_loops(ptc, ntc)
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return points


def row_condition():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD must be set")


# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------

def trim_bench():
    """Every code at the test condition and at the row's condition."""
    temp, vdd = row_condition()
    lines = deck_head("tumref trim bench: 32 codes at the test and row conditions")
    lines.append(".control")
    for label, (t, v) in (("test", (TEST_TEMP, TEST_VDD)), ("row", (temp, vdd))):
        lines += set_condition(t, v)
        for code in CODES:
            lines += set_code(code, v) + ["op"] + print_point(label, code)
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, "trim"), 2 * len(CODES))

    reading_na = points[("test", str(MID_CODE))][0] * 1e9
    choice = trim.choose_code(reading_na)
    iref, iptc, intc = points[("row", str(choice.code))]
    return {
        "iref_error_pct": (iref * 1e9 - trim.TARGET_NA) / trim.TARGET_NA * 100,
        "code": choice.code,
        "reading_na": reading_na,
        "flagged": int(choice.flagged),
        "iref_na": iref * 1e9,
        "iptc_na": iptc * 1e9,
        "intc_na": intc * 1e9,
    }


# ----------------------------------------------------------------------------
# Drift bench
# ----------------------------------------------------------------------------

def drift_curve():
    """Procedure's choice and its currents over DRIFT_TEMPS at 1.8 V.

    The reading and the sweep are two ngspice runs, so the sweep holds only
    the chosen code. The drift rows are judged at the corners, which carry
    no mismatch sample.
    """
    lines = deck_head("tumref drift bench: mid-code reading")
    lines.append(".control")
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(MID_CODE, TEST_VDD)
    lines += ["op"] + print_point("test", MID_CODE)
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, "reading"), 1)
    reading_na = points[("test", str(MID_CODE))][0] * 1e9
    choice = trim.choose_code(reading_na)

    lines = deck_head("tumref drift bench: the procedure's code over temperature")
    lines.append(".control")
    lines += set_condition(TEST_TEMP, TEST_VDD) + set_code(choice.code, TEST_VDD)
    for temp in DRIFT_TEMPS:
        lines += [f"option temp={temp:g}", "op"] + print_point("sweep", temp)
    lines += [".endc", ".end"]
    points = read_points(run_ngspice(lines, "drift"), len(DRIFT_TEMPS))
    loops = [points[("sweep", str(temp))] for temp in DRIFT_TEMPS]
    return reading_na, choice, loops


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


def main(argv):
    benches = {"trim": trim_bench, "drift": drift_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m tumref.benches trim|drift", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]]()
    except (BenchError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
