# ----------------------------------------------------------------------------
# groups.py    matched device groups of the core, from its netlist
# ----------------------------------------------------------------------------
"""Matched groups of tumref_core and their gate areas.

The groups are found by their connections, so that one reader serves the
schematic core (flattened here, inner nets named as the extraction names
them, such as XNTC_VB3) and the extracted core, whose devices are
renumbered, split into fingers and may have drain and source swapped.
"""

import re
from typing import NamedTuple

CORE = "tumref_core"
SUPPLIES = ("VDD", "VSS")
LOOPS = ("PTC", "NTC")
BITS = (4, 3, 2, 1, 0)


class NetlistError(ValueError):
    """A netlist from which a group cannot be read."""


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l

    @property
    def ends(self):
        return (self.drain, self.source)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, element fields)} of every .subckt in a netlist's text."""
    found = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"garbled subcircuit line: {line.strip()}")
            current = fields[1]
            found[current] = ([port.upper() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def kit_device(fields):
    """The Device of one element line, or None if it is no kit transistor."""
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6 or not positional[5].startswith("sky130_fd_pr__"):
        return None
    sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    try:
        w, l = float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise NetlistError(f"device {positional[0]} has no readable w and l")
    if any(key in sizes for key in ("m", "mult", "nf")):
        raise NetlistError(f"device {positional[0]} carries a multiplier, which hides its matching")
    name, drain, gate, source = (field.upper() for field in positional[:4])
    return Device(name, drain, gate, source, positional[5], w, l)


def core_devices(text):
    """Every kit transistor of tumref_core, the schematic's children flattened."""
    found = subcircuits(text)
    if CORE not in found:
        raise NetlistError(f"the netlist defines no {CORE}")
    devices = []
    for fields in found[CORE][1]:
        device = kit_device(fields)
        if device:
            devices.append(device)
            continue
        master = fields[-1]
        if fields[0][0] in "xX" and master in found:
            ports, elements = found[master]
            nets = [field.upper() for field in fields[1:-1]]
            if len(nets) != len(ports):
                raise NetlistError(f"{fields[0]} gives {len(nets)} nets to {master}'s {len(ports)} ports")
            mapping = dict(zip(ports, nets))
            prefix = fields[0].upper() + "_"
            for child in elements:
                device = kit_device(child)
                if device is None:
                    continue
                rename = lambda net: mapping.get(net, prefix + net)  # noqa: E731
                devices.append(device._replace(name=prefix + device.name, drain=rename(device.drain),
                                               gate=rename(device.gate), source=rename(device.source)))
    if not devices:
        raise NetlistError(f"{CORE} holds no kit transistor")
    return devices


# ----------------------------------------------------------------------------
# Groups by connection
# ----------------------------------------------------------------------------

def channel_group(devices, start, gate):
    """Devices on gate GATE reached from net START through their channels.

    Fingers in parallel and segments in series are collected alike; the
    search never passes through a supply.
    """
    nets, group, todo = {start}, [], [start]
    while todo:
        net = todo.pop()
        for device in devices:
            if device.gate != gate or net not in device.ends or device in group:
                continue
            group.append(device)
            for end in device.ends:
                if end not in nets and end not in SUPPLIES:
                    nets.add(end)
                    todo.append(end)
    return group


def far_ends(devices, net, gate=None, kind=None, exclude_gate=None):
    """Nets across the channel from NET of the devices that match."""
    ends = set()
    for device in devices:
        if net not in device.ends or (gate and device.gate != gate):
            continue
        if exclude_gate and device.gate == exclude_gate:
            continue
        if kind and kind not in device.model:
            continue
        ends.add(device.source if device.drain == net else device.drain)
    return ends


def one(nets, what):
    nets = set(nets) - set(SUPPLIES)
    if len(nets) != 1:
        raise NetlistError(f"{len(nets)} nets look like {what}")
    return nets.pop()


def nonempty(group, what):
    if not group:
        raise NetlistError(f"no device of {what} was found")
    return group


def loop_groups(devices, loop):
    """Matched groups of one loop: M1, M3, the PMOS mirror sides, the copy, MR and its bias."""
    vgp, vgn, vcp = f"VGP_{loop}", f"VGN_{loop}", f"VCP_{loop}"
    groups = {"tops": {}}

    # NMOS pair under its cascodes
    m1_drain = one(far_ends(devices, vgn, kind="nfet", exclude_gate=vgn), f"the {loop} loop's M1 drain")
    m3_drain = one(far_ends(devices, vgp, kind="nfet", exclude_gate=vgn), f"the {loop} loop's M3 drain")
    groups["m1"] = nonempty(channel_group(devices, m1_drain, vgn), f"the {loop} loop's M1")
    groups["tops"]["m1"] = m1_drain
    groups["m3"] = nonempty(channel_group(devices, m3_drain, vgn), f"the {loop} loop's M3")

    # PMOS mirror and the ISUM copy, each below its cascode
    groups["copy_cascode"] = nonempty([device for device in devices if device.gate == vcp
                                       and "ISUM" in device.ends and "pfet" in device.model],
                                      f"the {loop} loop's ISUM cascode")
    for side, top in (("p1", vgp), ("p2", vgn), ("copy", "ISUM")):
        start = one(far_ends(devices, top, gate=vcp, kind="pfet"), f"the {loop} loop's {side} cascode")
        groups[side] = nonempty(channel_group(devices, start, vgp), f"the {loop} loop's {side}")
        groups["tops"][side] = start

    # MOS resistor and its bias diodes
    m3_nets = {end for device in groups["m3"] for end in device.ends}
    m3_source = one(m3_nets - {m3_drain}, f"the {loop} loop's M3 source")
    bias = one({device.gate for device in devices if m3_source in device.ends} - {vgn},
               f"the {loop} loop's MR gate")
    groups["mr"] = nonempty(channel_group(devices, m3_source, bias), f"the {loop} loop's MR")
    groups["mb"] = nonempty(channel_group(devices, bias, bias), f"the {loop} loop's bias diode")
    groups["tops"]["mb"] = bias
    start = one(far_ends(devices, bias, gate=vcp, kind="pfet"), f"the {loop} loop's bias feed cascode")
    groups["feed"] = nonempty(channel_group(devices, start, vgp), f"the {loop} loop's bias feed")
    groups["bias_net"] = bias

    # NTC bias: a subthreshold diode under the strong-inversion one
    below = {end for device in groups["mb"] for end in device.ends} - {bias, *SUPPLIES}
    lower = {device.gate for device in devices
             if device.gate in below and device.gate in device.ends} - {bias}
    if lower:
        vb3 = one(lower, f"the {loop} loop's lower bias diode")
        groups["mb_low"] = nonempty(channel_group(devices, vb3, vb3), f"the {loop} loop's lower diode")
        groups["low_net"] = vb3
    return groups


def trim_groups(devices):
    """Units of the sum diode, the fixed part and each switched group."""
    diode = one(far_ends(devices, "ISUM", gate="VCASN", kind="nfet"), "the sum diode's drain")
    groups = {"tops": {"diode": diode},
              "diode": nonempty(channel_group(devices, diode, "ISUM"), "the sum diode"),
              "fixed": nonempty(channel_group(devices, "NCAS", "ISUM"), "the fixed units")}
    for bit in BITS:
        node = one(far_ends(devices, "NCAS", gate=f"TRIM{bit}"), f"bit {bit}'s switch")
        groups[f"bit{bit}"] = nonempty(channel_group(devices, node, "ISUM"), f"bit {bit}'s units")
    return groups


def read(text):
    """{'PTC': loop groups, 'NTC': loop groups, 'trim': trim groups} of a netlist's core."""
    devices = core_devices(text)
    groups = {loop: loop_groups(devices, loop) for loop in LOOPS}
    groups["trim"] = trim_groups(devices)
    if "mb_low" not in groups["NTC"] or "mb_low" in groups["PTC"]:
        raise NetlistError("the NTC loop alone must have a bias diode stacked on a second one")
    return groups


def area(group):
    return sum(device.area for device in group)


def unit_counts(trim):
    """Units of each trim group, as its gate area over the unit's.

    The unit is the commonest device area of the trim groups, so that a
    group drawn as fingers still counts whole units.
    """
    names = ("diode", "fixed") + tuple(f"bit{bit}" for bit in BITS)
    devices = [device for name in names for device in trim.get(name, [])]
    if not devices:
        raise NetlistError("the trim groups hold no device")
    sizes = [round(device.area, 6) for device in devices]
    unit = max(sorted(set(sizes)), key=sizes.count)
    counts = {}
    for name in names:
        if not trim.get(name):
            raise NetlistError(f"the trim group {name} holds no device")
        units = area(trim[name]) / unit
        if abs(units - round(units)) > 0.01 or round(units) < 1:
            raise NetlistError(f"the trim group {name} holds {units:.3f} units of {unit} um2")
        counts[name] = round(units)
    return counts
