# ----------------------------------------------------------------------------
# test_groups.py    tests of the matched-group reader
# ----------------------------------------------------------------------------

import os

import pytest

from tumref import groups

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim")


def schematic():
    return "\n".join(open(os.path.join(ROOT, "macro", name + ".spice")).read() for name in BLOCKS)


def flat(devices, ports):
    """A flat core as an extraction writes it, from a device list."""
    def net(name):
        return name.lower() if name.startswith("X") else name

    lines = [f".subckt tumref_core {' '.join(ports)}"]
    for index, device in enumerate(devices):
        bulk = "VDD" if "pfet" in device.model else "VSS"
        lines.append(f"X{index} {net(device.drain)} {net(device.gate)} {net(device.source)} {bulk} "
                     f"{device.model} ad=1 pd=1 as=1 ps=1 w={device.w:g} l={device.l:g}")
    lines += ["Cw0 ISUM VSS 1e-15", ".ends tumref_core"]
    return "\n".join(lines)


PORTS = ["VDD", "VSS", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VGP_PTC", "VGN_PTC", "VCP_PTC",
         "VGP_NTC", "VGN_NTC", "VCP_NTC", "NCAS", "VCASN", "ISUM"]


def summary(found):
    return {(part, name): (len(group), round(groups.area(group), 6))
            for part in found for name, group in found[part].items() if isinstance(group, list)}


def test_schematic_known_groups():
    found = groups.read(schematic())
    ptc, ntc, units = found["PTC"], found["NTC"], found["trim"]
    assert (len(ptc["m1"]), groups.area(ptc["m1"])) == (1, 64.0)
    assert (len(ptc["m3"]), groups.area(ptc["m3"])) == (8, 512.0)
    assert groups.area(ptc["mr"]) == pytest.approx(7 * 2 * 10.4)
    assert groups.area(ptc["mb"]) == pytest.approx(8 * 2 * 10.4)
    assert groups.area(ntc["mr"]) == pytest.approx(16 * 40)
    assert groups.area(ntc["mb_low"]) == pytest.approx(100)
    assert ntc["low_net"] == "XNTC_VB3" and ptc["bias_net"] == "XPTC_BIAS"
    assert [len(units[name]) for name in ("diode", "fixed", "bit4", "bit3", "bit2", "bit1", "bit0")] == \
        [16, 32, 16, 8, 4, 2, 1]
    assert all(device.area == pytest.approx(25) for device in units["diode"])


def test_drawn_core_with_fingers_and_swapped_ends_reads_alike():
    devices = groups.core_devices(schematic())
    drawn = []
    for device in devices:
        if device.name == "XPTC_XP1C":
            # two fingers
            drawn += [device._replace(w=device.w / 2)] * 2
        elif device.name.startswith("XPTC_XMR1_7") or device.name == "XTRIM_XDIODE03":
            drawn.append(device._replace(drain=device.source, source=device.drain))
        else:
            drawn.append(device)
    assert summary(groups.read(flat(drawn, PORTS))) == summary(groups.read(schematic()))


def test_unit_size_is_read_from_the_netlist():
    text = schematic().replace("w=2.5 l=10", "w=0.42 l=1")
    units = groups.read(text)["trim"]
    assert all(device.area == pytest.approx(0.42) for name in units if name != "tops"
               for device in units[name])


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt other A\n.ends\n", ".subckt\n"])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(groups.NetlistError):
        groups.read(text)


def test_missing_group_fails():
    devices = [device for device in groups.core_devices(schematic()) if not device.name.startswith("XNTC_XMB3")]
    with pytest.raises(groups.NetlistError):
        groups.read(flat(devices, PORTS))


def test_multiplier_fails():
    text = schematic().replace("w=10    l=10", "w=10    l=10 m=2")
    with pytest.raises(groups.NetlistError):
        groups.read(text)


def test_unit_counts_known_answer():
    counts = groups.unit_counts(groups.read(schematic())["trim"])
    assert counts == {"diode": 16, "fixed": 32, "bit4": 16, "bit3": 8, "bit2": 4, "bit1": 2, "bit0": 1}


def test_unit_counts_follow_the_netlist():
    devices = groups.core_devices(schematic())
    drawn = []
    for device in devices:
        if device.name in ("XTRIM_XFIXED30", "XTRIM_XFIXED31", "XTRIM_XFIXED29", "XTRIM_XFIXED28"):
            continue
        if device.name == "XTRIM_XBIT0_00":
            # two fingers of one unit
            drawn += [device._replace(w=device.w / 2)] * 2
        else:
            drawn.append(device)
    counts = groups.unit_counts(groups.read(flat(drawn, PORTS))["trim"])
    assert (counts["fixed"], counts["bit0"], counts["diode"]) == (28, 1, 16)


def test_fractional_or_missing_unit_group_fails():
    found = groups.read(schematic())["trim"]
    odd = dict(found, bit0=[found["bit0"][0]._replace(w=3.5)])
    with pytest.raises(groups.NetlistError):
        groups.unit_counts(odd)
    with pytest.raises(groups.NetlistError):
        groups.unit_counts(dict(found, bit2=[]))
    with pytest.raises(groups.NetlistError):
        groups.unit_counts({})
