# ----------------------------------------------------------------------------
# loops.py    matched arrays shared by both beta-multiplier loops
# ----------------------------------------------------------------------------

import re
from typing import NamedTuple

from layout.block import Row
from layout.devices import dummy, single, tap

# Array sites of the eight ratio units, around the centre of the 5 by 5 grid
RING = [(1, 1), (1, 2), (1, 3), (2, 3), (3, 3), (3, 2), (3, 1), (2, 1)]
CENTRE = (2, 2)
GRID = 5

# Tap plan of each array row (T a tap, a dot a site). A tap between every
# pair of sites keeps a single column pitch.
ARRAY_TAPS = "T.T.T.T.T.T"


class Arranged(NamedTuple):
    """A row of strips with one index letter per strip (taps carry none)."""
    name:    str
    kind:    str
    letters: str
    strips:  list
    taps:    bool = True  # taps added for reach; False where the strips hold them
    group:   str = ""

    def row(self):
        return Row(self.kind, self.strips, self.name, taps=self.taps, group=self.group)

    def index(self):
        return " ".join(self.letters)


def units(devices, prefix):
    """Devices named PREFIX1, PREFIX2, ... in numeric order."""
    pattern = re.compile(re.escape(prefix) + r"(\d+)$")
    found = [(int(match.group(1)), device) for name, device in devices.items()
             if (match := pattern.match(name))]
    if not found:
        raise ValueError(f"no devices {prefix}N")
    return [device for _, device in sorted(found, key=lambda item: item[0])]


def spare(device, upright=False):
    """A shorted dummy of the device's size on its bulk."""
    return dummy(device.kind, device.w, device.l, device.bulk, device.lvt, upright)


def plain(name, kind, strips):
    return Arranged(name, kind, "-" * len(strips), strips)


# ----------------------------------------------------------------------------
# Common-centroid array
# ----------------------------------------------------------------------------

def planned(cells, plan, tap_strip):
    """Strips of the cells with a tap wherever plan has a T."""
    if plan.count(".") != len(cells):
        raise ValueError(f"tap plan {plan} holds {plan.count('.')} sites for {len(cells)} strips")
    queue = list(cells)
    return [tap_strip if mark == "T" else queue.pop(0) for mark in plan]


def array(name, centre, ratio, plan=ARRAY_TAPS):
    """5 by 5 rows, bottom first: centre device, eight ratio units, dummy ring."""
    if len(ratio) != len(RING):
        raise ValueError(f"{name}: {len(ratio)} ratio units for {len(RING)} sites")
    sites = {CENTRE: ("1", single(centre))}
    sites.update({site: ("3", single(unit)) for site, unit in zip(RING, ratio)})
    rail_tap = tap(centre.kind, centre.w, centre.bulk, centre.lvt)
    placed = []
    for y in range(GRID):
        cells = [sites.get((x, y), ("D", spare(centre))) for x in range(GRID)]
        letters = "".join(letter for letter, _ in cells)
        strips = planned([strip for _, strip in cells], plan, rail_tap)
        placed.append(Arranged(f"{name}_{y}", centre.kind, letters, strips, taps=False, group=name))
    return placed


# ----------------------------------------------------------------------------
# Interdigitated mirror
# ----------------------------------------------------------------------------

def interdigitated(name, first, second, feeds=(), copies=()):
    """ABBA pairs of two equal unit groups, the feed units split about them,
    the copy strips after them and an end dummy on each side.

    copies are (letter, strip) pairs.
    """
    if len(first) != len(second) or len(first) % 2:
        raise ValueError(f"{name}: groups of {len(first)} and {len(second)} units")
    letters = "ABBA" * (len(first) // 2)
    queues = {"A": list(first), "B": list(second)}
    strips = [single(queues[letter].pop(0)) for letter in letters]
    half = len(feeds) // 2
    feed_strips = [single(device) for device in feeds]
    strips = feed_strips[:half] + strips + feed_strips[half:] + [strip for _, strip in copies]
    letters = "F" * half + letters + "F" * (len(feeds) - half) + "".join(letter for letter, _ in copies)
    edge = spare(first[0])
    return Arranged(name, first[0].kind, "D" + letters + "D", [edge] + strips + [edge])


# ----------------------------------------------------------------------------
# Interleaved series chains
# ----------------------------------------------------------------------------

def chain_strips(chain, upright=False):
    """Each segment as its own strip, oriented so the chain runs left to right.

    Upright segments put the chain's earlier end at the bottom.
    """
    strips = []
    for index, device in enumerate(chain):
        if index == 0:
            later = {chain[1].drain, chain[1].source} if len(chain) > 1 else {device.source}
            left = device.drain if device.drain not in later else device.source
        else:
            before = {chain[index - 1].drain, chain[index - 1].source}
            left = device.drain if device.drain in before else device.source
        strips.append(single(device, flip=(left == device.drain), upright=upright))
    return strips


def interleaved(name, pattern, chains, edge, upright=False):
    """One row in the letter order of pattern, each letter drawing its chain's next segment.

    A dummy the size of edge closes each end of the row.
    """
    queues = {letter: chain_strips(chain, upright) for letter, chain in chains.items()}
    strips = [queues[letter].pop(0) for letter in pattern]
    left_over = [letter for letter, queue in queues.items() if queue]
    if left_over:
        raise ValueError(f"{name}: pattern leaves segments of {left_over} unplaced")
    return Arranged(name, edge.kind, "D" + pattern + "D",
                    [spare(edge, upright)] + strips + [spare(edge, upright)])


def spread(count, total):
    """count sites out of total, even about the centre and evenly apart."""
    return sorted({round((index + 0.5) * total / count - 0.5) for index in range(count)})


# ----------------------------------------------------------------------------
# Rows alike in both loops
# ----------------------------------------------------------------------------

def cascode_row(devices):
    """M1C among the M3C units."""
    m3c = [single(device) for device in units(devices, "XM3C_")]
    half = len(m3c) // 2
    return plain("cascode", devices["XM1C"].kind, m3c[:half] + [single(devices["XM1C"])] + m3c[half:])


def mirror_row(devices, copies):
    """P1 and P2 interdigitated, the MB feed units about them, then the VCN
    feed and the ISUM copy units, so that every unit has one geometry."""
    return interdigitated("mirror", units(devices, "XP1_"), units(devices, "XP2_"),
                          units(devices, "XPB_"), [("N", single(devices["XPN"]))] + copies)


def assembled(devices, bias, resistor, pmos_cascode, copies):
    """Every row of a loop, bottom first: NMOS bias, resistor, array, cascodes, PMOS rows."""
    nmos = devices["XM1"]
    pmos = devices["XP1_1"]
    diode = plain("vcp_diode", pmos.kind, chain_strips(units(devices, "XPD_"), upright=True))
    return ([bias, resistor] + array("array", nmos, units(devices, "XM3_"))
            + [cascode_row(devices), mirror_row(devices, copies), pmos_cascode, diode])


def index_lines(placed, legend):
    """The array, mirror and resistor rows as letters, top row first, and the legend."""
    found = {row.name: row for row in placed}
    grid = [found[f"array_{y}"].index() for y in reversed(range(GRID))]
    return (["array      " + line for line in grid]
            + ["mirror     " + found["mirror"].index(),
               "resistor   " + found["resistor"].index(), legend])
