# ----------------------------------------------------------------------------
# block.py    rows of strips, their channels and the net spines
# ----------------------------------------------------------------------------
"""A block is a column of device rows, each with a routing channel above it.

Every stub of a row rises in met1 to its net's met2 track in the channel.
A net found in more than one channel, and every port, also gets a vertical
met1 spine left of the rows, where its tracks end. Tracks are packed by a
left-edge scan, so nets whose spans do not overlap share a track.
"""

from typing import NamedTuple

from layout import devices
from layout.devices import STUB, VIA

ITEM_GAP = 600            # diffusion to diffusion inside a row
ROW_MARGIN = 600          # channel's top track to the next row's diffusion
TRACK_PITCH = 500
TRACK_MARGIN = 400        # row's gate contacts to the first track centre
TRACK_GAP = 300           # end to end on one track
SPINE_PITCH = 600
SPINE_MARGIN = 1000       # last spine to the row's left tap
RAIL_WIDTH = 1000
VIA_PAD = 160             # via centre to the metal's edge
PIN_LENGTH = 1000
TAP_REACH = 14000         # tap centre to the farthest diffusion it may serve (LU.2, LU.3 15 um)


class Row(NamedTuple):
    kind:   str
    strips: list
    name:   str = ""
    taps:   bool = False  # taps between strips wherever the end taps do not reach

    @property
    def lvt(self):
        flags = {strip.lvt for strip in self.strips if not strip.tap}
        if len(flags) != 1:
            raise ValueError(f"row {self.name} mixes lvt and standard devices")
        return flags.pop()


class Placed(NamedTuple):
    name:   str
    kind:   str
    x:      int
    bottom: int
    top:    int
    right:  int


def renamed(subcircuit, mapping, prefix):
    """The subcircuit's devices with ports mapped and inner nets prefixed."""
    def net(name):
        if name in mapping:
            return mapping[name]
        if name in subcircuit.ports:
            raise ValueError(f"port {name} of {subcircuit.name} is not mapped")
        return prefix + name
    return {name: device._replace(name=prefix + name, drain=net(device.drain), gate=net(device.gate),
                                  source=net(device.source), bulk=net(device.bulk))
            for name, device in subcircuit.devices.items()}


def pack(spans):
    """Track index for each (net, left, right), by a left-edge scan."""
    ends = []
    tracks = {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[2])):
        for index, end in enumerate(ends):
            if end + TRACK_GAP + STUB <= left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def via1(canvas, x, y):
    canvas.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


class Block:
    def __init__(self, name, ports, rails=None, labels=()):
        self.name = name
        self.ports = list(ports)
        self.rails = rails or {"nfet": "VSS", "pfet": "VDD"}
        self.labels = list(labels)
        self.rows = []

    def add(self, row):
        self.rows.append(row)

    def draw(self, layout):
        canvas = devices.Canvas(layout, self.name)
        scratch = devices.Canvas(devices.db.Layout(), "scratch")
        spine_x = self._spines([self._draw_row(scratch, row, 0)[1] for row in self.rows])
        placed = []
        channels = []
        y = 0
        for row in self.rows:
            bottom = y + ROW_MARGIN
            where, stubs = self._draw_row(canvas, row, bottom)
            placed.append(where)
            tracks, count = pack(self._spans(stubs, spine_x))
            base = where.top + devices.HEAD + TRACK_MARGIN
            channels.append((base, stubs, tracks))
            y = base + max(count - 1, 0) * TRACK_PITCH + VIA_PAD
        self.height = y
        self._draw_wells(canvas, placed)
        self._draw_routes(canvas, channels, placed, spine_x)
        self.gates = canvas.gates
        return canvas.cell

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    def _draw_row(self, canvas, row, bottom):
        rail = self.rails[row.kind]
        height = max(strip.height for strip in row.strips)
        stubs = []
        first_gate = len(canvas.gates)
        for strip in row.strips:
            if strip.kind != row.kind:
                raise ValueError(f"row {row.name} mixes nfet and pfet strips")
        x = devices.draw_tap(canvas, row.kind, 0, bottom, height, rail, stubs) + ITEM_GAP
        runs = [[x, x]]
        for item in self._with_taps(row) if row.taps else row.strips:
            if item is None or item.tap:
                if item is None:
                    x = devices.draw_tap(canvas, row.kind, x, bottom, height, rail, stubs)
                else:
                    x = devices.draw_strip(canvas, item, x, bottom, stubs)
                x += ITEM_GAP
                runs.append([x, x])
                continue
            x = devices.draw_strip(canvas, item, x, bottom, stubs)
            runs[-1][1] = x
            x += ITEM_GAP
        right = devices.draw_tap(canvas, row.kind, x, bottom, height, rail, stubs)

        # dummies named by row and place
        spares = 0
        for index in range(first_gate, len(canvas.gates)):
            if canvas.gates[index].name is None:
                spares += 1
                canvas.gates[index] = canvas.gates[index]._replace(name=f"dummy.{row.name}.{spares}")

        # implants per run of strips between taps
        implant = "nsdm" if row.kind == "nfet" else "psdm"
        for first, last in runs:
            if last == first:
                continue
            canvas.box(implant, first - devices.IMPLANT, bottom - devices.IMPLANT,
                       last + devices.IMPLANT, bottom + height + devices.IMPLANT)
            if row.lvt:
                canvas.box("lvtn", first - devices.LVT_ENCLOSURE, bottom - devices.LVT_ENCLOSURE,
                           last + devices.LVT_ENCLOSURE, bottom + height + devices.LVT_ENCLOSURE)
        return Placed(row.name, row.kind, 0, bottom, bottom + height, right), stubs

    @staticmethod
    def _with_taps(row):
        """The row's strips with None wherever a tap goes, so that every diffusion is in a tap's reach."""
        pitch = devices.TAP_WIDTH + ITEM_GAP
        half = devices.TAP_WIDTH // 2
        items = []
        x = pitch
        covered = half + TAP_REACH
        for index, strip in enumerate(row.strips):
            end = x + strip.width
            if end > covered and end + ITEM_GAP + half - TAP_REACH > covered:
                items.append(None)
                covered = x + half + TAP_REACH
                x += pitch
                end = x + strip.width
            if end > covered and end + ITEM_GAP + half - TAP_REACH > covered:
                raise ValueError(f"row {row.name}: a strip {strip.width} nm wide is out of any tap's reach")
            items.append(strip)
            x = end + ITEM_GAP
            if end > covered and index < len(row.strips) - 1:
                items.append(None)
                covered = x + half + TAP_REACH
                x += pitch
        return items

    def _spines(self, row_stubs):
        """Spine x for every port, label and net that spans rows."""
        seen = {}
        for index, stubs in enumerate(row_stubs):
            for stub in stubs:
                seen.setdefault(stub.net, set()).add(index)
        spined = list(self.ports) + sorted(
            net for net, rows in seen.items() if len(rows) > 1 and net not in self.ports)
        spined += [net for net in self.labels if net not in spined]
        missing = [net for net in spined if net not in seen]
        if missing:
            raise ValueError(f"{self.name}: nets {missing} reach no device")
        spine_x = {}
        x = -SPINE_MARGIN
        for net in spined:
            width = self._spine_width(net)
            x -= width // 2
            spine_x[net] = x
            x -= width // 2 + SPINE_PITCH - STUB
        self.left = x
        return spine_x

    def _spine_width(self, net):
        return RAIL_WIDTH if net in self.rails.values() else STUB

    def _spans(self, stubs, spine_left):
        nets = {}
        for stub in stubs:
            left, right = nets.get(stub.net, (stub.x, stub.x))
            nets[stub.net] = (min(left, stub.x), max(right, stub.x))
        spans = []
        for net, (left, right) in nets.items():
            if spine_left is not None and net in spine_left:
                left = spine_left[net]
            spans.append((net, left - VIA_PAD, right + VIA_PAD))
        return spans

    def _draw_wells(self, canvas, placed):
        run = []
        for row in placed + [None]:
            if row is not None and row.kind == "pfet":
                run.append(row)
                continue
            if run:
                canvas.box("nwell", min(r.x for r in run) - devices.WELL, run[0].bottom - devices.WELL,
                           max(r.right for r in run) + devices.WELL, run[-1].top + devices.WELL)
            run = []

    # ------------------------------------------------------------------------
    # Tracks, spines and ports
    # ------------------------------------------------------------------------

    def _draw_routes(self, canvas, channels, placed, spine_x):
        spine_y = {}
        for base, stubs, tracks in channels:
            track_y = {net: base + index * TRACK_PITCH for net, index in tracks.items()}
            for net, left, right in self._spans(stubs, spine_x):
                y = track_y[net]
                canvas.box("met2", left, y - STUB // 2, right, y + STUB // 2)
            for stub in stubs:
                y = track_y[stub.net]
                canvas.box("met1", stub.x - STUB // 2, stub.bottom, stub.x + STUB // 2, y + VIA_PAD)
                via1(canvas, stub.x, y)
            for net in tracks:
                if net in spine_x:
                    via1(canvas, spine_x[net], track_y[net])
                    low, high = spine_y.get(net, (track_y[net], track_y[net]))
                    spine_y[net] = (min(low, track_y[net]), max(high, track_y[net]))

        top = self.height
        for net, x in spine_x.items():
            width = self._spine_width(net)
            low, _ = spine_y[net]
            canvas.box("met1", x - width // 2, low - VIA_PAD, x + width // 2, top + PIN_LENGTH)
            if net in self.ports or net in self.labels:
                canvas.pin("met1", net, x - width // 2, top, x + width // 2, top + PIN_LENGTH)
        self.height = top + PIN_LENGTH
        self.width = max(row.right for row in placed) - self.left
