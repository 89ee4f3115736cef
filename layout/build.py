# ----------------------------------------------------------------------------
# build.py    writes the GDS of the core or of one block
# ----------------------------------------------------------------------------

import importlib
import os
import sys

import klayout.db as db

from layout import block, netlist

CELLS = ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim")


def standalone(name):
    """One block as its own cell, ports labelled, for checks of the block alone."""
    subcircuit = netlist.read(name)
    module = importlib.import_module(f"layout.{name}")
    drawn = block.Block(name, subcircuit.ports)
    for row in module.rows(subcircuit.devices):
        drawn.add(row)
    if hasattr(module, "index_map"):
        drawn.index_map = module.index_map(subcircuit.devices)
    return drawn


def main(argv):
    if len(argv) != 3 or argv[1] not in CELLS:
        print(f"usage: python3 -m layout.build {'|'.join(CELLS)} OUT.gds", file=sys.stderr)
        return 2
    name, path = argv[1], argv[2]
    if name == "tumref_core":
        from layout import tumref_core
        drawn = tumref_core.core()
    else:
        drawn = standalone(name)
    layout = db.Layout()
    layout.dbu = 0.001
    drawn.draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"{name}: {drawn.width / 1000:.2f} um x {drawn.height / 1000:.2f} um")
    for line in getattr(drawn, "index_map", []):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
