# ----------------------------------------------------------------------------
# tumref_trim.py    sum diode and trim mirror array
# ----------------------------------------------------------------------------

from layout import devices as strips
from layout.block import Row

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Top left quadrant of the 9 by 9 array, centre row and column included.
# The rest is its mirror image in both axes, so every group is symmetric
# about the centre in x and y.

QUADRANT = [
    "4DF4x",
    "3FFD2",
    "FFD4F",
    "FD3F4",
    "2F410",
]

LEGEND = {
    "D": "sum diode",
    "F": "fixed",
    "4": "bit 4",
    "3": "bit 3",
    "2": "bit 2",
    "1": "bit 1",
    "0": "bit 0",
    "x": "dummy",
}

DUMMY = "x"

# Tap plan of each array row (T a tap, a dot a unit). A tap between every
# pair of columns keeps a single column pitch, so each group's centroid
# falls on the array's centre in the drawn coordinates, not only in the
# index map.
TAPS = "T.T.T.T.T.T.T.T.T.T.T.T"


def pattern():
    """Letters of the inner array, top row first."""
    upper = [line + line[-2::-1] for line in QUADRANT]
    return upper + upper[-2::-1]


def group(name):
    if name.startswith("XDIODE"):
        return "D"
    if name.startswith("XFIXED"):
        return "F"
    if name.startswith("XBIT"):
        return name[4]
    return None


def centroids(letters):
    """Centroid of each letter in positions, relative to the array centre."""
    centre_row = (len(letters) - 1) / 2
    centre_column = (len(letters[0]) - 1) / 2
    found = {}
    for row, line in enumerate(letters):
        for column, letter in enumerate(line):
            found.setdefault(letter, []).append((row - centre_row, column - centre_column))
    return {letter: (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
            for letter, places in found.items()}


def check(letters):
    for letter, (row, column) in centroids(letters).items():
        if abs(row) > 1e-9 or abs(column) > 1e-9:
            raise ValueError(f"group {letter} is centred at ({row:+.3f}, {column:+.3f}), not at the array centre")


def placement(devices):
    """Instance names of the inner array, top row first, None for a dummy."""
    letters = pattern()
    check(letters)
    pools = {}
    for name in sorted(devices):
        letter = group(name)
        if letter:
            pools.setdefault(letter, []).append(name)
    wanted = {letter: sum(line.count(letter) for line in letters) for letter in LEGEND if letter != DUMMY}
    counted = {letter: len(pools.get(letter, [])) for letter in wanted}
    if counted != wanted:
        raise ValueError(f"array holds {wanted} units, the netlist {counted}")
    return [[None if letter == DUMMY else pools[letter].pop(0) for letter in line] for line in letters]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def tapped(items, tap, plan=None):
    plan = plan or TAPS
    if plan.count(".") != len(items):
        raise ValueError(f"taps are placed for {plan.count('.')} strips, the row has {len(items)}")
    queue = list(items)
    return [tap if mark == "T" else queue.pop(0) for mark in plan]


def rows(devices):
    unit = devices["XDIODE00"]
    rail = unit.source
    spare = strips.dummy(unit.kind, unit.w, unit.l, rail, unit.lvt)
    tap = strips.tap(unit.kind, unit.w, rail, unit.lvt)

    def strip(name):
        return spare if name is None else strips.single(devices[name])

    array = placement(devices)
    ring = Row(unit.kind, tapped([spare] * (len(array[0]) + 2), tap), "ring", group="array")

    # Cascode and switches
    switches = [strips.fingers(devices["XCASDIODE"], 2)]
    switches += [strips.single(devices[f"XSWITCH{bit}"]) for bit in range(4, -1, -1)]
    result = [Row(unit.kind, switches, "switches"), ring._replace(name="ring_bottom")]

    # Array, bottom row first
    for index, line in reversed(list(enumerate(array))):
        units = [spare] + [strip(name) for name in line] + [spare]
        result.append(Row(unit.kind, tapped(units, tap), f"array{index}", group="array"))
    result.append(ring._replace(name="ring_top"))
    return result


def index_map(devices):
    placement(devices)
    width = len(QUADRANT[0]) * 2 - 1
    edge = " ".join(DUMMY * (width + 2))
    lines = [edge] + [" ".join(DUMMY + line + DUMMY) for line in pattern()] + [edge]
    legend = ", ".join(f"{letter} {text}" for letter, text in LEGEND.items())
    return lines + [legend, "cascode and group switches in the row below"]
