# ----------------------------------------------------------------------------
# devices.py    transistor strips, taps and contacts from the kit's layers
# ----------------------------------------------------------------------------
"""Drawing primitives in integer nanometres on the kit's 5 nm grid.

A strip is one diffusion with its gates side by side: a single device, the
fingers of a wide one, or the segments of a series stack. Every contacted
column and every gate brings its net up as a met1 stub, which the block's
channel above the row picks up.

An upright strip is one device turned a quarter turn, its gate across a
narrow, tall diffusion, so that a long channel costs height rather than
row width. Its gate contact sits left of the diffusion and its lower end
is carried right in li1, so both stubs rise beside the diffusion.
"""

from typing import NamedTuple

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met1.pin": (68, 16),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}

# ----------------------------------------------------------------------------
# Rules used (nm)
# ----------------------------------------------------------------------------

CONTACT = 170             # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
VIA = 150
CONTACT_COLUMN = 360      # diffusion between gates that holds a licon column
SERIES_GAP = 300          # uncontacted diffusion between series gates
DIFF_ENCLOSURE = 100      # diffusion around licon, along the column
LI_ENCLOSURE = 80
STUB = 320                # met1 stub and met2 track width
MET1_BELOW_MCON = 60
MET1_SPACE = 140
ENDCAP = 150              # poly beyond diffusion
GATE_CONTACT = 300        # diffusion edge to the gate licon
HEAD = 700                # diffusion top to the top of the gate contacts
IMPLANT = 125
WELL = 180
TAP_WIDTH = 500
TAP_ENCLOSURE = 130
LVT_ENCLOSURE = 200
NPC_ENCLOSURE = 100
SIDE_GATE = 570           # upright diffusion's left edge to the gate contact's npc edge
SIDE_END = 200            # upright diffusion's right edge to the lower end's stub centre

KIT_PREFIX = "sky130_fd_pr__"


def nm(value_um):
    """Micrometres to nanometres on the 5 nm grid."""
    return int(round(value_um * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


class Stub(NamedTuple):
    x:      int           # centre of the met1 stub
    bottom: int           # lowest point of the stub
    net:    str


class Gate(NamedTuple):
    """One drawn gate: its channel box and the nets of its two sides."""
    name:    str          # None for a dummy
    model:   str
    drain:   str          # left or lower side
    gate:    str
    source:  str
    channel: tuple        # (left, bottom, right, top) in nm
    upright: bool         # channel runs along y


class Canvas:
    """One cell of a layout, with a box and a label call per layer."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}
        self.gates = []

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[metal + ".label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def column_contacts(canvas, x, bottom, top, net, stubs):
    """licon, li1 and mcon up a column from bottom to top; adds the net's stub."""
    span = top - bottom - 2 * DIFF_ENCLOSURE
    count = max(1, (span - CONTACT) // LICON_PITCH + 1)
    first = bottom + (top - bottom - (count - 1) * LICON_PITCH - CONTACT) // 2
    first = snap(first)
    for index in range(count):
        y = first + index * LICON_PITCH
        canvas.box("licon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    li_bottom = first - LI_ENCLOSURE
    li_top = first + (count - 1) * LICON_PITCH + CONTACT + LI_ENCLOSURE
    canvas.box("li1", x - CONTACT // 2 - LI_ENCLOSURE, li_bottom, x + CONTACT // 2 + LI_ENCLOSURE, li_top)
    mcons = max(1, (li_top - li_bottom - CONTACT) // MCON_PITCH + 1)
    mcon_first = snap(li_bottom + (li_top - li_bottom - (mcons - 1) * MCON_PITCH - CONTACT) // 2)
    for index in range(mcons):
        y = mcon_first + index * MCON_PITCH
        canvas.box("mcon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    stubs.append(Stub(x, mcon_first - MET1_BELOW_MCON, net))


def gate_contact(canvas, x, diff_top, net, stubs):
    """Poly licon above the diffusion, with li1 and mcon; adds the gate's stub."""
    y = diff_top + GATE_CONTACT
    canvas.box("licon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    canvas.box("li1", x - CONTACT // 2 - LI_ENCLOSURE, y - LI_ENCLOSURE,
               x + CONTACT // 2 + LI_ENCLOSURE, y + CONTACT + LI_ENCLOSURE)
    canvas.box("mcon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    stubs.append(Stub(x, y - MET1_BELOW_MCON, net))


def row_contacts(canvas, left, right, bottom, stub_x, net, stubs):
    """licon row across the diffusion from left to right, li1 out to the stub's one mcon."""
    span = right - left - 2 * DIFF_ENCLOSURE
    count = max(1, (span - CONTACT) // LICON_PITCH + 1)
    first = snap(left + (right - left - (count - 1) * LICON_PITCH - CONTACT) // 2)
    y = bottom + (CONTACT_COLUMN - CONTACT) // 2
    for index in range(count):
        x = first + index * LICON_PITCH
        canvas.box("licon", x, y, x + CONTACT, y + CONTACT)
    li_left = min(first, stub_x - CONTACT // 2) - LI_ENCLOSURE
    li_right = max(first + (count - 1) * LICON_PITCH + CONTACT, stub_x + CONTACT // 2) + LI_ENCLOSURE
    canvas.box("li1", li_left, y - LI_ENCLOSURE, li_right, y + CONTACT + LI_ENCLOSURE)
    canvas.box("mcon", stub_x - CONTACT // 2, y, stub_x + CONTACT // 2, y + CONTACT)
    stubs.append(Stub(stub_x, y - MET1_BELOW_MCON, net))


# ----------------------------------------------------------------------------
# Strips and taps
# ----------------------------------------------------------------------------

def model(kind, lvt):
    return KIT_PREFIX + kind + "_01v8" + ("_lvt" if lvt else "")


class Strip(NamedTuple):
    """Columns and gates of one diffusion, left to right.

    columns holds len(gates) + 1 nets; None marks an uncontacted node
    between two series gates, whose net is then found in nodes.
    """
    kind:    str          # nfet or pfet
    lvt:     bool
    w:       int
    columns: list
    gates:   list         # (net, length) per gate
    tap:     bool = False # a tap inside the row rather than a diffusion
    upright: bool = False # one gate across a tall diffusion, channel along y
    names:   tuple = ()   # instance per gate, none for a dummy
    nodes:   tuple = ()   # every node's net where columns leave some out

    def record(self, canvas, index, channel):
        nodes = self.nodes or self.columns
        name = self.names[index] if self.names else None
        canvas.gates.append(Gate(name, model(self.kind, self.lvt), nodes[index],
                                 self.gates[index][0], nodes[index + 1], channel, self.upright))

    @property
    def width(self):
        if self.tap:
            return TAP_WIDTH
        if self.upright:
            return SIDE_GATE + self.w + SIDE_END + CONTACT // 2 + LI_ENCLOSURE
        inner = sum(CONTACT_COLUMN if net else SERIES_GAP for net in self.columns[1:-1])
        return 2 * CONTACT_COLUMN + inner + sum(length for _, length in self.gates)

    @property
    def height(self):
        if self.upright:
            return 2 * CONTACT_COLUMN + self.gates[0][1]
        return self.w


def draw_strip(canvas, strip, x0, y0, stubs):
    """Draws the strip with its lower left diffusion corner at (x0, y0)."""
    if strip.tap:
        return draw_tap(canvas, strip.kind, x0, y0, strip.w, strip.columns[0], stubs)
    if strip.upright:
        return draw_upright(canvas, strip, x0, y0, stubs)
    top = y0 + strip.w
    canvas.box("diff", x0, y0, x0 + strip.width, top)
    x = x0
    gate_nets = []
    for index, net in enumerate(strip.columns):
        width = CONTACT_COLUMN if net or index in (0, len(strip.columns) - 1) else SERIES_GAP
        if net is None and width == CONTACT_COLUMN:
            raise ValueError("a strip must end in contacted columns")
        if net:
            column_contacts(canvas, x + width // 2, y0, top, net, stubs)
        x += width
        if index < len(strip.gates):
            gate_net, length = strip.gates[index]
            canvas.box("poly", x, y0 - ENDCAP, x + length, top + GATE_CONTACT + CONTACT + LI_ENCLOSURE)
            strip.record(canvas, index, (x, y0, x + length, top))
            gate_contact(canvas, x + length // 2, top, gate_net, stubs)
            gate_nets.append(gate_net)
            x += length
    canvas.box("npc", x0, top + GATE_CONTACT - NPC_ENCLOSURE,
               x0 + strip.width, top + GATE_CONTACT + CONTACT + NPC_ENCLOSURE)
    return x0 + strip.width


def draw_upright(canvas, strip, x0, y0, stubs):
    """Draws the upright strip with the left edge of its extent at x0 and its diffusion from y0.

    Stubs from left to right: gate, upper end over the diffusion's centre,
    lower end right of the diffusion.
    """
    (gate_net, length), = strip.gates
    lower, upper = strip.columns
    left = x0 + SIDE_GATE
    right = left + strip.w
    centre = snap((left + right) / 2)
    end_x = right + SIDE_END
    if end_x - centre < STUB + MET1_SPACE:
        raise ValueError(f"an upright strip {strip.w} nm wide leaves no room for its stubs")
    top = y0 + strip.height
    gate_top = y0 + CONTACT_COLUMN + length
    canvas.box("diff", left, y0, right, top)
    strip.record(canvas, 0, (left, y0 + CONTACT_COLUMN, right, gate_top))

    # gate, contacted on field poly left of the diffusion
    contact_right = left - GATE_CONTACT
    contact_left = contact_right - CONTACT
    contact_top = gate_top - LI_ENCLOSURE
    canvas.box("poly", contact_left - LI_ENCLOSURE, y0 + CONTACT_COLUMN, right + ENDCAP, gate_top)
    canvas.box("licon", contact_left, contact_top - CONTACT, contact_right, contact_top)
    canvas.box("li1", contact_left - LI_ENCLOSURE, contact_top - CONTACT - LI_ENCLOSURE,
               contact_right + LI_ENCLOSURE, gate_top)
    canvas.box("mcon", contact_left, contact_top - CONTACT, contact_right, contact_top)
    canvas.box("npc", contact_left - NPC_ENCLOSURE, contact_top - CONTACT - NPC_ENCLOSURE,
               contact_right + NPC_ENCLOSURE, contact_top + NPC_ENCLOSURE)
    stubs.append(Stub(contact_left + CONTACT // 2, contact_top - CONTACT - MET1_BELOW_MCON, gate_net))

    # upper and lower ends
    row_contacts(canvas, left, right, top - CONTACT_COLUMN, centre, upper, stubs)
    row_contacts(canvas, left, right, y0, end_x, lower, stubs)
    return x0 + strip.width


def draw_tap(canvas, kind, x0, y0, height, net, stubs):
    """Substrate tap (kind nfet) or n-well tie (kind pfet), TAP_WIDTH wide."""
    canvas.box("tap", x0, y0, x0 + TAP_WIDTH, y0 + height)
    implant = "psdm" if kind == "nfet" else "nsdm"
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + TAP_WIDTH + IMPLANT, y0 + height + IMPLANT)
    column_contacts(canvas, x0 + TAP_WIDTH // 2, y0 + TAP_ENCLOSURE - DIFF_ENCLOSURE,
                    y0 + height - TAP_ENCLOSURE + DIFF_ENCLOSURE, net, stubs)
    return x0 + TAP_WIDTH


# ----------------------------------------------------------------------------
# Strips from netlist devices
# ----------------------------------------------------------------------------

def checked(device):
    if device.model != model(device.kind, device.lvt):
        raise ValueError(f"{device.name}: model {device.model} cannot be drawn")
    return device


def single(device, flip=False, upright=False):
    """One device; flip puts the drain on the left, or at the bottom of an upright strip."""
    checked(device)
    ends = [device.drain, device.source] if flip else [device.source, device.drain]
    return Strip(device.kind, device.lvt, nm(device.w), ends, [(device.gate, nm(device.l))],
                 upright=upright, names=(device.name,))


def fingers(device, count, flip=False):
    """A wide device as count parallel fingers of w/count, sources and drains alternating."""
    checked(device)
    first, second = (device.drain, device.source) if flip else (device.source, device.drain)
    columns = [first if index % 2 == 0 else second for index in range(count + 1)]
    return Strip(device.kind, device.lvt, nm(device.w / count), columns,
                 [(device.gate, nm(device.l))] * count,
                 names=tuple(f"{device.name}.{finger}" for finger in range(1, count + 1)))


def stack(devices, used_elsewhere=()):
    """Series devices in chain order on one diffusion.

    The nodes between them are left uncontacted unless listed in
    used_elsewhere, because nothing else connects to them.
    """
    if not devices:
        raise ValueError("empty stack")
    if len({(device.kind, device.lvt, device.w) for device in devices}) != 1:
        raise ValueError("stacked devices differ in kind or width")
    first = checked(devices[0])
    if len(devices) == 1:
        return single(first)
    shared = {first.drain, first.source} & {devices[1].drain, devices[1].source}
    if len(shared) != 1:
        raise ValueError(f"{first.name} and {devices[1].name} share no single node")
    nodes = [first.source if first.drain in shared else first.drain]
    for device in devices:
        ends = [device.drain, device.source]
        if nodes[-1] not in ends:
            raise ValueError(f"{device.name} does not continue the stack at {nodes[-1]}")
        nodes.append(ends[1] if ends[0] == nodes[-1] else ends[0])
    shown = [nodes[0]] + [node if node in used_elsewhere else None for node in nodes[1:-1]] + [nodes[-1]]
    return Strip(first.kind, first.lvt, nm(first.w), shown,
                 [(device.gate, nm(device.l)) for device in devices],
                 names=tuple(device.name for device in devices), nodes=tuple(nodes))


def dummy(kind, w, l, rail, lvt=False, upright=False):
    """A shorted dummy: gate, drain and source on the rail."""
    return Strip(kind, lvt, nm(w), [rail, rail], [(rail, nm(l))], upright=upright)


def tap(kind, w, rail, lvt=False):
    """A substrate tap or n-well tie w high, for long rows that need one inside."""
    return Strip(kind, lvt, nm(w), [rail], [], True)


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def ring(canvas, kind, left, bottom, right, top, width):
    """Contacted tap ring of the given width outside the inner box.

    A substrate ring (kind nfet) is p+, a well ring (kind pfet) n+.
    """
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
    implant = "psdm" if kind == "nfet" else "nsdm"
    for x1, y1, x2, y2 in sides:
        canvas.box("tap", x1, y1, x2, y2)
        canvas.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    # contacts along each side, clear of the corners
    half = width // 2
    lines = [(left, right, bottom - half, False), (left, right, top + half, False),
             (bottom, top, left - half, True), (bottom, top, right + half, True)]
    for start, end, centre, upright in lines:
        for pitch, layer in ((LICON_PITCH, "licon"), (MCON_PITCH, "mcon")):
            span = end - start - 2 * DIFF_ENCLOSURE
            count = max(1, (span - CONTACT) // pitch + 1)
            first = snap(start + (end - start - (count - 1) * pitch - CONTACT) // 2)
            for index in range(count):
                along = first + index * pitch
                box = (along, centre - CONTACT // 2, along + CONTACT, centre + CONTACT // 2)
                canvas.box(layer, *(box[1::-1] + box[:1:-1] if upright else box))
    for layer, band in (("li1", CONTACT // 2 + LI_ENCLOSURE), ("met1", STUB // 2)):
        for start, end, centre, upright in lines:
            low, high = (outer[1], outer[3]) if upright else (outer[0], outer[2])
            box = (low, centre - band, high, centre + band)
            canvas.box(layer, *(box[1::-1] + box[:1:-1] if upright else box))
