# ----------------------------------------------------------------------------
# test_deadstate.py    tests of the dead-state bench's figures
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from tumref import deadstate, measure
from tumref.deck import BenchError

ROOT = Path(__file__).resolve().parents[1]

# Power-up: displacement current before the window, then the injection
TIME = [0.0, 10e-6, 15e-6, 200e-6, 600e-6, 1e-3]
PTC = [0.0, 3e-9, -1.7e-9, 66e-9, 64e-9, 65e-9]
NTC = [0.0, 3e-9, -1.7e-9, 71e-9, 70e-9, 72e-9]
VINJ_P = [0.0, 0.05, 0.3, 0.47, 0.46, 0.465]
VINJ_N = [0.0, 0.05, 0.3, 0.48, 0.49, 0.485]


def held(ptc=PTC, ntc=NTC):
    return {"iptc": list(ptc), "intc": list(ntc), "vinj_p": list(VINJ_P), "vinj_n": list(VINJ_N)}


def operating_point(ptc, ntc):
    return {"op_ptc_a": ptc, "op_ntc_a": ntc, "op_vinj_p_v": 0.47, "op_vinj_n_v": 0.48}


# ----------------------------------------------------------------------------
# Held through power-up
# ----------------------------------------------------------------------------

def test_held_known_answer():
    figures = deadstate.held_figures(TIME, held())
    assert figures["held_injection_na"] == pytest.approx(64.0, abs=1e-9)
    assert figures["held_ptc_na"] == pytest.approx(64.0, abs=1e-9)
    assert figures["held_ntc_na"] == pytest.approx(70.0, abs=1e-9)
    assert figures["vinj_p_end_v"] == 0.465
    assert figures["vinj_n_least_v"] == 0.48


def test_held_takes_the_weaker_loop_in_either_order():
    forward = deadstate.held_figures(TIME, held(PTC, NTC))
    swapped = deadstate.held_figures(TIME, held(NTC, PTC))
    assert forward["held_injection_na"] == swapped["held_injection_na"] == pytest.approx(64.0)
    assert swapped["held_ntc_na"] == pytest.approx(64.0)


def test_held_window_skips_the_ramp_only():
    # A killed injection at the end of the run must show, the ramp must not
    killed = PTC[:-1] + [4e-12]
    assert deadstate.held_figures(TIME, held(killed))["held_injection_na"] == pytest.approx(0.004)
    assert deadstate.held_figures(TIME, held(), start=10e-6)["held_injection_na"] == pytest.approx(-1.7)


def test_held_run_cut_short_fails():
    with pytest.raises(BenchError, match="stopped"):
        deadstate.held_figures(TIME[:-1], {name: values[:-1] for name, values in held().items()})


def test_held_vector_missing_or_not_finite_fails():
    vectors = held()
    del vectors["intc"]
    with pytest.raises(BenchError, match="lacks intc"):
        deadstate.held_figures(TIME, vectors)
    with pytest.raises(BenchError, match="not finite"):
        deadstate.held_figures(TIME, held(ntc=NTC[:-1] + [math.nan]))


def test_held_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        deadstate.read_held(str(tmp_path))
    (tmp_path / "held.dat").write_text("0 1e-9 0 2e-9 0 0.4 0 0.4\n1e-3 1e-9 1e-3 x 1e-3 0.4 1e-3 0.4\n")
    with pytest.raises(BenchError, match="not numeric"):
        deadstate.read_held(str(tmp_path))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ptc, ntc", [(66e-9, 41e-9), (41e-9, 66e-9)])
def test_op_takes_the_weaker_loop(ptc, ntc):
    figures = deadstate.op_figures(operating_point(ptc, ntc))
    assert figures["op_injection_na"] == pytest.approx(41.0, abs=1e-9)


def test_op_reads_the_echoed_values():
    log = "No. of Data Rows : 1\nop_ptc_a = 6.63804E-08\nop_ntc_a = 2.1E-11\n" \
          "op_vinj_p_v = 0.467036\nop_vinj_n_v = 0.01\n"
    figures = deadstate.op_figures(deadstate.read_op(log))
    assert figures["op_injection_na"] == pytest.approx(0.021)
    assert figures["op_ptc_na"] == pytest.approx(66.3804)


@pytest.mark.parametrize("log", [
    "op_ptc_a = 6.6E-08\nop_vinj_p_v = 0.46\nop_vinj_n_v = 0.46\n",
    "op_ptc_a = 6.6E-08\nop_ntc_a = 6.6E-0x8\nop_vinj_p_v = 0.46\nop_vinj_n_v = 0.46\n",
    "op_ptc_a = 6.6E-08\nop_ntc_a = nan\nop_vinj_p_v = 0.46\nop_vinj_n_v = 0.46\n",
])
def test_op_missing_or_garbled_fails(log):
    with pytest.raises(BenchError):
        deadstate.read_op(log)


# ----------------------------------------------------------------------------
# Decks and rows
# ----------------------------------------------------------------------------

def test_decks_hold_both_loops_dead(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    for lines in (deadstate.held_deck(1.6), deadstate.op_deck(1.6)):
        assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
        for gate in deadstate.GATES:
            assert f"VHOLD_{gate} VDD {gate} 0" in lines
        assert "VHOLD_ISUM ISUM 0 0" in lines
        assert ".option gmin=1e-15" in lines
    assert "Vsupply SRC 0 DC 1.6 PWL(0 0 1e-05 1.6)" in deadstate.held_deck(1.6)
    assert "Vsupply SRC 0 DC 2" in deadstate.op_deck(2.0)


def test_rows_hold_the_loop_floor():
    with open(ROOT / "signoff" / "tumref.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name in ("startup_dead_held", "startup_dead_op"):
        assert rows[name]["min"] == pytest.approx(measure.LOOP_FLOOR * 1e9)


# ----------------------------------------------------------------------------
# Held node
# ----------------------------------------------------------------------------

def test_hold_droop_known_answer():
    figures = deadstate.hold_figures({"hold_before_v": 1.80, "hold_after_v": 1.72})
    assert figures["hold_droop_v"] == pytest.approx(0.08)
    # A node that rose reads a negative droop, never its size
    figures = deadstate.hold_figures({"hold_before_v": 1.72, "hold_after_v": 1.80})
    assert figures["hold_droop_v"] == pytest.approx(-0.08)


@pytest.mark.parametrize("values", [
    {"hold_before_v": 1.8},
    {"hold_after_v": 1.7},
    {"hold_before_v": float("nan"), "hold_after_v": 1.7},
    {"hold_before_v": 1.8, "hold_after_v": float("inf")},
    {"hold_before_v": 0.0, "hold_after_v": 0.0},
])
def test_hold_missing_or_garbled_fails(values):
    with pytest.raises(BenchError):
        deadstate.hold_figures(values)


def test_hold_deck_dips_to_0v_for_10ms(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    source = [line for line in deadstate.hold_deck(1.6) if line.startswith("Vsupply")][0]
    assert "0.005 1.6 0.00501 0 0.01501 0 0.01502 1.6" in source
