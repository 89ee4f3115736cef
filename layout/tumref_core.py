# ----------------------------------------------------------------------------
# tumref_core.py    both loops and the trim mirror in one cell
# ----------------------------------------------------------------------------

import importlib
from itertools import zip_longest

from layout import block, netlist

# Inner nets labelled for probes that must outlive a failed match
LABELS = {"XPTC": ["bias"], "XNTC": ["VB2", "VB3"]}


def side_by_side(rows):
    """Rows of the two loops at one height, joined where kind and threshold agree."""
    joined = []
    for row in rows:
        last = joined[-1] if joined else None
        if last is None or last.kind != row.kind or last.lvt != row.lvt:
            joined.append(row)
            continue
        joined[-1] = last._replace(strips=last.strips + row.strips, name=last.name + "+" + row.name)
    return joined


def core():
    top = netlist.read("tumref_core")
    drawn = block.Block("tumref_core", top.ports)
    drawn.index_map = []
    loops = []
    for instance in sorted(top.instances, key=lambda item: item.name != "XTRIM"):
        child = netlist.read(instance.master)
        mapping = dict(zip(child.ports, instance.nets))
        prefix = instance.name + "_"
        module = importlib.import_module(f"layout.{instance.master}")
        rows = [row._replace(name=prefix + row.name, group=row.group and prefix + row.group)
                for row in module.rows(block.renamed(child, mapping, prefix))]
        if instance.name == "XTRIM":
            for row in rows:
                drawn.add(row)
        else:
            loops.append(rows)
        drawn.labels += [prefix + net for net in LABELS.get(instance.name, [])]
        drawn.index_map += [f"{instance.master}:"] + [
            "    " + line for line in module.index_map(block.renamed(child, mapping, prefix))]

    # NMOS rows of the loops side by side, row by row
    for rows in zip_longest(*[[row for row in rows if row.kind == "nfet"] for rows in loops]):
        for row in side_by_side([row for row in rows if row]):
            drawn.add(row)

    # Each loop's mirror row at the foot of an n-well of its own, so that
    # all its units lie one distance from the well's edge; the other PMOS
    # rows side by side above them
    pmos = [[row for row in rows if row.kind == "pfet"] for rows in loops]
    others = [side_by_side([row for row in rows if row])
              for rows in zip_longest(*[rows[1:] for rows in pmos])]
    share = -(-len(others) // len(pmos))
    for index, rows in enumerate(pmos):
        drawn.add(rows[0]._replace(fresh=True))
        for joined in others[index * share:(index + 1) * share]:
            for row in joined:
                drawn.add(row)
    return drawn
