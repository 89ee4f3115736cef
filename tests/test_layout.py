# ----------------------------------------------------------------------------
# test_layout.py    drawn devices of the core and their geometry
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from layout import block, build, devices, drawn, netlist
from layout.netlist import Device


@pytest.fixture(scope="module")
def core():
    design, _, cell = build.draw("tumref_core")
    return {device.name: device for device in drawn.devices(cell, design.gates)}


def schematic_devices():
    top = netlist.read("tumref_core")
    found = {}
    for instance in top.instances:
        child = netlist.read(instance.master)
        mapping = dict(zip(child.ports, instance.nets))
        found.update({device.name: device for device in
                      block.renamed(child, mapping, instance.name + "_").values()})
    return found


def unit(name, drain="D", source="S", w=8, l=4, kind="pfet"):
    return Device(name, drain, "G", source, "VDD", f"sky130_fd_pr__{kind}_01v8", w, l)


def drawn_strip(strip, well=None):
    """One strip drawn alone at the origin, with an optional n-well box (um)."""
    layout = db.Layout()
    canvas = devices.Canvas(layout, "test")
    devices.draw_strip(canvas, strip, 0, 0, [])
    if well:
        canvas.box("nwell", *(devices.nm(value) for value in well))
    return {gate.name: gate for gate in drawn.devices(canvas.cell, canvas.gates)}


# ----------------------------------------------------------------------------
# Known answers on one strip
# ----------------------------------------------------------------------------

def test_single_unit():
    gate = drawn_strip(devices.single(unit("XA")), well=(-2, -3, 10, 9))["XA"]
    assert (gate.w, gate.l) == (8, 4)
    assert (gate.sa, gate.sb) == (0.36, 0.36)
    assert gate.well == pytest.approx(1.0)
    assert (gate.drain, gate.source) == ("S", "D")
    assert (gate.x, gate.y) == (0.36 + 2, 4)


def test_stack_runs_across_gates():
    chain = [unit("XA", "D", "n1"), unit("XB", "n1", "n2"), unit("XC", "n2", "S")]
    gates = drawn_strip(devices.stack(chain), well=(-1, -1, 30, 9))
    assert (gates["XA"].sa, gates["XA"].sb) == (0.36, pytest.approx(0.3 + 4 + 0.3 + 4 + 0.36))
    assert gates["XB"].sa == gates["XB"].sb == pytest.approx(0.36 + 4 + 0.3)
    assert (gates["XC"].sa, gates["XC"].sb) == (gates["XA"].sb, 0.36)
    assert (gates["XB"].drain, gates["XB"].source) == ("n1", "n2")


def test_fingers_named_and_sized():
    gates = drawn_strip(devices.fingers(unit("XF", w=16, l=2), 2), well=(-1, -1, 10, 9))
    assert sorted(gates) == ["XF.1", "XF.2"]
    assert gates["XF.1"].w == 8
    assert (gates["XF.1"].sa, gates["XF.1"].sb) == (0.36, pytest.approx(0.36 + 2 + 0.36))
    assert (gates["XF.2"].sa, gates["XF.2"].sb) == (gates["XF.1"].sb, gates["XF.1"].sa)


def test_upright_measures_along_y():
    strip = devices.single(unit("XU", w=2, l=10, kind="nfet"), upright=True)
    gate = drawn_strip(strip, well=(20, 0, 30, 5))["XU"]
    assert (gate.w, gate.l, gate.sa, gate.sb) == (2, 10, 0.36, 0.36)
    assert gate.well == pytest.approx(20 - devices.SIDE_GATE / 1000 - 2)


def test_pfet_outside_every_well_fails():
    with pytest.raises(ValueError):
        drawn_strip(devices.single(unit("XA")), well=(50, 50, 60, 60))


def test_edge_distance():
    box = db.Box(0, 0, 100, 100)
    assert drawn.edge_distance(db.Edge(150, -50, 150, 50), box) == 50
    assert drawn.edge_distance(db.Edge(-50, 130, 50, 130), box) == 30
    assert drawn.edge_distance(db.Edge(130, 140, 130, 200), box) == 50


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path, core):
    path = tmp_path / "core.devices.tsv"
    drawn.write(path, core.values())
    assert path.read_text().splitlines()[0] == "\t".join(drawn.COLUMNS)
    assert drawn.read(path) == list(core.values())


@pytest.mark.parametrize("text", [
    "",
    "name\tmodel\n",
    "\t".join(drawn.COLUMNS) + "\nXA\tmodel\t8\n",
    "\t".join(drawn.COLUMNS) + "\nXA\tm\tx\t4\tD\tG\tS\t0.36\t0.36\t1\t0\t0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.tsv"
    path.write_text(text)
    with pytest.raises(ValueError):
        drawn.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        drawn.read(tmp_path / "none.tsv")


# ----------------------------------------------------------------------------
# The core
# ----------------------------------------------------------------------------

def test_every_schematic_device_drawn(core):
    schematic = schematic_devices()
    parts = {}
    for name, device in core.items():
        if not name.startswith("dummy"):
            parts.setdefault(name.split(".")[0], []).append(device)
    assert sorted(parts) == sorted(schematic)
    for name, device in schematic.items():
        for part in parts[name]:
            assert part.model == device.model
            assert part.l == pytest.approx(device.l)
            assert part.gate == device.gate
            assert {part.drain, part.source} == {device.drain, device.source}
        assert sum(part.w for part in parts[name]) == pytest.approx(device.w, abs=0.01)


def test_dummies_shorted(core):
    spares = [device for name, device in core.items() if name.startswith("dummy")]
    assert spares
    for device in spares:
        assert device.drain == device.gate == device.source
