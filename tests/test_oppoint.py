# ----------------------------------------------------------------------------
# test_oppoint.py    tests of the operating-point table's figures
# ----------------------------------------------------------------------------

import pytest

from layout import drawn
from tumref import deck, oppoint


# ----------------------------------------------------------------------------
# Region of one device
# ----------------------------------------------------------------------------

def test_pfet_in_weak_inversion_and_saturated():
    # pfet 8/4 at VSG 0.9 V and VSD 0.2 V, as the kit's model reports it
    overdrive, margin, where = oppoint.region(0.9, 1.0537, 0.2, 0.0444)
    assert overdrive == pytest.approx(-0.1537, abs=1e-6)
    assert margin == pytest.approx(0.1556, abs=1e-6)
    assert where == "weak, sat"


def test_nfet_in_triode():
    overdrive, margin, where = oppoint.region(0.75, 0.55, 0.05, 0.17)
    assert overdrive == pytest.approx(0.2, abs=1e-9)
    assert margin == pytest.approx(-0.12, abs=1e-9)
    assert where == "strong, triode"


def test_moderate_inversion_edge():
    assert oppoint.region(0.6, 0.55, 0.3, 0.1)[2] == "moderate, sat"
    assert oppoint.region(0.66, 0.55, 0.3, 0.1)[2] == "strong, sat"


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_loop_gain_known_answer():
    # 1 nA into VGN raises M1 by 2.5 nA, so T = 1 - 1/2.5
    values = {"ptc_m1_0": 76.0e-9, "ptc_m1_1": 78.5e-9}
    assert oppoint.loop_gain(values, "ptc") == pytest.approx(0.6, abs=1e-6)


def test_loop_gain_swapped_readings_fail():
    values = {"ntc_m1_0": 78.5e-9, "ntc_m1_1": 76.0e-9}
    with pytest.raises(RuntimeError, match="moved M1"):
        oppoint.loop_gain(values, "ntc")


def test_loop_gain_missing_reading_fails():
    with pytest.raises(RuntimeError, match="no M1 current"):
        oppoint.loop_gain({"ptc_m1_0": 76.0e-9}, "ptc")


def test_loop_gain_garbled_reading_fails():
    values = {"ptc_m1_0": 76.0e-9, "ptc_m1_1": float("nan")}
    with pytest.raises(RuntimeError, match="moved M1"):
        oppoint.loop_gain(values, "ptc")


def test_ends_named_the_other_way_round():
    # a diode whose extraction calls VSS its drain: vgs 0, vds -0.42 V
    overdrive, margin, where = oppoint.region(0.0, 0.448, -0.42, 0.07)
    assert overdrive == pytest.approx(-0.028, abs=1e-9)
    assert margin == pytest.approx(0.35, abs=1e-9)
    assert where == "moderate, sat"


def test_weak_inversion_edge():
    assert oppoint.region(0.5, 0.56, 0.3, 0.1)[2] == "moderate, sat"
    assert oppoint.region(0.5, 0.58, 0.3, 0.1)[2] == "weak, sat"


# ----------------------------------------------------------------------------
# Names of extracted devices
# ----------------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
BLOCKS = {"XLOOP": "tumref_loop"}

# Four mirror units in parallel, a cascode in two fingers, one diode, a dummy
DRAWN = [
    ("XLOOP_XP_1", PFET, 8, 4, "VDD", "A", "XLOOP_mid", 0.36, 0.36),
    ("XLOOP_XP_2", PFET, 8, 4, "XLOOP_mid", "A", "VDD", 0.36, 0.36),
    ("XLOOP_XP_3", PFET, 8, 4, "VDD", "A", "XLOOP_mid", 0.36, 0.36),
    ("XLOOP_XP_4", PFET, 8, 4, "VDD", "A", "XLOOP_mid", 0.36, 0.36),
    ("XLOOP_XC.1", PFET, 8, 2, "XLOOP_mid", "B", "A", 0.36, 2.72),
    ("XLOOP_XC.2", PFET, 8, 2, "A", "B", "XLOOP_mid", 2.72, 0.36),
    ("XLOOP_XD", NFET, 2, 8, "A", "A", "VSS", 0.36, 0.36),
    ("dummy.XLOOP_row.1", NFET, 2, 8, "VSS", "VSS", "VSS", 0.36, 0.36),
]

EXTRACTED = f"""* core, extracted by Magic
.subckt tumref_core VDD VSS A B
X0 xloop_mid A VDD VDD {PFET} w=8 l=4 sa=0.36 sb=0.36
X1 VDD A xloop_mid VDD {PFET} w=8 l=4 sa=0.36 sb=0.36
X2 xloop_mid A VDD VDD {PFET} w=8 l=4 sa=0.36 sb=0.36
X3 xloop_mid A VDD VDD {PFET} w=8 l=4
+ sa=0.36 sb=0.36
X4 A B xloop_mid VDD {PFET} w=8 l=2 sa=2.72 sb=0.36
X5 A B xloop_mid VDD {PFET} w=8 l=2 sa=0.36 sb=2.72
X6 VSS A A VSS {NFET} w=2 l=8 sa=0.36 sb=0.36
X7 VSS VSS VSS VSS {NFET} w=2 l=8 sa=0.36 sb=0.36
C0 A VSS 1f
.ends tumref_core
"""


def drawn_devices(rows=DRAWN):
    return [drawn.Device(*row, 1.0, 0.0, 0.0) for row in rows]


def core_rows(text=EXTRACTED, rows=DRAWN):
    return oppoint.core_rows(text, drawn_devices(rows), "xdut.xcore", BLOCKS)


def test_core_rows_known_answer():
    found = {(row.block, row.name): row for row in core_rows()}
    assert sorted(found) == [("tumref_core", "dummy"), ("tumref_loop", "XC.1"),
                             ("tumref_loop", "XC.2"), ("tumref_loop", "XD"),
                             ("tumref_loop", "XP_1 to XP_4")]
    units = found[("tumref_loop", "XP_1 to XP_4")]
    assert units.paths == ("xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x3")
    assert (units.w, units.l, units.sa, units.sb) == (8, 4, 0.36, 0.36)
    assert found[("tumref_loop", "XC.1")].paths == ("xdut.xcore.x5",)
    assert (found[("tumref_loop", "XC.2")].sa, found[("tumref_loop", "XC.2")].sb) == (2.72, 0.36)
    assert found[("tumref_loop", "XD")].paths == ("xdut.xcore.x6",)


def test_fingers_in_one_row_take_the_device_name():
    rows = [row if not row[0].startswith("XLOOP_XC") else row[:7] + (0.36, 0.36) for row in DRAWN]
    text = EXTRACTED.replace("sa=2.72 sb=0.36", "sa=0.36 sb=0.36").replace(
        "sa=0.36 sb=2.72", "sa=0.36 sb=0.36")
    names = [row.name for row in core_rows(text, rows)]
    assert "XC" in names and "XC.1" not in names


def test_extracted_device_without_drawn_match_fails():
    with pytest.raises(RuntimeError, match="X6 .* matches no drawn device"):
        core_rows(EXTRACTED.replace("X6 VSS A A VSS", "X6 VSS B A VSS"))


def test_drawn_sa_and_sb_are_part_of_the_match():
    with pytest.raises(RuntimeError, match="X4 .* matches no drawn device"):
        core_rows(EXTRACTED.replace("sa=2.72 sb=0.36", "sa=2.72 sb=2.72"))


def test_parallel_count_must_agree():
    rows = DRAWN + [("XLOOP_XP_5", PFET, 8, 4, "VDD", "A", "XLOOP_mid", 0.36, 0.36)]
    with pytest.raises(RuntimeError, match="4 extracted devices like xdut.xcore.x0 against 5 drawn"):
        core_rows(rows=rows)


def test_netlist_without_sa_and_sb_fails():
    with pytest.raises(RuntimeError, match="X6 has no sa"):
        core_rows(EXTRACTED.replace("X6 VSS A A VSS {} w=2 l=8 sa=0.36 sb=0.36".format(NFET),
                                    f"X6 VSS A A VSS {NFET} w=2 l=8"))


@pytest.mark.parametrize("line", [f"X6 VSS A VSS {NFET} w=2 l=8 sa=0.36 sb=0.36",
                                  f"X6 VSS A A VSS {NFET} w=two l=8 sa=0.36 sb=0.36"])
def test_garbled_device_line_fails(line):
    text = EXTRACTED.replace(f"X6 VSS A A VSS {NFET} w=2 l=8 sa=0.36 sb=0.36", line)
    with pytest.raises(RuntimeError):
        core_rows(text)


def test_netlist_without_the_core_fails():
    with pytest.raises(RuntimeError, match="no kit device of tumref_core"):
        core_rows(EXTRACTED.replace("tumref_core", "other_cell"))


@pytest.mark.parametrize("names, expected", [
    (["XM3_3", "XM3_1", "XM3_2"], "XM3_1 to XM3_3"),
    (["XBIT4_10", "XBIT4_09", "XBIT4_08"], "XBIT4_08 to XBIT4_10"),
    (["XM3_1", "XM3_3"], "XM3_1, XM3_3"),
    (["XPB_1", "XPI_2"], "XPB_1, XPI_2"),
    (["XM1"], "XM1"),
])
def test_label(names, expected):
    assert oppoint.label(names) == expected


# ----------------------------------------------------------------------------
# Schematic blocks beside the extraction
# ----------------------------------------------------------------------------

def test_top_level_takes_the_listed_blocks():
    rows = oppoint.device_rows(oppoint.read_subcircuits(), EXTRACTED, drawn_devices())
    # the made-up core's prefix is none of the real core's blocks
    assert [row.block for row in rows[:5]] == ["tumref_core"] * 5
    for block in deck.OTHER_BLOCKS:
        assert any(row.block == block and row.paths[0].startswith("xdut.x") for row in rows)


def test_top_level_with_an_unlisted_block_fails(monkeypatch):
    monkeypatch.setattr(deck, "OTHER_BLOCKS", deck.OTHER_BLOCKS[:1])
    with pytest.raises(RuntimeError, match="neither tumref_core nor one of"):
        oppoint.device_rows(oppoint.read_subcircuits(), EXTRACTED, drawn_devices())


def test_deck_includes_the_extraction_and_the_listed_blocks():
    rows = core_rows()
    probes = {"ptc": ("@m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8[id]", 1),
              "ntc": ("@m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[id]", -1)}
    text = oppoint.op_deck("tt", 27, 1.8, rows, "/build/core.spice", {"tumref_core": []}, probes)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert "/build/core.spice" in includes
    for block in deck.OTHER_BLOCKS:
        assert any(path.endswith(f"/macro/{block}.spice") for path in includes)
    assert not any(path.endswith("/macro/tumref_core.spice") for path in includes)
    assert 'echo "ntc_m1_0 = $&@m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[id]"' in text
    assert sum(len(row.paths) for row in rows) * len(oppoint.PARAMETERS) == text.count("let d")


# ----------------------------------------------------------------------------
# Figures of parallel devices
# ----------------------------------------------------------------------------

def figures(rows, currents):
    values = {}
    for index, current in enumerate(currents):
        values.update({f"d{index}_id": current, f"d{index}_vgs": 0.6, f"d{index}_vth": 0.5,
                       f"d{index}_vds": 0.3, f"d{index}_vdsat": 0.1})
    return values


def test_parallel_devices_give_one_figure():
    rows = core_rows()
    count = sum(len(row.paths) for row in rows)
    found = oppoint.row_figures(rows, figures(rows, [19e-9] * count))
    assert len(found) == len(rows)
    assert all(row["id"] == 19e-9 for row in found)


@pytest.mark.parametrize("first, second", [(19e-9, 20e-9), (20e-9, 19e-9)])
def test_parallel_devices_that_differ_fail(first, second):
    rows = core_rows()
    count = sum(len(row.paths) for row in rows)
    currents = [19e-9] * count
    start = next(index for index, (row, _, _) in enumerate(oppoint.probed(rows))
                 if len(rows[row].paths) > 1)
    currents[start], currents[start + 1] = first, second
    with pytest.raises(RuntimeError, match="differ in id"):
        oppoint.row_figures(rows, figures(rows, currents))


def test_missing_figure_fails():
    rows = core_rows()
    values = figures(rows, [19e-9] * sum(len(row.paths) for row in rows))
    del values["d3_vth"]
    with pytest.raises(RuntimeError, match="no d3_vth"):
        oppoint.row_figures(rows, values)
