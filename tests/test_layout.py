# ----------------------------------------------------------------------------
# test_layout.py    drawn devices of the core and their geometry
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from layout import block, build, devices, drawn, loops, matching, netlist, tumref_trim
from layout.netlist import Device


@pytest.fixture(scope="module")
def drawn_core():
    return build.draw("tumref_core")


@pytest.fixture(scope="module")
def core(drawn_core):
    design, _, cell = drawn_core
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


# ----------------------------------------------------------------------------
# Ratioed groups and arrays
# ----------------------------------------------------------------------------

def loop_devices(loop="XPTC"):
    found = schematic_devices()
    prefix = loop + "_"
    return {name[len(prefix):]: device for name, device in found.items() if name.startswith(prefix)}


def drawn_rows(rows, ports=("VSS",)):
    design = block.Block("variant", list(ports))
    for row in rows:
        design.add(row)
    layout = db.Layout()
    cell = design.draw(layout)
    return drawn.devices(cell, design.gates)


def row_device(name, sa, sb, well):
    return drawn.Device(name, "sky130_fd_pr__pfet_01v8", 8, 4, "D", "G", "S", sa, sb, well, 0, 0)


def test_core_groups_match(core):
    assert matching.group_errors(list(core.values())) == []


def test_core_arrays_centred(core):
    assert matching.array_errors(list(core.values())) == []


def test_core_group_distances(core):
    ptc = matching.members(list(core.values()), matching.GROUPS["PTC mirror and copies"])
    assert len(ptc) == 19
    assert {(device.sa, device.sb) for device in ptc} == {(0.36, 0.36)}
    assert {device.well for device in ptc} == {1.33}


@pytest.mark.parametrize("first, second, fails", [
    ((0.36, 0.36, 1.33), (0.36, 0.36, 1.33), False),
    ((0.36, 4.66, 1.33), (4.66, 0.36, 1.33), False),
    ((0.36, 0.36, 1.33), (0.36, 8.96, 1.33), True),
    ((0.36, 8.96, 1.33), (0.36, 0.36, 1.33), True),
    ((0.36, 0.36, 1.33), (0.36, 0.36, 2.0), True),
    ((0.36, 0.36, 2.0), (0.36, 0.36, 1.33), True),
    ((0.36, 0.36, 9.0), (0.36, 0.36, 50.0), True),
    ((0.36, 0.36, 12.0), (0.36, 0.36, 50.0), False),
])
def test_group_check_known_cases(first, second, fails):
    rows = [row_device("XA_1", *first), row_device("XA_2", *second)]
    errors = matching.group_errors(rows, {"pair": ("XA_*",)})
    assert bool(errors) == fails


def test_group_check_needs_every_member():
    errors = matching.group_errors([row_device("XA_1", 0.36, 0.36, 1)], {"pair": ("XA_*", "XB")})
    assert errors == [("pair", "no device XB")]


def test_stack_fails_group_check():
    found = loop_devices()
    renamed = {name: device._replace(name="XPTC_" + name) for name, device in found.items()}
    strips = [devices.single(renamed[name]) for name in renamed
              if name.startswith(("XP1_", "XP2_", "XPB_")) or name in ("XPN", "XPI_1")]
    strips.append(devices.stack([renamed[f"XPI_{index}"] for index in (2, 3, 4)]))
    placed = drawn_rows([block.Row("pfet", strips, "copies", taps=True)], ports=("VDD",))
    errors = matching.group_errors(placed, {"PTC": matching.GROUPS["PTC mirror and copies"]})
    assert errors and all("sa and sb" in problem for _, problem in errors)


def array_rows(plan, group="array"):
    found = loop_devices()
    renamed = {name: device._replace(name="XPTC_" + name) for name, device in found.items()}
    rows = loops.array("XPTC_array", renamed["XM1"], loops.units(renamed, "XM3_"), plan)
    return [row.row()._replace(group=group) for row in rows]


def test_array_plan_passes():
    assert matching.loop_array_errors(drawn_rows(array_rows(loops.ARRAY_TAPS)), "XPTC") == []


def test_one_sided_taps_fail_centroid():
    errors = matching.loop_array_errors(drawn_rows(array_rows("T.T.T..T.T")), "XPTC")
    assert any("centred" in error for error in errors)


def test_uneven_tap_pitch_fails():
    errors = matching.loop_array_errors(drawn_rows(array_rows("T..T.T..T")), "XPTC")
    assert errors == ["XPTC array: x pitch varies [9.32, 10.42]"]


def test_rows_without_group_fail_pitch():
    errors = matching.loop_array_errors(drawn_rows(array_rows(loops.ARRAY_TAPS, group="")), "XPTC")
    assert any("y pitch varies" in error for error in errors)


def test_trim_one_sided_taps_fail(monkeypatch):
    monkeypatch.setattr(tumref_trim, "TAPS", "T" + ".T" * 9 + "..T")
    design, _, cell = build.draw("tumref_trim")
    errors = matching.trim_array_errors(drawn.devices(cell, design.gates), prefix="")
    assert any("centred" in error for error in errors)


# ----------------------------------------------------------------------------
# Edges, pins and probes
# ----------------------------------------------------------------------------

def shapes(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*devices.LAYERS[layer])))


def test_only_ports_reach_the_top_edge(drawn_core):
    design, _, cell = drawn_core
    top = cell.bbox().top
    edge = db.Region(db.Box(cell.bbox().left, top - 5, cell.bbox().right, top))
    reaching = shapes(cell, "met1").merged().interacting(edge)
    assert reaching.count() == len(design.ports)
    assert shapes(cell, "met1.pin").count() == len(design.ports)


def test_ports_outside_inner_spines(drawn_core):
    design, _, _ = drawn_core
    inner = [x for net, x in design.spine_x.items() if net not in design.ports]
    ports = [x for net, x in design.spine_x.items() if net in design.ports]
    assert inner and max(ports) < min(inner)


def test_probes_are_labels_only(drawn_core):
    _, layout, cell = drawn_core
    index = layout.find_layer(*devices.LAYERS["met1.label"])
    texts = {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert {"XPTC_bias", "XNTC_VB2", "XNTC_VB3"} <= texts
    pins = shapes(cell, "met1.pin")
    for shape in cell.shapes(index).each():
        if shape.text.string.startswith("XPTC_") or shape.text.string.startswith("XNTC_"):
            point = shape.text.trans.disp
            assert pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
