# ----------------------------------------------------------------------------
# test_annotate.py    drawn SA and SB on an extraction, and the lod shift
# ----------------------------------------------------------------------------

import pytest

from tumref.deck import BenchError

from layout import annotate, drawn
from layout.annotate import AnnotateError
from tumref import lod

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

EXTRACTED = f"""* core, extracted by Magic
.subckt core VDD VSS A B
X0 xloop_mid A VDD VDD {PFET} ad=2.88 pd=16.72 as=1.2 ps=8.3 w=8 l=4
X1 B A xloop_mid VDD {PFET} ad=1.2 pd=8.3 as=2.88 ps=16.72 w=8 l=4
X2 VSS A B VSS {NFET} ad=0.9 pd=5.72 as=0.9 ps=5.72 w=2.5 l=10
X3 B A VSS VSS {NFET} ad=0.9 pd=5.72
+ as=0.9 ps=5.72 w=2.5 l=10
C0 A VSS 1f
.ends core
"""


def table(rows):
    lines = ["\t".join(drawn.COLUMNS)]
    lines += ["\t".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


# Two series pfet units, one with a long far end, and two parallel nfets
DRAWN = [
    ("XLOOP_XP_1", PFET, 8, 4, "VDD", "A", "XLOOP_mid", 0.36, 0.36, 0.19, 1, 1),
    ("XLOOP_XP_2", PFET, 8, 4, "XLOOP_mid", "A", "B", 0.36, 4.72, 0.19, 6, 1),
    ("XN_1", NFET, 2.5, 10, "B", "A", "VSS", 0.36, 0.36, 8.0, 1, 9),
    ("XN_2", NFET, 2.5, 10, "VSS", "A", "B", 0.36, 0.36, 8.0, 14, 9),
]


def table_of(tmp_path, rows=DRAWN, text=None):
    path = tmp_path / "core.devices.tsv"
    path.write_text(table(rows) if text is None else text)
    return annotate.read_drawn(str(path))


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_known_answer(tmp_path):
    lines = device_lines(annotate.annotate(EXTRACTED, table_of(tmp_path)))
    assert lines[0].endswith(" w=8 l=4 sa=0.36 sb=0.36")
    assert lines[1].endswith(" w=8 l=4 sa=0.36 sb=4.72")
    assert all(line.endswith(" sa=0.36 sb=0.36") for line in lines[2:])
    assert len(lines) == 4


def test_ends_in_either_order_and_case(tmp_path):
    text = EXTRACTED.replace("X1 B A xloop_mid", "X1 XLOOP_MID A b")
    lines = device_lines(annotate.annotate(text, table_of(tmp_path)))
    assert lines[1].endswith(" sa=0.36 sb=4.72")


def test_device_matching_no_drawn_entry_fails(tmp_path):
    text = EXTRACTED.replace("X2 VSS A B VSS", "X2 VSS B B VSS")
    with pytest.raises(AnnotateError, match="matches no drawn device"):
        annotate.annotate(text, table_of(tmp_path))


def test_parallel_count_must_agree(tmp_path):
    rows = DRAWN + [("XN_3", NFET, 2.5, 10, "B", "A", "VSS", 0.36, 0.36, 8.0, 27, 9)]
    with pytest.raises(AnnotateError, match="2 extracted devices like X2 against 3 drawn"):
        annotate.annotate(EXTRACTED, table_of(tmp_path, rows))


def test_drawn_device_missing_from_extraction_fails(tmp_path):
    rows = DRAWN + [("XEXTRA", NFET, 1, 20, "A", "A", "VSS", 0.36, 0.36, 8.0, 40, 9)]
    with pytest.raises(AnnotateError, match="missing from the extraction: XEXTRA"):
        annotate.annotate(EXTRACTED, table_of(tmp_path, rows))


def test_size_is_part_of_the_match(tmp_path):
    text = EXTRACTED.replace("w=2.5 l=10\nX3", "w=5 l=10\nX3")
    with pytest.raises(AnnotateError):
        annotate.annotate(text, table_of(tmp_path))


def test_annotated_netlist_is_refused(tmp_path):
    once = annotate.annotate(EXTRACTED, table_of(tmp_path))
    with pytest.raises(AnnotateError, match="already carries"):
        annotate.annotate(once, table_of(tmp_path))


@pytest.mark.parametrize("text", [
    "",
    "name\tmodel\n",
    table(DRAWN).replace("0.36\t4.72", "0.36\tfour"),
    table(DRAWN).replace("\t0.19\t6\t1", "\t0.19\t6"),
    table(DRAWN).replace(f"{NFET}\t2.5", "nfet\t2.5"),
    table(DRAWN).replace("0.36\t4.72", "0.36\tnan"),
    table(DRAWN).replace("0.36\t4.72", "0.36\t0"),
    table([]),
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(AnnotateError):
        table_of(tmp_path, text=text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AnnotateError, match="cannot read"):
        annotate.read_drawn(str(tmp_path / "absent.tsv"))


def test_without_lod_removes_every_sa_and_sb(tmp_path):
    annotated = annotate.annotate(EXTRACTED, table_of(tmp_path))
    bare, removed = lod.without_lod(annotated + f"XS A B C VDD {PFET} w=1 l=1 SA=0.5 sb = 0.5\n")
    assert removed == 10
    assert " sa" not in bare.lower() and " sb" not in bare.lower()
    assert bare.count("w=8 l=4") == 2


def test_shift_known_answer_in_both_orders():
    assert lod.shift_pct(91.423, 101.08) == pytest.approx(-9.5539, abs=1e-3)
    assert lod.shift_pct(101.08, 91.423) == pytest.approx(10.563, abs=1e-3)


@pytest.mark.parametrize("readings", [(100.0, 0.0), (0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)])
def test_shift_of_a_dead_reading_fails(readings):
    with pytest.raises(BenchError):
        lod.shift_pct(*readings)


def test_lod_bench_needs_a_netlist_with_sa_and_sb(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        lod.lod_bench()
    bare = tmp_path / "cells.spice"
    bare.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bare))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="no sa or sb"):
        lod.lod_bench()
