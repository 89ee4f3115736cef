# ----------------------------------------------------------------------------
# tumref_ptc.py    rows of the positive-TC loop
# ----------------------------------------------------------------------------

from layout import loops
from layout.devices import fingers, single, stack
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

    # M1C among the M3C units
    m3c = [single(device) for device in units(devices, "XM3C_")]
    half = len(m3c) // 2
    cascode = plain("cascode", nmos.kind, m3c[:half] + [single(devices["XM1C"])] + m3c[half:])

    mirror = loops.interdigitated("mirror", units(devices, "XP1_"), units(devices, "XP2_"))

    pmos_cascode = plain("pmos_cascode", pmos.kind, [
        fingers(devices["XP1C"], 2), fingers(devices["XP2C"], 2),
        fingers(devices["XPBC"], 3), single(devices["XPIC"])])

    # MB1 feed, VCN feed and the ISUM copy
    copy = units(devices, "XPI_")
    copies = plain("copies", pmos.kind, [single(device) for device in units(devices, "XPB_")]
                   + [single(devices["XPN"]), single(copy[0]), stack(copy[1:])])

    diode = plain("vcp_diode", pmos.kind, loops.chain_strips(units(devices, "XPD_"), upright=True))

    return ([bias, resistor] + loops.array("array", nmos, units(devices, "XM3_"))
            + [cascode, mirror, pmos_cascode, copies, diode])


def rows(devices):
    return [row.row() for row in placed(devices)]


def index_map(devices):
    found = {row.name: row for row in placed(devices)}
    grid = [found[f"array_{y}"].index() for y in reversed(range(loops.GRID))]
    return (["array      " + line for line in grid]
            + ["mirror     " + found["mirror"].index(),
               "resistor   " + found["resistor"].index(),
               "D dummy, 1 M1, 3 M3 unit, A P1 unit, B P2 unit, R MR1 segment, M MB1 segment"])
