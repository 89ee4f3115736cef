# ----------------------------------------------------------------------------
# tumref_core.py    both loops and the trim mirror in one cell
# ----------------------------------------------------------------------------

import importlib

from layout import block, netlist

# Inner nets labelled for probes that must outlive a failed match
LABELS = {"XPTC": ["bias"], "XNTC": ["VB2", "VB3"]}


def core():
    top = netlist.read("tumref_core")
    drawn = block.Block("tumref_core", top.ports)
    drawn.index_map = []
    for instance in sorted(top.instances, key=lambda item: item.name != "XTRIM"):
        child = netlist.read(instance.master)
        mapping = dict(zip(child.ports, instance.nets))
        prefix = instance.name + "_"
        module = importlib.import_module(f"layout.{instance.master}")
        for row in module.rows(block.renamed(child, mapping, prefix)):
            drawn.add(row._replace(name=prefix + row.name))
        drawn.labels += [prefix + net for net in LABELS.get(instance.name, [])]
        drawn.index_map += [f"{instance.master}:"] + [
            "    " + line for line in module.index_map(block.renamed(child, mapping, prefix))]
    return drawn
