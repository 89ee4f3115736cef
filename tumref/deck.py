# ----------------------------------------------------------------------------
# deck.py    netlist probes, deck heads and the ngspice runner
# ----------------------------------------------------------------------------
"""Shared by every bench: the netlist that signoff hands over, the loop
probes found in it, the harness and control lines of a deck, and one
ngspice run with its log checked.

The devices of an extracted core are renumbered, so each loop's M1 is found
by its model, size and nets, and its drain current is handed to the deck as
the variables ptc_device, ntc_device, ptc_sign and ntc_sign.
"""

import os
import re
import subprocess

from layout.netlist import read as read_block
from tumref import groups as matched
from tumref import measure, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_TEMP = 27.0
TEST_VDD = 1.8
MID_CODE = trim.MID_CODE
CODES = trim.CODES
CORE = "tumref_core"
CORE_CHILDREN = ("tumref_ptc", "tumref_ntc", "tumref_trim")
LOOPS = (("ptc", "XPTC", "tumref_ptc", "VGN_PTC"), ("ntc", "XNTC", "tumref_ntc", "VGN_NTC"))
LOOP_DEVICE = "XM1"
OTHER_BLOCKS = ("tumref_startup", "tumref_tree")
DUT_PATH = "xdut.xcore"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
OUTPUT_COLUMNS = measure.OUTPUTS
OUTPUT_METERS = ("vmeter1", "vmeter2", "vmeter3", "vmeters")
OUTPUT_VECTORS = " ".join(f"i({meter})" for meter in OUTPUT_METERS)
SAVE = f"save i(vmeter) {OUTPUT_VECTORS} $ptc_device $ntc_device"
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    """A bench run that cannot give a figure."""


# ----------------------------------------------------------------------------
# Netlist and loop probes
# ----------------------------------------------------------------------------

def subcircuits(text):
    """{name: [element fields]} of every .subckt in a netlist's text."""
    try:
        return {name: elements for name, (_, elements) in matched.subcircuits(text).items()}
    except matched.NetlistError as error:
        raise BenchError(str(error))


def kit_devices(elements):
    """(name, drain, gate, source, model, w, l) of the kit transistors among elements."""
    try:
        return [device for device in map(matched.kit_device, elements) if device]
    except matched.NetlistError as error:
        raise BenchError(str(error))


def loop_probes(text, schematic=None):
    """{loop: (vector, sign)} for the drain current of each loop's M1.

    In a schematic core M1 is named. In a drawn core it is the one device
    with M1's model and size whose gate is the loop's VGN port and one of
    whose ends is VSS; the sign follows the side that the extraction calls
    its drain. A drawn core beside a schematic child fails, because the
    netlist would then hold two views of the core.
    """
    return probes_in(subcircuits(text), schematic)


def probes_in(found, schematic=None):
    """loop_probes on a netlist already split into its subcircuits."""
    if CORE not in found:
        raise BenchError(f"the netlist defines no {CORE}")
    masters = {fields[-1] for fields in found[CORE] if fields[0][0] in "xX"}
    drawn = not masters & set(CORE_CHILDREN)
    schematic = schematic or {}
    probes = {}
    for loop, instance, block, vgn in LOOPS:
        if not drawn:
            if block not in found:
                raise BenchError(f"the schematic core needs {block}, which the netlist lacks")
            devices = {device[0].upper(): device for device in kit_devices(found[block])}
            if LOOP_DEVICE not in devices:
                raise BenchError(f"{block} has no {LOOP_DEVICE}")
            model = devices[LOOP_DEVICE][4]
            path = f"{DUT_PATH}.{instance}.{LOOP_DEVICE}".lower()
            probes[loop] = (f"@m.{path}.m{model}[id]", 1)
            continue
        beside = [name for name in CORE_CHILDREN if name in found]
        if beside:
            raise BenchError(f"the netlist defines {', '.join(beside)} beside the drawn {CORE}")
        model, w, l = schematic[loop]
        matches = [device for device in kit_devices(found[CORE])
                   if device[2] == vgn and "VSS" in (device[1], device[3])
                   and device[4] == model and abs(device[5] - w) < 1e-6 and abs(device[6] - l) < 1e-6]
        if len(matches) != 1:
            raise BenchError(f"{len(matches)} devices of the drawn core look like the {loop} loop's M1")
        name, drain, _, _, model, _, _ = matches[0]
        sign = -1 if drain == "VSS" else 1
        probes[loop] = (f"@m.{DUT_PATH}.{name}.m{model}[id]".lower(), sign)
    return probes


def read_netlist(path, depth=0):
    """A netlist's text with its .include files read in place."""
    if depth > 4:
        raise BenchError(f"{path} is included too deeply")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    text = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".include" and len(fields) == 2:
            included = os.path.join(os.path.dirname(path), fields[1].strip("'\""))
            text.append(read_netlist(included, depth + 1))
        else:
            text.append(line)
    return "\n".join(text)


def loop_sizes():
    """Model, W and L of each loop's M1 from the block's schematic."""
    sizes = {}
    for loop, _, block, _ in LOOPS:
        try:
            device = read_block(block).devices[LOOP_DEVICE]
        except (OSError, ValueError, KeyError) as error:
            raise BenchError(f"macro/{block}.spice gives no {LOOP_DEVICE}: {error}")
        sizes[loop] = (device.model, device.w, device.l)
    return sizes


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
        f".include {ROOT}/bench/loads.spice",
        f".include {ROOT}/bench/code.spice",
        "VMETER LOAD IOUT 0",
        "XLOAD SUP LOAD bench_load",
    ]


def code_harness(ac=False, load=True, outputs=True):
    """The harness with the trim inputs decoded from the voltage of VCODE.

    A dc sweep of VCODE steps through every code in one analysis, with the
    fuse register's outputs at the driver supply's levels. With ac, the
    supply is the input of a noise analysis. Without the load, IOUT is left
    for the deck to drive, and without the outputs, the tree's other four.
    """
    lines = [
        f".include {ROOT}/bench/harness.spice",
        "Vsupply SRC 0 DC {vdd}" + (" AC 1" if ac else ""),
        f".include {ROOT}/bench/dut.spice",
    ]
    if outputs:
        lines.append(f".include {ROOT}/bench/loads.spice")
    lines.append(f"Vcode CODE 0 DC {MID_CODE}")
    for bit in range(5):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"Bin{bit} IN{bit} 0 V = v(SUP)*(floor((v(CODE)+0.5)/{low})"
                     f" - 2*floor((v(CODE)+0.5)/{high}))")
    if load:
        lines += ["VMETER LOAD IOUT 0", "XLOAD SUP LOAD bench_load"]
    return lines


def netlist_head(title):
    """Title, header, netlist, the blocks that it lacks, the top level and the probes."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    found = subcircuits(read_netlist(netlist))
    probes = probes_in(found, loop_sizes())
    lines = [title, f".include {header}", f".include {netlist}"]

    # A configuration of the core alone hands over no start-up or sink
    lines += [f".include {ROOT}/macro/{name}.spice" for name in OTHER_BLOCKS if name not in found]
    lines += [f".include {ROOT}/macro/tumref.spice", ".control"]
    for loop, (vector, sign) in probes.items():
        lines += [f"set {loop}_device = {vector}", f"set {loop}_sign = {sign}"]
    lines.append(".endc")
    return lines


def deck_head(title):
    """Netlist head and the code-decoding harness, for the command benches."""
    return netlist_head(title) + code_harness()


def set_condition(temp, vdd):
    """Control lines for a temperature and a supply, bits kept at CMOS levels."""
    return [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}"]


def set_code(code):
    return [f"alter vcode dc={code}"]


def write_sweep(name):
    """Control lines that write the last sweep's three currents to NAME.dat."""
    return [
        "let iref = i(vmeter)",
        "let iptc = $ptc_sign*$ptc_device",
        "let intc = $ntc_sign*$ntc_device",
        f"wrdata {name}.dat iref iptc intc",
    ]


def write_outputs(name):
    """Control lines that write the last sweep's ISNK1 to ISNK3 and ISRC to NAME.dat."""
    return [f"wrdata {name}.dat {OUTPUT_VECTORS}"]


def read_columns(name, names, points=None):
    """Vectors of NAME.dat by name; it must hold exactly the points, and the loop guard holds."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR") or ".", name + ".dat")
    try:
        scale, vectors = measure.read_vectors(path, names)
        if points is not None and (len(scale) != len(points)
                                   or any(abs(x - p) > 1e-6 for x, p in zip(scale, points))):
            raise measure.MeasurementError(f"{name}.dat holds {scale}, not {list(points)}")
        if "iptc" in vectors:
            measure.check_loops(vectors["iptc"], vectors["intc"])
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return scale, vectors


def read_sweep(name, points):
    """Currents of NAME.dat by sweep point; it must hold exactly the points, and the loop guard holds."""
    _, vectors = read_columns(name, ("iref", "iptc", "intc"), points)
    return {point: (vectors["iref"][index], vectors["iptc"][index], vectors["intc"][index])
            for index, point in enumerate(points)}


def print_point(label, x):
    """Control lines that echo one parseable point: label, x and the three currents."""
    return [
        "let iref = i(vmeter)",
        "let iptc = $ptc_sign*$ptc_device",
        "let intc = $ntc_sign*$ntc_device",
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
