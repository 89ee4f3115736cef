# ----------------------------------------------------------------------------
# drawn.py    drawn gates with their SA, SB and well distance
# ----------------------------------------------------------------------------
"""Every value comes from the shapes in the cell: the merged diffusion
around each recorded channel and the merged n-well."""

import math
from typing import NamedTuple

import klayout.db as db

from layout.devices import LAYERS

COLUMNS = ("name", "model", "w", "l", "drain", "gate", "source", "sa", "sb", "well", "x", "y")


class Device(NamedTuple):
    name:   str
    model:  str
    w:      float         # um, as every length below
    l:      float
    drain:  str
    gate:   str
    source: str
    sa:     float         # gate edge to the diffusion's left or lower end
    sb:     float         # gate edge to the diffusion's right or upper end
    well:   float
    x:      float
    y:      float

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"


def merged(cell, layer):
    index = cell.layout().find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return list(region.each())


def holding(polygons, box):
    """The one polygon that covers the box."""
    region = db.Region(box)
    found = [polygon for polygon in polygons
             if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2)
             and (region - db.Region(polygon)).is_empty()]
    if len(found) != 1:
        return None
    return found[0]


def edge_distance(edge, box):
    """Distance from a Manhattan edge to a box, in nm."""
    low_x, high_x = sorted((edge.p1.x, edge.p2.x))
    low_y, high_y = sorted((edge.p1.y, edge.p2.y))
    dx = max(0, low_x - box.right, box.left - high_x)
    dy = max(0, low_y - box.top, box.bottom - high_y)
    return math.hypot(dx, dy)


def boundary_distance(polygons, box):
    edges = [edge for polygon in polygons for edge in polygon.each_edge()]
    if not edges:
        return math.inf
    return min(edge_distance(edge, box) for edge in edges)


def nearest(distance):
    return distance if math.isinf(distance) else round(distance)


def devices(cell, gates):
    """The recorded gates of a drawn cell as Device rows."""
    diffusions = merged(cell, "diff")
    wells = merged(cell, "nwell")
    result = []
    for gate in gates:
        channel = db.Box(*gate.channel)
        diffusion = holding(diffusions, channel)
        if diffusion is None or not diffusion.is_box():
            raise ValueError(f"{gate.name}: channel lies in no single rectangular diffusion")
        area = diffusion.bbox()
        if gate.upright:
            w, l = channel.width(), channel.height()
            sa, sb = channel.bottom - area.bottom, area.top - channel.top
        else:
            w, l = channel.height(), channel.width()
            sa, sb = channel.left - area.left, area.right - channel.right
        if "pfet" in gate.model:
            well = holding(wells, area)
            if well is None:
                raise ValueError(f"{gate.name}: pfet diffusion lies in no single n-well")
            distance = boundary_distance([well], area)
        else:
            distance = boundary_distance(wells, area)
        centre = channel.center()
        result.append(Device(gate.name, gate.model, w / 1000, l / 1000, gate.drain, gate.gate,
                             gate.source, sa / 1000, sb / 1000, nearest(distance) / 1000,
                             centre.x / 1000, centre.y / 1000))
    names = [device.name for device in result]
    if len(set(names)) != len(names):
        raise ValueError("two drawn gates share a name")
    return result


def number(value):
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def write(path, rows):
    with open(path, "w") as handle:
        handle.write("\t".join(COLUMNS) + "\n")
        for row in rows:
            handle.write("\t".join(number(value) if isinstance(value, float) else value
                                   for value in row) + "\n")


def read(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: {line!r} has {len(fields)} fields")
        text = dict(zip(COLUMNS, fields))
        rows.append(Device(**{key: text[key] if key in ("name", "model", "drain", "gate", "source")
                              else float(text[key]) for key in COLUMNS}))
    return rows
