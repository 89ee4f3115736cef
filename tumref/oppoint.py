# ----------------------------------------------------------------------------
# oppoint.py    operating-point table of every device
# ----------------------------------------------------------------------------
"""Writes the operating point of every transistor of the macro at the mid code.

The core is simulated from its annotated extraction, the netlist that every
row signs off on, with the schematic blocks of tumref.deck.OTHER_BLOCKS
beside it. Magic renumbers the extracted devices, so each is named after the
drawn devices that share its model, size, nets, SA and SB in the layout
build's device table, the key by which layout.annotate gave it its SA and SB.
Such devices are in parallel and are shown as one row.
"""

import os
import re
import sys
import tempfile
import textwrap
from typing import NamedTuple

from layout import annotate
from tumref import deck as decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "macro")
TOP = "tumref"
TOP_PATH = "xdut"
CONDITIONS = (
    ("tt", 27, 1.8),
    ("ss", 0, 1.6),
)
PARAMETERS = ("id", "vgs", "vth", "vds", "vdsat")
LOOPS = ("ptc", "ntc")
KICK = 1e-9                # A, into VGN for the loop gain
KIT_PREFIX = "sky130_fd_pr__"
DUMMY = "dummy"
VALUE = re.compile(r"^(\S+) = (\S+)$")
NUMBERED = re.compile(r"^(.*?)(\d+)$")

# Inversion bands on VGS - VTH. The lower edge lies about two slope factors
# of the thermal voltage below the threshold, an inversion coefficient near
# 0.1, so a diode a few tens of mV below its threshold reads moderate.
WEAK_BELOW   = -0.07      # V
STRONG_ABOVE = 0.1        # V

# Parallel devices must agree within these
CURRENT_TOLERANCE = (1e-3, 1e-12)        # relative, A
VOLTAGE_TOLERANCE = 1e-4                 # V


class Row(NamedTuple):
    block: str
    name:  str
    model: str
    w:     float          # um
    l:     float
    sa:    float          # um, None where the netlist gives none
    sb:    float
    paths: tuple          # every parallel device of the row


# ----------------------------------------------------------------------------
# Schematic blocks
# ----------------------------------------------------------------------------

def read_subcircuits(folder=MACRO):
    """{name: [(instance, master, sizes)]} from every .spice file in folder."""
    subcircuits = {}
    for file_name in sorted(os.listdir(folder)):
        if not file_name.endswith(".spice"):
            continue
        current = None
        with open(os.path.join(folder, file_name)) as handle:
            lines = handle.read().replace("\n+", " ").splitlines()
        for line in lines:
            fields = line.split(" $")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                positional = [field for field in fields[1:] if "=" not in field]
                sizes = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                subcircuits[current].append((fields[0].lower(), positional[-1], sizes))
    return subcircuits


def optional(sizes, name):
    return float(sizes[name]) if name in sizes else None


def schematic_rows(subcircuits, name, path, block):
    """A row for every kit transistor below name."""
    found = []
    for instance, master, sizes in subcircuits[name]:
        if master.startswith(KIT_PREFIX):
            found.append(Row(block, instance.upper(), master, float(sizes["w"]), float(sizes["l"]),
                             optional(sizes, "sa"), optional(sizes, "sb"),
                             (f"{path}.{instance}",)))
        elif master in subcircuits:
            found += schematic_rows(subcircuits, master, f"{path}.{instance}", master)
    return found


# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------

def extracted_devices(text, cell=decks.CORE):
    """(name, drain, gate, source, model, {parameter: text}) of every kit device of cell."""
    devices = []
    inside = False
    for line in annotate.joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside:
            try:
                parsed = annotate.device_fields(line)
            except annotate.AnnotateError as error:
                raise RuntimeError(str(error)) from None
            if parsed:
                devices.append(parsed)
    if not devices:
        raise RuntimeError(f"the netlist holds no kit device of {cell}")
    return devices


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def label(names):
    """One readable name for a set of parallel devices, a numbered run as 'first to last'."""
    names = sorted(names, key=natural)
    if len(names) == 1:
        return names[0]
    numbered = [NUMBERED.match(name) for name in names]
    if all(numbered) and len({match.group(1) for match in numbered}) == 1:
        numbers = [int(match.group(2)) for match in numbered]
        if numbers == list(range(numbers[0], numbers[0] + len(numbers))):
            return f"{names[0]} to {names[-1]}"
    return ", ".join(names)


def finger_counts(drawn):
    """{drawn name without its finger number: how many fingers}."""
    counts = {}
    for device in drawn:
        base = device.name.split(".")[0]
        counts[base] = counts.get(base, 0) + 1
    return counts


def row_name(pool, blocks, counts):
    """Block and name of a set of parallel drawn devices.

    The block's prefix (XPTC_) is dropped, and a finger keeps its number
    only when the set lacks the device's other fingers.
    """
    if all(device.name.startswith(DUMMY) for device in pool):
        return decks.CORE, DUMMY
    prefixes = {device.name.split("_")[0] for device in pool}
    if len(prefixes) != 1 or next(iter(prefixes)) not in blocks:
        return decks.CORE, label(device.name for device in pool)
    prefix = prefixes.pop()
    bases = [device.name.split(".")[0] for device in pool]
    shown = {base if bases.count(base) == counts[base] else device.name
             for device, base in zip(pool, bases)}
    return blocks[prefix], label(name[len(prefix) + 1:] for name in shown)


def core_rows(text, drawn, path, blocks, order=None):
    """A row for each set of parallel extracted devices, named after the drawn ones.

    blocks maps a drawn name's prefix (XPTC) to its block, and order gives
    each schematic name's place, so that the rows follow the schematics.
    """
    pools = {}
    for device in drawn:
        key = annotate.key(device.model, device.w, device.l, device.drain, device.gate, device.source)
        pools.setdefault((key, round(device.sa, 3), round(device.sb, 3)), []).append(device)

    groups = {}
    for name, drain, gate, source, model, parameters in extracted_devices(text):
        try:
            w, l, sa, sb = (annotate.number(parameters[size], name) for size in ("w", "l", "sa", "sb"))
        except KeyError as error:
            raise RuntimeError(f"{name} has no {error.args[0]}, so the netlist is not annotated") from None
        except annotate.AnnotateError as error:
            raise RuntimeError(str(error)) from None
        key = (annotate.key(model, w, l, drain, gate, source), round(sa, 3), round(sb, 3))
        if key not in pools:
            raise RuntimeError(f"{name} ({model} {w:g}/{l:g}, gate {gate}, SA {sa:g}, SB {sb:g})"
                               " matches no drawn device")
        groups.setdefault(key, []).append(f"{path}.{name}".lower())

    counts = finger_counts(drawn)
    rows = []
    for key, paths in groups.items():
        pool = pools[key]
        if len(pool) != len(paths):
            raise RuntimeError(f"{len(paths)} extracted devices like {paths[0]} against"
                               f" {len(pool)} drawn ({pool[0].name})")
        block, name = row_name(pool, blocks, counts)
        rows.append(Row(block, name, pool[0].model, pool[0].w, pool[0].l, key[1], key[2],
                        tuple(paths)))

    order = order or {}
    places = list(blocks.values()) + [decks.CORE]
    rows.sort(key=lambda row: (places.index(row.block),
                               order.get((row.block, row.name.split(" ")[0].split(".")[0]), len(order)),
                               natural(row.name), row.sa, row.sb))
    return rows


def device_rows(subcircuits, core_text, drawn):
    """Rows of the whole macro in the top level's order, the core from its extraction."""
    blocks = {instance.upper(): master for instance, master, _ in subcircuits.get(decks.CORE, [])}
    order = {(master, instance.upper()): index
             for master in blocks.values() for index, (instance, _, _) in enumerate(subcircuits[master])}
    rows = []
    for instance, master, _ in subcircuits[TOP]:
        path = f"{TOP_PATH}.{instance}"
        if master == decks.CORE:
            rows += core_rows(core_text, drawn, path, blocks, order)
        elif master in decks.OTHER_BLOCKS:
            rows += schematic_rows(subcircuits, master, path, master)
        else:
            raise RuntimeError(f"{TOP} holds {instance} of {master}, which is neither {decks.CORE}"
                               " nor one of tumref.deck.OTHER_BLOCKS")
    return rows


def probe(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def probed(rows):
    """(row index, path, model) of every device that the deck probes, in deck order."""
    return [(index, path, row.model) for index, row in enumerate(rows) for path in row.paths]


def op_deck(corner, temp, vdd, rows, netlist, defined, loop_probes):
    """The macro around the netlist, with the schematic blocks that the netlist does not define."""
    lines = [
        "tumref operating point",
        f".lib {decks.kit_library()} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
    ]
    lines += [f".include {os.path.join(MACRO, name + '.spice')}" for name in decks.OTHER_BLOCKS
              if name not in defined]
    lines.append(f".include {os.path.join(MACRO, TOP + '.spice')}")
    lines += decks.harness()
    lines += [f"Ikick_{loop} 0 {TOP_PATH}.vgn_{loop} DC 0" for loop in LOOPS]
    lines += [
        ".control",
        "op",
        'echo "iref = $&i(vmeter)"',
    ]
    for index, (_, path, model) in enumerate(probed(rows)):
        for parameter in PARAMETERS:
            lines.append(f"let d{index}_{parameter} = {probe(path, model, parameter)}")
            lines.append(f'echo "d{index}_{parameter} = $&d{index}_{parameter}"')

    # Loop gain: a current into VGN raises M1's current by 1/(1 - T)
    for loop in LOOPS:
        drain, _ = loop_probes[loop]
        lines += [f'echo "{loop}_m1_0 = $&{drain}"', f"alter ikick_{loop} dc={KICK}", "op",
                  f'echo "{loop}_m1_1 = $&{drain}"', f"alter ikick_{loop} dc=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gain(values, loop):
    """T from M1's current before and after the kick into VGN."""
    try:
        step = values[f"{loop}_m1_1"] - values[f"{loop}_m1_0"]
    except KeyError as error:
        raise RuntimeError(f"no M1 current of the {loop} loop: {error}") from None
    if not step > 0:
        raise RuntimeError(f"the kick into VGN of the {loop} loop moved M1 by {step:g} A")
    return 1.0 - KICK / step


def simulate(corner, temp, vdd, rows, netlist):
    try:
        defined = decks.subcircuits(decks.read_netlist(netlist))
        loop_probes = decks.probes_in(defined, decks.loop_sizes())
    except decks.BenchError as error:
        raise RuntimeError(str(error)) from None
    deck = op_deck(corner, temp, vdd, rows, netlist, defined, loop_probes)
    with tempfile.TemporaryDirectory() as folder:
        os.environ["SIGNOFF_DIR"] = folder
        output = decks.run_ngspice(deck.splitlines(), "op")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))

    # The extraction may call either end of M1 its drain
    for loop, (_, sign) in loop_probes.items():
        for step in (0, 1):
            if f"{loop}_m1_{step}" in values:
                values[f"{loop}_m1_{step}"] *= sign
    return values


def row_figures(rows, values):
    """{parameter: value} of each row, whose parallel devices must agree."""
    figures = [None] * len(rows)
    for index, (row_index, path, _) in enumerate(probed(rows)):
        try:
            found = {parameter: values[f"d{index}_{parameter}"] for parameter in PARAMETERS}
        except KeyError as error:
            raise RuntimeError(f"no {error.args[0]} for {path}") from None
        first = figures[row_index]
        if first is None:
            figures[row_index] = found
            continue
        relative, floor = CURRENT_TOLERANCE
        for parameter, value in found.items():
            allowed = (max(relative * abs(first[parameter]), floor) if parameter == "id"
                       else VOLTAGE_TOLERANCE)
            if not abs(value - first[parameter]) <= allowed:
                raise RuntimeError(f"the parallel devices of {rows[row_index].name} differ in"
                                   f" {parameter}: {first[parameter]:g} and {value:g} at {path}")
    return figures


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def region(vgs, vth, vds, vdsat):
    """Overdrive, VDS - VDSAT and region of one device.

    The kit's BSIM4 instances report vgs, vth, vds and vdsat in the device's
    own sense, positive for a conducting pfet as for an nfet, so one rule
    serves both. Magic may name a device's ends the other way round, which
    gives a negative vds. The model then conducts from the end called the
    drain, and vth and vdsat already belong to that sense, so vgs is taken
    from that end and vds turned round.
    """
    if vds < 0:
        vgs, vds = vgs - vds, -vds
    overdrive = vgs - vth
    margin = vds - vdsat
    inversion = ("weak" if overdrive < WEAK_BELOW
                 else "moderate" if overdrive < STRONG_ABOVE else "strong")
    saturation = "sat" if margin > 0 else "triode"
    return overdrive, margin, f"{inversion}, {saturation}"


def diffusion(row):
    if row.sa is None or row.sb is None:
        return "-"
    return f"{row.sa:g}/{row.sb:g}"


def table(number, corner, temp, vdd, rows, values):
    title = f"{number}. {corner}, {temp} C, {vdd} V"
    lines = [("Block", "Device", "Count", "W/L (um)", "SA/SB (um)", "I (nA)", "VGS-VTH (mV)",
              "VDS-VDSAT (mV)", "Region")]
    for row, get in zip(rows, row_figures(rows, values)):
        overdrive, margin, where = region(get["vgs"], get["vth"], get["vds"], get["vdsat"])
        lines.append((row.block, row.name, str(len(row.paths)), f"{row.w:g}/{row.l:g}",
                      diffusion(row), f"{abs(get['id']) * 1e9:.2f}", f"{overdrive * 1e3:.0f}",
                      f"{margin * 1e3:.0f}", where))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    gains = ", ".join(f"{loop.upper()} {loop_gain(values, loop):.2f}" for loop in LOOPS)
    text = [title, "-" * len(title), "",
            f"I_REF is {values['iref'] * 1e9:.2f} nA at the mid code. The loop gains are {gains}.",
            "", rule]
    for index, line in enumerate(lines):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if index == 0:
            text.append(rule)
    text += [rule, ""]
    return "\n".join(text)


def header(netlist, table_path):
    """The document's head, naming the netlist that it was generated from."""
    shown = os.path.relpath(os.path.abspath(netlist), ROOT)
    table_shown = os.path.relpath(os.path.abspath(table_path), ROOT)
    paragraphs = [
        f"This file is generated by ``make op`` (tumref/oppoint.py) from {shown}, the"
        " annotated extraction of the core on which every row is signed off, with the"
        f" schematics of {' and '.join(decks.OTHER_BLOCKS)} beside it. It is simulated with"
        " the kit's corner models through the benches' supply, trim drivers and output load.",

        "The extracted devices are renumbered, so each row is named after the drawn devices"
        f" of the layout's device table ({table_shown}) that share its model, W, L, gate,"
        " pair of ends, SA and SB. A row holds every extracted device of that kind, which"
        " are in parallel and carry the same current. Count gives their number and I the"
        " current of each. A row of several units names the run of schematic names that it"
        " stands for (XM3_1 to XM3_8), a finger of a wide device keeps its number (XPBC.3),"
        " and the dummies of the core are one row for each kind. SA and SB are the drawn"
        " values that the extraction carries, or those of the schematic.",

        "Voltages are given in each device's own sense, positive for a conducting pfet, so"
        " a negative VDS-VDSAT marks a device out of saturation. Where the extraction names"
        " a device's ends the other way round, its figures are taken in the sense in which it"
        " conducts. A device out of saturation is intended for the"
        " MOS resistors, every device of a series stack but its top one, the trim switches,"
        " the start-up's switches and leakers, the MOS capacitors and every device that is"
        " off (0 nA). A device is in weak inversion where VGS - VTH lies below"
        f" {WEAK_BELOW * 1e3:.0f} mV, about two slope factors of the thermal voltage under the"
        f" model's threshold, and in strong inversion above +{STRONG_ABOVE * 1e3:.0f} mV. The"
        " loop gain T of each loop is measured by driving 1 nA into its VGN node, which"
        " raises M1's current by 1 nA / (1 - T).",
    ]
    head = [
        ".. " + "-" * 76,
        ".. operating_point.rst    generated by make op, do not edit",
        ".. " + "-" * 76,
        "",
        "=======================",
        "tumref operating points",
        "=======================",
        "",
    ]
    for paragraph in paragraphs:
        head += textwrap.wrap(paragraph, 76, break_on_hyphens=False) + [""]
    return "\n".join(head) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m tumref.oppoint EXTRACTED.spice DEVICES.tsv OUTPUT.rst",
              file=sys.stderr)
        return 2
    netlist, table_path, output = argv[1:]
    netlist = os.path.abspath(netlist)
    try:
        with open(netlist) as handle:
            core_text = handle.read()
        drawn = annotate.read_drawn(table_path)
        rows = device_rows(read_subcircuits(), core_text, drawn)
        sections = [header(netlist, table_path)]
        for number, (corner, temp, vdd) in enumerate(CONDITIONS, 1):
            values = simulate(corner, temp, vdd, rows, netlist)
            sections.append(table(number, corner, temp, vdd, rows, values))
    except (OSError, RuntimeError, annotate.AnnotateError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("\n".join(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
