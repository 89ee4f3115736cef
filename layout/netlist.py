# ----------------------------------------------------------------------------
# netlist.py    device sizes and nets from a block's netlist
# ----------------------------------------------------------------------------

import os
import re
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "macro")
KIT_PREFIX = "sky130_fd_pr__"


class Device(NamedTuple):
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    w:      float
    l:      float

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


class Instance(NamedTuple):
    name:   str
    nets:   list
    master: str


class Subcircuit(NamedTuple):
    name:      str
    ports:     list
    devices:   dict
    instances: list


def read(block, folder=MACRO):
    """The one subcircuit of macro/BLOCK.spice, with its kit devices by name."""
    path = os.path.join(folder, block + ".spice")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = None
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != block:
                raise ValueError(f"{path} defines {fields[1]}, not {block}")
            found = Subcircuit(block, fields[2:], {}, [])
        elif keyword == ".ends":
            break
        elif found is not None:
            positional = [field for field in fields if "=" not in field]
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            master = positional[-1]
            if master.startswith(KIT_PREFIX) and len(positional) == 6:
                name, drain, gate, source, bulk = positional[:5]
                found.devices[name] = Device(name, drain, gate, source, bulk,
                                             master, float(sizes["w"]), float(sizes["l"]))
            elif fields[0][0] in "xX":
                found.instances.append(Instance(positional[0], positional[1:-1], master))
    if found is None:
        raise ValueError(f"{path} holds no subcircuit {block}")
    return found
