# ----------------------------------------------------------------------------
# test_benches.py    tests of the loop probes and printed figures
# ----------------------------------------------------------------------------

import pytest

from tumref import benches, deck
from tumref.deck import BenchError

NFET = "sky130_fd_pr__nfet_01v8"
SIZES = {"ptc": (NFET, 8.0, 8.0), "ntc": (NFET, 8.0, 8.0)}


def drawn_core(ptc_m1, ntc_m1, extra=""):
    """A flat core with each loop's M1, an M3 unit, a quarter-unit sink and a dummy."""
    return f"""* drawn core
.subckt tumref_core VDD VSS VGP_PTC VGN_PTC VCP_PTC VGP_NTC VGN_NTC VCP_NTC ISUM
X0 VSS VSS VSS VSS {NFET} w=8 l=8
X1 xptc_m3_drain VGN_PTC xptc_m3_source VSS {NFET} w=8 l=8
X2 VCP_PTC VGN_PTC VSS VSS {NFET} w=2 l=8
{ptc_m1}
X4 VCP_NTC VGN_NTC VSS VSS {NFET} w=2 l=8
{ntc_m1}
Cw0 VGN_PTC VSS 1e-15
.ends tumref_core
{extra}"""


SCHEMATIC_CORE = f"""
.subckt tumref_core VDD VSS VGP_PTC VGN_PTC VCP_PTC VGP_NTC VGN_NTC VCP_NTC ISUM
XPTC VDD VSS VGP_PTC VGN_PTC VCP_PTC ISUM tumref_ptc
XNTC VDD VSS VGP_NTC VGN_NTC VCP_NTC ISUM tumref_ntc
XTRIM VSS ISUM tumref_trim
.ends tumref_core
.subckt tumref_ptc VDD VSS VGP VGN VCP ISUM
XM1  d1 VGN VSS VSS {NFET} w=8 l=8 ad=2.32 $ unit
+ as=2.32
.ends tumref_ptc
.subckt tumref_ntc VDD VSS VGP VGN VCP ISUM
XM1  d1 VGN VSS VSS {NFET} w=8 l=8
.ends tumref_ntc
.subckt tumref_trim VSS ISUM
.ends tumref_trim
"""


# ----------------------------------------------------------------------------
# Loop probes
# ----------------------------------------------------------------------------

def test_drawn_core_finds_each_m1_by_its_nets():
    text = drawn_core(f"X3 xptc_m1_drain VGN_PTC VSS VSS {NFET} w=8 l=8",
                      f"X17 xntc_D1 VGN_NTC VSS VSS {NFET} w=8 l=8")
    probes = deck.loop_probes(text, SIZES)
    assert probes["ptc"] == (f"@m.xdut.xcore.x3.m{NFET}[id]", 1)
    assert probes["ntc"] == (f"@m.xdut.xcore.x17.m{NFET}[id]", 1)


@pytest.mark.parametrize("ptc_m1, sign", [
    (f"X3 xptc_m1_drain VGN_PTC VSS VSS {NFET} w=8 l=8", 1),
    (f"X3 VSS VGN_PTC xptc_m1_drain VSS {NFET} w=8 l=8", -1),
])
def test_sign_follows_the_extracted_drain(ptc_m1, sign):
    text = drawn_core(ptc_m1, f"X17 xntc_D1 VGN_NTC VSS VSS {NFET} w=8 l=8")
    assert deck.loop_probes(text, SIZES)["ptc"][1] == sign


def test_quarter_sink_is_not_taken_for_m1():
    # Without M1 only the 2/8 sink shares its nets, which must not be picked
    text = drawn_core("", f"X17 xntc_D1 VGN_NTC VSS VSS {NFET} w=8 l=8")
    with pytest.raises(BenchError, match="0 devices"):
        deck.loop_probes(text, SIZES)


def test_two_candidates_fail():
    m1 = f"X3 xptc_m1_drain VGN_PTC VSS VSS {NFET} w=8 l=8\nX9 n9 VGN_PTC VSS VSS {NFET} w=8 l=8"
    text = drawn_core(m1, f"X17 xntc_D1 VGN_NTC VSS VSS {NFET} w=8 l=8")
    with pytest.raises(BenchError, match="2 devices"):
        deck.loop_probes(text, SIZES)


def test_drawn_core_beside_a_schematic_child_fails():
    text = drawn_core(f"X3 xptc_m1_drain VGN_PTC VSS VSS {NFET} w=8 l=8",
                      f"X17 xntc_D1 VGN_NTC VSS VSS {NFET} w=8 l=8",
                      extra=".subckt tumref_trim VSS ISUM\n.ends tumref_trim\n")
    with pytest.raises(BenchError, match="beside the drawn"):
        deck.loop_probes(text, SIZES)


def test_schematic_core_names_m1():
    probes = deck.loop_probes(SCHEMATIC_CORE, SIZES)
    assert probes["ptc"] == (f"@m.xdut.xcore.xptc.xm1.m{NFET}[id]", 1)
    assert probes["ntc"] == (f"@m.xdut.xcore.xntc.xm1.m{NFET}[id]", 1)


def test_schematic_core_without_its_child_fails():
    text = SCHEMATIC_CORE.replace(".subckt tumref_ntc", ".subckt other_block")
    with pytest.raises(BenchError, match="tumref_ntc"):
        deck.loop_probes(text, SIZES)


@pytest.mark.parametrize("text", ["", "* nothing\n", "garbled text\n.subckt\n"])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        deck.loop_probes(text, SIZES)


def test_loop_sizes_come_from_the_schematic():
    sizes = deck.loop_sizes()
    assert sizes["ptc"] == (NFET, 8.0, 8.0)
    assert sizes["ntc"] == (NFET, 8.0, 8.0)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_printed_figures_known_answer():
    log = "Doing analysis at TEMP = 27\niref_na = 1.010465e+02\niptc_na = 7.6e+01\nintc_na = 72\n"
    figures = benches.printed_figures(log, ("iref_na", "iptc_na", "intc_na"))
    assert figures == {"iref_na": pytest.approx(101.0465), "iptc_na": 76.0, "intc_na": 72.0}


def test_printed_figures_missing_name_fails():
    with pytest.raises(BenchError, match="intc_na"):
        benches.printed_figures("iref_na = 1\niptc_na = 2\n", ("iref_na", "iptc_na", "intc_na"))


def test_printed_figures_garbled_value_fails():
    with pytest.raises(BenchError, match="garbled"):
        benches.printed_figures("iref_na = 1.0.3\n", ("iref_na",))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture
def probe_deck(tmp_path, monkeypatch):
    """Writes bench/probe.spice under a scratch root and returns its writer."""
    bench = tmp_path / "bench"
    bench.mkdir()
    monkeypatch.setattr(benches, "ROOT", str(tmp_path))
    monkeypatch.setattr(benches, "netlist_head", lambda title: [title])
    return lambda text: (bench / "probe.spice").write_text(text)


def test_deck_refuses_a_macro_include(probe_deck):
    probe_deck("title\n.include macro/tumref_core.spice\n.end\n")
    with pytest.raises(BenchError, match="supplies the macro"):
        benches.deck_lines("probe")


def test_deck_makes_includes_absolute(probe_deck, tmp_path):
    probe_deck("title\n.include bench/harness.spice\n.end\n")
    assert benches.deck_lines("probe") == ["title", f".include {tmp_path}/bench/harness.spice", ".end"]


# ----------------------------------------------------------------------------
# Netlist files
# ----------------------------------------------------------------------------

def test_read_netlist_follows_includes(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt tumref_core A\n.ends tumref_core\n")
    (tmp_path / "cells.spice").write_text(f"* cells\n.include {tmp_path}/core.spice\n")
    assert "tumref_core" in deck.subcircuits(deck.read_netlist(str(tmp_path / "cells.spice")))


def test_read_netlist_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".include missing.spice\n")
    with pytest.raises(BenchError, match="cannot read"):
        deck.read_netlist(str(tmp_path / "cells.spice"))
