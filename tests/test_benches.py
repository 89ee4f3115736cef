# ----------------------------------------------------------------------------
# test_benches.py    tests of the loop probes and printed figures
# ----------------------------------------------------------------------------

import os

import pytest

from tumref import benches, deck, measure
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


# ----------------------------------------------------------------------------
# Loop guard of the transient decks
# ----------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_log(name):
    with open(os.path.join(CASES, name, "run.log")) as handle:
        return handle.read()


@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    """Runs a bench with a recorded log in place of ngspice."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(benches, "deck_lines", lambda name: [f"tumref {name} bench", ".end"])

    def use(log):
        monkeypatch.setattr(benches, "run_ngspice", lambda lines, name: log)
    return use


@pytest.mark.parametrize("bench", ["supply", "iref"])
def test_live_loops_give_the_figures(fake_run, capsys, bench):
    fake_run(case_log(f"{bench}_live"))
    assert benches.main(["benches", bench]) == 0
    out = capsys.readouterr().out
    assert "iref_na = 101.015\n" in out
    if bench == "supply":
        # ISRC alone of the outputs passes the supply meter and is subtracted
        assert "iq_ua = 0.906828\n" in out
        assert "isrc_na = 100.998\n" in out
        assert "startup_na = 0.0540939\n" in out
    else:
        # One line an output under one name, IOUT first
        assert out.count("output_na = ") == 5
        assert "output_na = 101.015\noutput_na = 101.015\noutput_na = 101.015\noutput_na = 101.015\n" \
            "output_na = 100.998\n" in out


@pytest.mark.parametrize("bench", ["supply", "iref"])
def test_dead_loop_gives_no_figure(fake_run, capsys, bench):
    # Recorded at ss, 0 C with the detectors' pull-downs removed: the NTC
    # loop is at 0.10 nA at 400 us, and the supply current (0.039 uA) and the
    # start-up's own current (0.090 nA) would meet their maximum-only rows
    fake_run(case_log(f"{bench}_ntc_dead"))
    assert benches.main(["benches", bench]) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not both above 5 nA" in captured.err


@pytest.mark.parametrize("ptc, ntc", [(76.0, 5.0), (5.0, 72.0), (5.001, 5.001)])
def test_guard_edge_at_the_floor(ptc, ntc):
    log = f"iq_ua = 0.5\niref_na = 100\nisrc_na = 100\nstartup_na = 0.1\niptc_na = {ptc}\nintc_na = {ntc}\n"
    figures, failure = benches.guarded_figures(log, benches.PRINTED["supply"])
    if min(ptc, ntc) <= 5.0:
        assert figures == {} and failure
    else:
        assert figures["iq_ua"] == 0.5 and failure is None


# ----------------------------------------------------------------------------
# Lowest gmin
# ----------------------------------------------------------------------------

GMIN_DECK = ["tumref dip bench", ".option gmin=1e-15", ".control", "tran 1u 1m", ".endc", ".end"]


def ladder(monkeypatch, tmp_path, fails):
    """run_ngspice that fails with the log of fails[gmin] at those gmins."""
    tried = []

    def run(lines, name):
        gmin = float([line for line in lines if "gmin" in line][0].split("=")[1])
        tried.append(gmin)
        log = fails.get(gmin, "Note: Simulation executed from .control section\n")
        (tmp_path / "run.log").write_text(log)
        if gmin in fails:
            raise BenchError("ngspice exited with 1")
        return log
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(benches, "run_ngspice", run)
    return tried


TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 0.00215, timestep = 1.25e-19\n"


def test_gmin_first_step_that_converges(monkeypatch, tmp_path):
    tried = ladder(monkeypatch, tmp_path, {1e-15: TOO_SMALL, 1e-14: TOO_SMALL})
    assert benches.run_lowest_gmin(GMIN_DECK, "dip") == 1e-13
    assert tried == [1e-15, 1e-14, 1e-13]
    assert (tmp_path / "run.gmin_1e-15.log").exists()


def test_gmin_aborted_run_without_error_is_retried(monkeypatch, tmp_path):
    tried = ladder(monkeypatch, tmp_path, {})
    aborted = "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"

    def run(lines, name):
        gmin = float([line for line in lines if "gmin" in line][0].split("=")[1])
        tried.append(gmin)
        log = aborted if gmin == 1e-15 else "Note: Simulation executed from .control section\n"
        (tmp_path / "run.log").write_text(log)
        return log
    monkeypatch.setattr(benches, "run_ngspice", run)
    assert benches.run_lowest_gmin(GMIN_DECK, "deadstart") == 1e-14
    assert tried == [1e-15, 1e-14]


def test_gmin_stays_at_1e_15(monkeypatch, tmp_path):
    tried = ladder(monkeypatch, tmp_path, {1e-14: TOO_SMALL})
    assert benches.run_lowest_gmin(GMIN_DECK, "dip") == 1e-15
    assert tried == [1e-15]


def test_gmin_never_converging_fails(monkeypatch, tmp_path):
    ladder(monkeypatch, tmp_path, {gmin: TOO_SMALL for gmin in benches.GMIN_STEPS})
    with pytest.raises(BenchError, match="converged at no gmin"):
        benches.run_lowest_gmin(GMIN_DECK, "dip")


def test_gmin_other_error_is_not_retried(monkeypatch, tmp_path):
    tried = ladder(monkeypatch, tmp_path, {1e-15: "Error: no such vector iptc\n"})
    with pytest.raises(BenchError):
        benches.run_lowest_gmin(GMIN_DECK, "dip")
    assert tried == [1e-15]


@pytest.mark.parametrize("deck", [GMIN_DECK[:1] + GMIN_DECK[2:], GMIN_DECK[:2] + GMIN_DECK[1:]])
def test_gmin_set_once(monkeypatch, tmp_path, deck):
    ladder(monkeypatch, tmp_path, {})
    with pytest.raises(BenchError, match="exactly once"):
        benches.run_lowest_gmin(deck, "dip")


def test_deadstart_prints_its_gmin(monkeypatch, tmp_path, capsys):
    ladder(monkeypatch, tmp_path, {1e-15: TOO_SMALL})
    monkeypatch.setattr(benches, "deck_lines", lambda name: list(GMIN_DECK))
    monkeypatch.setattr(benches.measure, "deadstart_figures",
                        lambda folder: ({"recover_ms": 26.4, "iptc_na": 76.0, "intc_na": 72.0}, None))
    assert benches.main(["benches", "deadstart"]) == 0
    out = capsys.readouterr().out
    assert "recover_ms = 26.4\n" in out
    assert "gmin = 1e-14\n" in out


# ----------------------------------------------------------------------------
# Dip deck
# ----------------------------------------------------------------------------

def test_dip_lines_put_the_schedule_after_the_title():
    assert benches.dip_lines(["tumref dip bench", ".include bench/harness.spice", ".end"], 0.2) == [
        "tumref dip bench",
        "Vsupply SRC 0 DC 0.2 PWL(",
        "+ 0 0", "+ 1e-05 0.2",
        "+ 0.00101 0.2", "+ 0.00102 0.1", "+ 0.00202 0.1", "+ 0.00203 0.2",
        "+ 0.00403 0.2", "+ 0.00404 0", "+ 0.00504 0", "+ 0.00505 0.2",
        "+ 0.00705 0.2",
        "+ )",
        ".control", "set dip_stop = 0.00705", ".endc",
        ".include bench/harness.spice", ".end",
    ]


def test_dip_lines_run_to_the_end_of_the_last_dip():
    source = measure.dip_source(1.6, measure.dip_schedule(1.6))
    assert benches.dip_lines(list(GMIN_DECK), 1.6) == (
        GMIN_DECK[:1] + source + [".control", "set dip_stop = 0.04933", ".endc"] + GMIN_DECK[1:])


@pytest.mark.parametrize("vdd", [0.05, float("nan"), True])
def test_dip_lines_refuse_a_bad_supply(vdd):
    with pytest.raises(BenchError):
        benches.dip_lines(list(GMIN_DECK), vdd)


def test_dip_deck_runs_the_schedule_of_its_corner(monkeypatch):
    decks = []
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "0.2")
    monkeypatch.setattr(benches, "deck_lines", lambda name: list(GMIN_DECK))
    monkeypatch.setattr(benches, "run_lowest_gmin", lambda lines, name: decks.append(lines) or 1e-15)
    monkeypatch.setattr(measure, "post_figures", lambda name, folder: ({"recovery_us": 12.0}, None))
    assert benches.deck_bench("dip") == ({"recovery_us": 12.0, "gmin": 1e-15}, None)
    assert decks == [benches.dip_lines(list(GMIN_DECK), 0.2)]


# ----------------------------------------------------------------------------
# Tree outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, error", [(101e-9, 1.0), (98e-9, -2.0), (200e-9, 100.0)])
def test_output_error_known_answer(current, error):
    assert benches.error_pct(current) == pytest.approx(error)


@pytest.mark.parametrize("current", [0.0, -100e-9, float("nan")])
def test_output_error_refuses_a_dead_output(current):
    with pytest.raises(BenchError):
        benches.error_pct(current)


def test_sweep_points_include_both_ends():
    points = benches.sweep_points(0.4, 1.4)
    assert len(points) == 51 and points[0] == 0.4 and points[-1] == 1.4
    assert benches.sweep_points(0.2, 1.2)[-1] == 1.2


@pytest.mark.parametrize("low, high", [(0.4, 0.4), (1.4, 0.4), (0.2, 1.21)])
def test_sweep_points_refuse_a_bad_range(low, high):
    with pytest.raises(BenchError):
        benches.sweep_points(low, high)


def test_compliance_spreads_use_each_output_at_its_reference():
    scale = [0.4, 1.0, 1.4]
    flat = [100e-9, 100e-9, 100e-9]
    sagging = [99e-9, 100e-9, 100.5e-9]
    rising = [101e-9, 50e-9, 100e-9]
    spreads = benches.compliance_spreads(scale, [flat, sagging, rising], 1.0)
    assert spreads == pytest.approx([0.0, 1.5, 102.0])


def test_compliance_spreads_need_the_reference_point():
    with pytest.raises(ValueError):
        benches.compliance_spreads([0.4, 1.4], [[1e-7, 1e-7]], 1.0)


def test_without_load_drops_one_instance(tmp_path, monkeypatch):
    loads = tmp_path / "loads.spice"
    loads.write_text("VMETER1 LOAD1 ISNK1 0\nXLOAD1 SUP LOAD1 bench_load\nXLOADS LOADS 0 bench_source_load\n")
    monkeypatch.setattr(benches, "LOADS_DECK", str(loads))
    lines = ["title", f".include {loads}", "XLOAD SUP LOAD bench_load", ".end"]
    kept = benches.without_load(lines, "XLOAD1")
    assert "XLOAD1 SUP LOAD1 bench_load" not in kept
    assert "VMETER1 LOAD1 ISNK1 0" in kept and "XLOAD SUP LOAD bench_load" in kept
    assert benches.without_load(lines, "XLOAD") == ["title", "VMETER1 LOAD1 ISNK1 0",
                                                    "XLOAD1 SUP LOAD1 bench_load",
                                                    "XLOADS LOADS 0 bench_source_load", ".end"]
    with pytest.raises(BenchError):
        benches.without_load(lines, "XLOAD9")


# ----------------------------------------------------------------------------
# Dip trigger search
# ----------------------------------------------------------------------------

def _trigger_record(level, least_loop, vinj=(0.45, 0.40)):
    return {"dip": measure.Dip(level, 0.0, 1e-3, 3e-3), "reference": 100e-9, "note": None,
            "least_loop": least_loop, "sense": (0.0, 0.0), "vinj": vinj, "recovery": 120e-6}


def test_trigger_search_stops_at_the_first_stopped_level_and_adds_0v(monkeypatch):
    # Loops stop from 1.3 V down at a 1.6 V supply; 1.4 V and 1.5 V do not stop them
    seen = []

    def fake(vdd, level, settled):
        seen.append(level)
        return _trigger_record(level, 1e-9 if level <= 1.3 else 40e-9)

    monkeypatch.setattr(benches, "single_dip", fake)
    records = benches.trigger_search(1.6, False)
    assert seen == [1.5, 1.4, 1.3, 0.0]
    assert [record["dip"].level for record in records] == [1.5, 1.4, 1.3, 0.0]


def test_trigger_search_without_a_stop_ends_at_0v_once(monkeypatch):
    seen = []
    monkeypatch.setattr(benches, "single_dip",
                        lambda vdd, level, settled: seen.append(level) or _trigger_record(level, 40e-9))
    benches.trigger_search(0.3, True)
    assert seen == [0.2, 0.1, 0.0]


def test_trigger_bench_known_answer(monkeypatch, capsys):
    # Early: 1.3 V does not arm (VINJ_N below half), so the arm level is 1.2 V
    def fake(vdd, level, settled):
        vinj = (0.45, 0.15) if level == 1.3 and not settled else (0.45, 0.40)
        return _trigger_record(level, 1e-9 if level <= 1.1 else 40e-9, vinj)

    monkeypatch.setattr(benches, "single_dip", fake)
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    figures = benches.trigger_bench()
    assert figures["early_stop_level_v"] == 1.1
    assert figures["early_arm_level_v"] == 1.2
    assert figures["early_arm_margin_v"] == pytest.approx(0.1)
    assert figures["settled_arm_level_v"] == 1.5
    assert figures["settled_arm_margin_v"] == pytest.approx(0.4)
    assert "early:" in capsys.readouterr().err


def test_trigger_bench_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(BenchError):
        benches.trigger_bench()
