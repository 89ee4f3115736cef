# ----------------------------------------------------------------------------
# tumref_ntc.py    rows of the negative-TC loop
# ----------------------------------------------------------------------------

from layout import loops
from layout.devices import fingers, single
from layout.loops import plain, units


def placed(devices):
    nmos = devices["XM1"]
    pmos = devices["XP1_1"]

    # MR2 and MB2 segments spread about MB3, lvt only
    mr2 = units(devices, "XMR2_")
    mb2 = units(devices, "XMB2_")
    sides = len(mr2) + len(mb2)
    sites = loops.spread(len(mb2), sides)
    pattern = "".join("M" if site in sites else "R" for site in range(sides))
    pattern = pattern[:sides // 2] + "X" + pattern[sides // 2:]
    resistor = loops.interleaved("resistor", pattern,
                                 {"R": mr2, "M": mb2, "X": [devices["XMB3"]]}, mr2[0],
                                 upright=True)

    # VCP sink and VCN diode, a strip per segment so that taps fit between them
    bias = plain("bias", nmos.kind, [single(devices["XNP"])]
                 + loops.chain_strips(units(devices, "XMN_"), upright=True))

    pmos_cascode = plain("pmos_cascode", pmos.kind, [
        fingers(devices["XP1C"], 4), fingers(devices["XP2C"], 4),
        fingers(devices["XPBC"], 8), single(devices["XPSC"])])

    # ISUM copy, a chain of four
    copies = [("C", strip) for strip in loops.chain_strips(units(devices, "XPS_"))]

    return loops.assembled(devices, bias, resistor, pmos_cascode, copies)


def rows(devices):
    return [row.row() for row in placed(devices)]


def index_map(devices):
    return loops.index_lines(placed(devices), "D dummy, 1 M1, 3 M3 unit, A P1 unit, B P2 unit, F MB2 feed unit, N VCN feed, C ISUM copy unit, R MR2 segment, M MB2 segment, X MB3")
