# ----------------------------------------------------------------------------
# block.py    rows of strips, their channels and the net spines
# ----------------------------------------------------------------------------
"""A block is a column of device rows, each with a routing channel above it.

Every stub of a row rises in met1 to its net's met2 track in the channel.
A net found in more than one channel, and every port, also gets a vertical
met1 spine left of the rows, where its tracks end. Tracks are packed by a
left-edge scan, so nets whose spans do not overlap share a track. A supply
rail takes two track slots and meets its stubs and spine with via arrays.

Each run of rows of one kind sits inside a contacted guard ring: p+ at VSS
around NMOS rows, n+ at VDD in an n-well of its own around PMOS rows. A row
marked fresh starts a new ring, so that it lies at the foot of its well.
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
SPINE_MARGIN = 2000       # last spine to the row's left tap
RAIL_WIDTH = 1000
RAIL_TRACK = TRACK_PITCH + STUB   # a supply rail takes two track slots
VIA_PAD = 160             # via centre to the metal's edge
VIA_ARRAY = 160           # via centre to centre across a via array, half
PIN_LENGTH = 1000
TAP_REACH = 14000         # tap centre to the farthest diffusion it may serve (LU.2, LU.3 15 um)
RING_WIDTH = 500          # guard ring tap
RING_GAP = 650            # ring's inner edge to the rows and channels it holds, past nsdm.1 and psdm.1
REGION_GAP = 2000         # one region's ring to the next, past the n-well's enclosure
WELL_RING = 180           # n-well around the n+ ring
STRAP = 900               # ring to spine strap in met2, and its met1 pads


class Row(NamedTuple):
    kind:   str
    strips: list
    name:   str = ""
    taps:   bool = False  # taps between strips wherever the end taps do not reach
    group:  str = ""      # rows of one group get one channel height, so one pitch
    fresh:  bool = False  # starts a region of its own, with its own ring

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


class Region(NamedTuple):
    """Rows inside one guard ring; the ring's inner edges."""
    kind:   str
    left:   int
    bottom: int
    right:  int
    top:    int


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
        row_stubs = [self._draw_row(scratch, row, 0)[1] for row in self.rows]
        spine_x = self._spines(row_stubs)

        # channel heights, one per group
        counts = [self._channel(stubs, spine_x)[1] for stubs in row_stubs]
        for group in {row.group for row in self.rows if row.group}:
            members = [index for index, row in enumerate(self.rows) if row.group == group]
            widest = max(counts[index] for index in members)
            for index in members:
                counts[index] = widest

        # rows bottom up, a ring around each run of one kind
        placed = []
        channels = []
        regions = []
        y = RING_WIDTH
        first = 0
        for index, row in enumerate(self.rows):
            if index and (row.fresh or row.kind != self.rows[index - 1].kind):
                regions.append(self._region(placed[first:], y))
                y = regions[-1].top + 2 * RING_WIDTH + REGION_GAP
                first = index
            bottom = y + (RING_GAP if index == first else ROW_MARGIN)
            where, stubs = self._draw_row(canvas, row, bottom)
            placed.append(where)
            tracks, _ = self._channel(stubs, spine_x)
            base = where.top + devices.HEAD + TRACK_MARGIN
            channels.append((base, stubs, tracks))
            y = base + max(counts[index] - 1, 0) * TRACK_PITCH + VIA_PAD
        regions.append(self._region(placed[first:], y))
        self.height = regions[-1].top + RING_WIDTH
        self.regions = regions

        spine_y = self._draw_routes(canvas, channels, spine_x)
        for region in regions:
            self._draw_ring(canvas, region, spine_x, spine_y)
        self._draw_spines(canvas, spine_x, spine_y)
        self.width = max(region.right for region in regions) + RING_WIDTH - self.left
        self.gates = canvas.gates
        return canvas.cell

    def _region(self, rows, channel_top):
        """The ring's inner box around rows whose last channel ends at channel_top."""
        kinds = {row.kind for row in rows}
        if len(kinds) != 1:
            raise ValueError(f"{self.name}: a ring holds rows of {sorted(kinds)}")
        return Region(kinds.pop(), min(row.x for row in rows) - RING_GAP, rows[0].bottom - RING_GAP,
                      max(row.right for row in rows) + RING_GAP, channel_top + RING_GAP)

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    def _draw_row(self, canvas, row, bottom):
        rail = self.rails[row.kind]
        height = max(strip.height for strip in row.strips)
        for strip in row.strips:
            if strip.kind != row.kind:
                raise ValueError(f"row {row.name} mixes nfet and pfet strips")
        items = self._with_taps(row) if row.taps else list(row.strips)
        items = [None if item is None or item.tap else item for item in items]
        items = [None] + items + [None]
        items = [item for index, item in enumerate(items)
                 if item is not None or index == 0 or items[index - 1] is not None]

        stubs = []
        first_gate = len(canvas.gates)
        taps = []
        runs = []
        x = 0
        for item in items:
            if item is None:
                devices.draw_tap(canvas, row.kind, x, bottom, height, rail, stubs)
                taps.append(x + devices.TAP_WIDTH // 2)
                x += devices.TAP_WIDTH + ITEM_GAP
                runs.append([])
                continue
            end = devices.draw_strip(canvas, item, x, bottom, stubs)
            runs[-1].append((x, end))
            x = end + ITEM_GAP
        right = x - ITEM_GAP

        # every diffusion within a tap's reach
        middles = [(one + two) / 2 for one, two in zip(taps, taps[1:])]
        for left, end in (span for run in runs for span in run):
            points = [left, end] + [x for x in middles if left < x < end]
            if max(min(abs(point - tap) for tap in taps) for point in points) > TAP_REACH:
                raise ValueError(f"row {row.name}: a strip at {left} nm is out of any tap's reach")

        # implants per run of strips between taps
        implant = "nsdm" if row.kind == "nfet" else "psdm"
        for run in runs:
            if not run:
                continue
            first, last = run[0][0], run[-1][1]
            canvas.box(implant, first - devices.IMPLANT, bottom - devices.IMPLANT,
                       last + devices.IMPLANT, bottom + height + devices.IMPLANT)
            if row.lvt:
                canvas.box("lvtn", first - devices.LVT_ENCLOSURE, bottom - devices.LVT_ENCLOSURE,
                           last + devices.LVT_ENCLOSURE, bottom + height + devices.LVT_ENCLOSURE)

        # dummies named by row and place
        spares = 0
        for index in range(first_gate, len(canvas.gates)):
            if canvas.gates[index].name is None:
                spares += 1
                canvas.gates[index] = canvas.gates[index]._replace(name=f"dummy.{row.name}.{spares}")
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
        inner = sorted(net for net, rows in seen.items() if len(rows) > 1 and net not in self.ports)
        inner += [net for net in self.labels if net not in inner and net not in self.ports]
        missing = [net for net in self.ports + inner if net not in seen]
        if missing:
            raise ValueError(f"{self.name}: nets {missing} reach no device")

        # inner nets next to the rows, ports outside them at the core's edge
        spine_x = {}
        x = -SPINE_MARGIN
        for net in inner + list(self.ports):
            width = self._spine_width(net)
            x -= width // 2
            spine_x[net] = x
            x -= width // 2 + SPINE_PITCH - STUB
        self.left = x
        self.spine_x = spine_x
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
            pad = VIA_PAD
            if spine_left is not None and net in spine_left:
                left = spine_left[net]
                if net in self.rails.values():
                    pad += VIA_ARRAY
            spans.append((net, left - pad, right + VIA_PAD))
        return spans

    def _channel(self, stubs, spine_x):
        """Track slot of each net above a row, supply rails first, and the slot count."""
        present = {stub.net for stub in stubs}
        rails = [net for net in dict.fromkeys(self.rails.values()) if net in present]
        spans = [span for span in self._spans(stubs, spine_x) if span[0] not in rails]
        tracks, count = pack(spans)
        offset = 2 * len(rails)
        tracks = {net: index + offset for net, index in tracks.items()}
        tracks.update({net: 2 * index for index, net in enumerate(rails)})
        return tracks, count + offset

    # ------------------------------------------------------------------------
    # Tracks, rails, rings, spines and ports
    # ------------------------------------------------------------------------

    def _draw_routes(self, canvas, channels, spine_x):
        """Tracks and stubs of every channel; returns the y span each spine must cover."""
        rails = set(self.rails.values())
        spine_y = {}

        def reach(net, *ys):
            low, high = spine_y.get(net, (ys[0], ys[0]))
            spine_y[net] = (min(low, *ys), max(high, *ys))

        for base, stubs, tracks in channels:
            track_y = {net: base + slot * TRACK_PITCH + (TRACK_PITCH // 2 if net in rails else 0)
                       for net, slot in tracks.items()}
            for net, left, right in self._spans(stubs, spine_x):
                y = track_y[net]
                half = RAIL_TRACK // 2 if net in rails else STUB // 2
                canvas.box("met2", left, y - half, right, y + half)
            for stub in stubs:
                y = track_y[stub.net]
                if stub.net in rails:
                    canvas.box("met1", stub.x - STUB // 2, stub.bottom, stub.x + STUB // 2, y + RAIL_TRACK // 2)
                    via1(canvas, stub.x, y - TRACK_PITCH // 2)
                    via1(canvas, stub.x, y + TRACK_PITCH // 2)
                    continue
                canvas.box("met1", stub.x - STUB // 2, stub.bottom, stub.x + STUB // 2, y + VIA_PAD)
                via1(canvas, stub.x, y)
            for net in tracks:
                if net not in spine_x:
                    continue
                x, y = spine_x[net], track_y[net]
                if net in rails:
                    via_array(canvas, x, y, TRACK_PITCH // 2)
                    reach(net, y - TRACK_PITCH // 2, y + TRACK_PITCH // 2)
                else:
                    via1(canvas, x, y)
                    reach(net, y)
        return spine_y

    def _draw_ring(self, canvas, region, spine_x, spine_y):
        """Contacted tap ring, with an n-well around an n+ ring, strapped to its rail's spine."""
        devices.ring(canvas, region.kind, region.left, region.bottom, region.right, region.top, RING_WIDTH)
        if region.kind == "pfet":
            grow = RING_WIDTH + WELL_RING
            canvas.box("nwell", region.left - grow, region.bottom - grow,
                       region.right + grow, region.top + grow)
        rail = self.rails[region.kind]
        if rail not in spine_x:
            raise ValueError(f"{self.name}: the {rail} ring has no spine to reach")
        x = region.left - RING_WIDTH // 2
        y = region.bottom - RING_WIDTH // 2
        canvas.box("met1", x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, y + STRAP // 2)
        canvas.box("met2", spine_x[rail] - VIA_ARRAY - VIA_PAD, y - STRAP // 2, x + STRAP // 2, y + STRAP // 2)
        via_array(canvas, x, y, VIA_ARRAY)
        via_array(canvas, spine_x[rail], y, VIA_ARRAY)
        low, high = spine_y.get(rail, (y, y))
        spine_y[rail] = (min(low, y - VIA_ARRAY), max(high, y + VIA_ARRAY))

    def _draw_spines(self, canvas, spine_x, spine_y):
        """Each spine from its lowest to its last track; ports run on to their pins at the top edge."""
        top = self.height
        for net, x in spine_x.items():
            half = self._spine_width(net) // 2
            low, high = spine_y[net]
            if net in self.ports:
                canvas.box("met1", x - half, low - VIA_PAD, x + half, top + PIN_LENGTH)
                canvas.pin("met1", net, x - half, top, x + half, top + PIN_LENGTH)
                continue
            canvas.box("met1", x - half, low - VIA_PAD, x + half, high + VIA_PAD)
            if net in self.labels:
                canvas.label("met1", net, x, high)
        self.height = top + PIN_LENGTH


def via_array(canvas, x, y, half_pitch):
    """Two by two vias about (x, y), half_pitch apart vertically and VIA_ARRAY horizontally."""
    for dx in (-VIA_ARRAY, VIA_ARRAY):
        for dy in (-half_pitch, half_pitch):
            via1(canvas, x + dx, y + dy)
