# ----------------------------------------------------------------------------
# lod.py    length-of-diffusion bench on the annotated netlist
# ----------------------------------------------------------------------------
"""The macro with each device's drawn SA and SB, against the same netlist without them.

The untrimmed mid-code current at the test condition is read twice, once
from the netlist that signoff hands over and once from a copy with every sa
and sb removed, which turns the kit's stress term off. The drift after the
procedure's code is then swept on the netlist with SA and SB, as the drift
bench sweeps it.
"""

import os
import re
from contextlib import contextmanager

from tumref import deck, drift, measure
from tumref.deck import BenchError

LOD = re.compile(r"\s+s[ab]\s*=\s*\S+", re.IGNORECASE)
BARE = "netlist_without_lod.spice"


def without_lod(text):
    """The netlist text with sa and sb removed from every device line, and how many were removed."""
    lines = []
    removed = 0
    for line in text.splitlines():
        if line[:1] in "xXmM":
            line, count = LOD.subn("", line)
            removed += count
        lines.append(line)
    return "\n".join(lines) + "\n", removed


@contextmanager
def netlist(path):
    """The deck heads read this netlist in place of the one that signoff hands over."""
    held = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = path
    try:
        yield
    finally:
        if held is None:
            del os.environ["SIGNOFF_NETLIST"]
        else:
            os.environ["SIGNOFF_NETLIST"] = held


def shift_pct(with_lod, without):
    """The current with SA and SB against the current without them, in percent."""
    if not (without > 0 and with_lod > 0):
        raise BenchError(f"readings of {with_lod:g} nA and {without:g} nA give no shift")
    return (with_lod - without) / without * 100


def lod_bench():
    """iref_shift_pct of the untrimmed current and drift_pct after trim, both with SA and SB."""
    source = os.environ.get("SIGNOFF_NETLIST")
    if not source:
        raise BenchError("SIGNOFF_NETLIST must be set")
    bare, removed = without_lod(deck.read_netlist(source))
    if not removed:
        raise BenchError("the netlist carries no sa or sb, so there is nothing to compare")
    path = os.path.join(os.environ.get("SIGNOFF_DIR") or ".", BARE)
    with open(path, "w") as handle:
        handle.write(bare)

    with netlist(path):
        without = drift.mid_code_reading("tumref lod bench: mid-code reading without SA and SB",
                                         "without")
    reading, choice, loops, _ = drift.drift_curve()
    currents = [loop[0] for loop in loops]
    mean = sum(currents) / len(currents)
    return {
        "iref_shift_pct": shift_pct(reading, without),
        "drift_pct": measure.spread_pct(currents, mean),
        "reading_na": reading,
        "reading_without_na": without,
        "code": choice.code,
        "sa_sb_removed": removed,
        "iptc_na": min(loop[1] for loop in loops) * 1e9,
        "intc_na": min(loop[2] for loop in loops) * 1e9,
    }
