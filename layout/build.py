# ----------------------------------------------------------------------------
# build.py    writes the GDS of the core or of one block
# ----------------------------------------------------------------------------

import importlib
import os
import sys

import klayout.db as db

from layout import block, drawn, netlist

CELLS = ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim")


def standalone(name):
    """One block as its own cell, ports labelled, for checks of the block alone."""
    subcircuit = netlist.read(name)
    module = importlib.import_module(f"layout.{name}")
    design = block.Block(name, subcircuit.ports)
    for row in module.rows(subcircuit.devices):
        design.add(row)
    if hasattr(module, "index_map"):
        design.index_map = module.index_map(subcircuit.devices)
    return design


def draw(name):
    """The block drawn in a new layout: (block, layout, cell)."""
    if name == "tumref_core":
        from layout import tumref_core
        design = tumref_core.core()
    else:
        design = standalone(name)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = design.draw(layout)
    return design, layout, cell


def main(argv):
    if len(argv) != 3 or argv[1] not in CELLS:
        print(f"usage: python3 -m layout.build {'|'.join(CELLS)} OUT.gds", file=sys.stderr)
        return 2
    name, path = argv[1], argv[2]
    design, layout, cell = draw(name)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    drawn.write(os.path.splitext(path)[0] + ".devices.tsv", drawn.devices(cell, design.gates))
    print(f"{name}: {design.width / 1000:.2f} um x {design.height / 1000:.2f} um")
    for line in getattr(design, "index_map", []):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
