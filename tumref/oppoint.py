# ----------------------------------------------------------------------------
# oppoint.py    operating-point table of every device
# ----------------------------------------------------------------------------
"""Writes the operating point of every transistor of the macro at the mid code.

The hierarchy is read from the macro's own netlists, each device's id, vgs,
vth, vds and vdsat are printed by ngspice, and the table is written as
reStructuredText.
"""

import os
import re
import sys
import tempfile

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
VALUE = re.compile(r"^(\S+) = (\S+)$")


# ----------------------------------------------------------------------------
# Hierarchy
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
                sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                subcircuits[current].append((fields[0].lower(), positional[-1], sizes))
    return subcircuits


def devices(subcircuits, name=TOP, path=TOP_PATH, block=TOP):
    """(block, path, model, sizes) for every kit transistor below name."""
    found = []
    for instance, master, sizes in subcircuits[name]:
        if master.startswith(KIT_PREFIX):
            found.append((block, f"{path}.{instance}", master, sizes))
        elif master in subcircuits:
            found += devices(subcircuits, master, f"{path}.{instance}", master)
    return found


def probe(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def op_deck(corner, temp, vdd, device_list):
    lines = [
        "tumref operating point",
        f".lib {decks.kit_library()} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".include {os.path.join(MACRO, name)}" for name in sorted(os.listdir(MACRO))
              if name.endswith(".spice")]
    lines += decks.harness()
    lines += [f"Ikick_{loop} 0 xdut.vgn_{loop} DC 0" for loop in LOOPS]
    lines += [
        ".control",
        "op",
        'echo "iref = $&i(vmeter)"',
    ]
    for index, (_, path, model, _) in enumerate(device_list):
        for parameter in PARAMETERS:
            lines.append(f"let d{index}_{parameter} = {probe(path, model, parameter)}")
            lines.append(f'echo "d{index}_{parameter} = $&d{index}_{parameter}"')

    # Loop gain: a current into VGN raises M1's current by 1/(1 - T)
    for loop in LOOPS:
        drain = probe(f"{TOP_PATH}.xcore.x{loop}.xm1", "sky130_fd_pr__nfet_01v8", "id")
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


def simulate(corner, temp, vdd, device_list):
    with tempfile.TemporaryDirectory() as folder:
        os.environ["SIGNOFF_DIR"] = folder
        output = decks.run_ngspice(op_deck(corner, temp, vdd, device_list).splitlines(), "op")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def region(vgs, vth, vds, vdsat):
    """Overdrive, VDS - VDSAT and region of one device.

    The kit's BSIM4 instances report vgs, vth, vds and vdsat in the device's
    own sense, positive for a conducting pfet as for an nfet, so one rule
    serves both.
    """
    overdrive = vgs - vth
    margin = vds - vdsat
    inversion = "weak" if overdrive < 0 else ("moderate" if overdrive < 0.1 else "strong")
    saturation = "sat" if margin > 0 else "triode"
    return overdrive, margin, f"{inversion}, {saturation}"


def table(number, corner, temp, vdd, device_list, values):
    title = f"{number}. {corner}, {temp} C, {vdd} V"
    rows = [("Block", "Device", "W/L (um)", "I (nA)", "VGS-VTH (mV)", "VDS-VDSAT (mV)",
             "Region")]
    for index, (block, path, model, sizes) in enumerate(device_list):
        get = lambda parameter: values[f"d{index}_{parameter}"]
        overdrive, margin, where = region(get("vgs"), get("vth"), get("vds"), get("vdsat"))
        rows.append((block, path.split(".")[-1].upper(), f"{sizes.get('w')}/{sizes.get('l')}",
                     f"{abs(get('id')) * 1e9:.2f}", f"{overdrive * 1e3:.0f}",
                     f"{margin * 1e3:.0f}", where))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    gains = ", ".join(f"{loop.upper()} {loop_gain(values, loop):.2f}" for loop in LOOPS)
    text = [title, "-" * len(title), "",
            f"I_REF is {values['iref'] * 1e9:.2f} nA at the mid code. The loop gains are {gains}.",
            "", rule]
    for number, row in enumerate(rows):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == 0:
            text.append(rule)
    text += [rule, ""]
    return "\n".join(text)


HEADER = """\
.. ----------------------------------------------------------------------------
.. operating_point.rst    generated by tumref/oppoint.py (make op), do not edit
.. ----------------------------------------------------------------------------

==========================
tumref operating points
==========================

The tables list every transistor of the macro at the mid code, from the
schematic netlists with their junction areas, simulated with the kit's corner
models through the benches' supply, trim drivers and output load. Voltages are given in each device's own sense, positive for a
conducting pfet, so a negative VDS-VDSAT marks a device out of saturation.
That is intended for the MOS resistors, every device of a series stack but
its top one, the trim switches, the start-up's switches and leakers, the MOS
capacitors and every device that is off (0 nA). A device is in weak
inversion where its VGS lies below the model's threshold. The loop gain T of
each loop is measured by driving 1 nA into its VGN node, which raises M1's
current by 1 nA / (1 - T).

"""


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tumref.oppoint OUTPUT.rst", file=sys.stderr)
        return 2
    device_list = devices(read_subcircuits())
    sections = [HEADER]
    for number, (corner, temp, vdd) in enumerate(CONDITIONS, 1):
        values = simulate(corner, temp, vdd, device_list)
        sections.append(table(number, corner, temp, vdd, device_list, values))
    with open(argv[1], "w") as handle:
        handle.write("\n".join(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
