# ----------------------------------------------------------------------------
# tumref_ptc.py    rows of the positive-TC loop
# ----------------------------------------------------------------------------

from layout import loops
from layout.devices import fingers, single
from layout.loops import plain, units


def placed(devices):
    nmos = devices["XM1"]
    pmos = devices["XP1_1"]

    # MR1 and MB1 segments, alternating
    mr1 = units(devices, "XMR1_")
    mb1 = units(devices, "XMB1_")
    sites = loops.spread(len(mb1), len(mb1) + len(mr1))
    pattern = "".join("M" if site in sites else "R" for site in range(len(mb1) + len(mr1)))
    resistor = loops.interleaved("resistor", pattern, {"R": mr1, "M": mb1}, mr1[0], upright=True)

    # VCP sink and VCN diode, a strip per segment so that taps fit between them
    bias = plain("bias", nmos.kind, [single(devices["XMS"])]
                 + loops.chain_strips(units(devices, "XMN_"), upright=True))

    pmos_cascode = plain("pmos_cascode", pmos.kind, [
        fingers(devices["XP1C"], 2), fingers(devices["XP2C"], 2),
        fingers(devices["XPBC"], 3), single(devices["XPIC"])])

    # ISUM copy, one unit beside a chain of three
    copy = units(devices, "XPI_")
    copies = [("C", strip) for strip in [single(copy[0])] + loops.chain_strips(copy[1:])]

    return loops.assembled(devices, bias, resistor, pmos_cascode, copies)


def rows(devices):
    return [row.row() for row in placed(devices)]


def index_map(devices):
    return loops.index_lines(placed(devices), "D dummy, 1 M1, 3 M3 unit, A P1 unit, B P2 unit, F MB1 feed unit, N VCN feed, C ISUM copy unit, R MR1 segment, M MB1 segment")
