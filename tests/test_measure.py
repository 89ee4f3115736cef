# ----------------------------------------------------------------------------
# test_measure.py    tests of the bench figures
# ----------------------------------------------------------------------------

import math
import os
import shutil

import pytest

from tumref import measure
from tumref.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Spread over a sweep
# ----------------------------------------------------------------------------

def test_spread_known_answer():
    assert measure.spread_pct([99e-9, 101e-9, 100e-9], 100e-9) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("values", [[99.0, 100.0, 101.5], [101.5, 100.0, 99.0]])
def test_spread_either_direction(values):
    # A sink that sags and one that rises read the same positive figure
    assert measure.spread_pct(values, 100.0) == pytest.approx(2.5, abs=1e-12)


# ----------------------------------------------------------------------------
# Trim bit weights
# ----------------------------------------------------------------------------

def code_currents(fixed, bits, unit=2e-9):
    return [unit * (fixed + sum(weight for bit, weight in enumerate(bits) if code >> bit & 1))
            for code in range(32)]


def test_bit_weights_known_answer():
    weights = measure.bit_weights(code_currents(32, [1.1, 2, 4, 8, 15]))
    assert list(weights) == [f"weight_bit{bit}" for bit in range(5)]
    assert list(weights.values()) == pytest.approx([1.1, 2, 4, 8, 15], abs=1e-9)


def test_bit_weights_count_in_units_of_the_fixed_part():
    # A fixed part 4% low reads every bit 1/0.96 heavy
    weights = measure.bit_weights(code_currents(32 * 0.96, [1, 2, 4, 8, 16]))
    assert list(weights.values()) == pytest.approx([2 ** bit / 0.96 for bit in range(5)], abs=1e-9)


@pytest.mark.parametrize("currents", [
    [],
    code_currents(32, [1, 2, 4, 8, 16])[:31],
    code_currents(32, [1, 2, 4, 8, 16]) + [1e-7],
    [math.nan] + code_currents(32, [1, 2, 4, 8, 16])[1:],
    code_currents(32, [1, 2, 4, 8, 16])[:8] + [None] + code_currents(32, [1, 2, 4, 8, 16])[9:],
    code_currents(32, [1, 2, 4, 8, 16])[:8] + ["7e-8"] + code_currents(32, [1, 2, 4, 8, 16])[9:],
    [0.0] + code_currents(32, [1, 2, 4, 8, 16])[1:],
    [-6.4e-8] + code_currents(32, [1, 2, 4, 8, 16])[1:],
])
def test_bit_weights_missing_or_garbled_currents_fail(currents):
    with pytest.raises(MeasurementError):
        measure.bit_weights(currents)


def test_spread_sees_a_bump_between_equal_ends():
    assert measure.spread_pct([100.0, 103.0, 100.0], 100.0) == pytest.approx(3.0)


def test_spread_divides_by_the_reference_not_the_mean():
    assert measure.spread_pct([50.0, 100.0], 50.0) == pytest.approx(100.0)


@pytest.mark.parametrize("values, reference", [
    ([], 100.0),
    ([100.0, math.nan], 100.0),
    ([100.0, math.inf], 100.0),
    ([100.0, 101.0], 0.0),
    ([100.0, 101.0], math.nan),
])
def test_spread_rejects_bad_input(values, reference):
    with pytest.raises(MeasurementError):
        measure.spread_pct(values, reference)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def test_parse_columns_known_answer():
    assert measure.parse_columns(" 1 2\n\n3 4e-9\n") == [[1.0, 2.0], [3.0, 4e-9]]


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2\n3\n", "1 2\n3 nan-ish\n"])
def test_parse_columns_rejects_garbled(text):
    with pytest.raises(MeasurementError):
        measure.parse_columns(text)


def test_read_vectors_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_vectors(str(tmp_path / "none.dat"), ("iref",))


def test_read_vectors_wrong_width(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("1.6 1e-7 1.6 4e-8\n")
    with pytest.raises(MeasurementError):
        measure.read_vectors(str(path), ("iref", "iptc", "intc"))


def test_read_vectors_rejects_nan(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("1.6 nan\n1.7 1e-7\n")
    with pytest.raises(MeasurementError):
        measure.read_vectors(str(path), ("iref",))


def test_check_log_transient_fallback():
    with pytest.raises(MeasurementError):
        measure.check_log("Doing analysis\nNote: Transient op started\n")
    measure.check_log("Doing analysis at TEMP = 27.0\nNo. of Data Rows : 21\n")


def test_check_log_error_line():
    with pytest.raises(MeasurementError):
        measure.check_log("Error: no such vector iptc\n")


@pytest.mark.parametrize("ptc, ntc", [
    ([40e-9, 4e-9], [30e-9, 30e-9]),
    ([4e-9, 40e-9], [30e-9, 30e-9]),
    ([40e-9, 40e-9], [30e-9, 0.0]),
    ([40e-9, 40e-9], [0.0, 30e-9]),
    ([], []),
])
def test_check_loops_fails_on_a_weak_loop(ptc, ntc):
    with pytest.raises(MeasurementError):
        measure.check_loops(ptc, ntc)


def test_check_loops_passes_when_both_conduct():
    measure.check_loops([6e-9, 40e-9], [40e-9, 6e-9])


def test_value_at():
    assert measure.value_at([1.6, 1.8, 2.0], [1.0, 2.0, 3.0], 1.8) == 2.0
    with pytest.raises(MeasurementError):
        measure.value_at([1.6, 2.0], [1.0, 3.0], 1.8)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_known_answer():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 50.0, 98.0, 99.5, 100.2, 100.0, 100.0]
    assert measure.settle_time(time, values, 100.0) == 3.0


@pytest.mark.parametrize("late", [102.0, 98.0])
def test_settle_time_late_excursion_either_sign(late):
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 100.0, 100.0, late, 100.0, 100.0]
    assert measure.settle_time(time, values, 100.0) == 4.0


def test_settle_time_never_settles():
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0], [0.0, 50.0], 100.0)


def test_final_value_rejects_a_moving_end():
    time = [k * 1e-6 for k in range(100)]
    values = [1e-7 * (1 + 0.001 * k) for k in range(100)]
    with pytest.raises(MeasurementError):
        measure.final_value(time, values)


def test_interpolate():
    assert measure.interpolate([0.0, 2.0], [0.0, 4.0], 0.5) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        measure.interpolate([0.0, 2.0], [0.0, 4.0], 3.0)


# ----------------------------------------------------------------------------
# Whole benches from written cases
# ----------------------------------------------------------------------------

def test_line_case_with_a_bump():
    figures = measure.sweep_figure(os.path.join(CASES, "line_bump"), "line.dat", 1.8)
    assert figures["spread_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["iref_na"] == pytest.approx(100.0)
    assert figures["iptc_na"] == pytest.approx(40.0)
    assert figures["intc_na"] == pytest.approx(38.0)


def test_startup_case():
    figures, failure = measure.startup_figures(os.path.join(CASES, "startup_step"))
    assert failure is None
    # 1 - exp(-t / 20 us) leaves the 1% band last at 92 us
    assert figures["settle_us"] == pytest.approx(93.0, abs=1e-6)
    assert figures["weaker_loop_na"] == pytest.approx(30.0, rel=1e-3)


def test_missing_log_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "line_bump", "line.dat"), tmp_path)
    with pytest.raises(MeasurementError):
        measure.sweep_figure(str(tmp_path), "line.dat", 1.8)


def test_command_line_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "line_bump", "line.dat"), tmp_path)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "line"]) == 1
    assert "line_pct" not in capsys.readouterr().out


def test_command_line_prints_the_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "line_bump"))
    assert measure.main(["measure", "line"]) == 0
    assert "line_pct = 2\n" in capsys.readouterr().out


def test_startup_keeps_the_loop_figure_when_unsettled(tmp_path, monkeypatch, capsys):
    rows = [f"{k * 1e-6:e} {k * 1e-9:e} {k * 1e-6:e} 4e-08 {k * 1e-6:e} 3e-08" for k in range(301)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "startup"]) == 0
    captured = capsys.readouterr()
    assert "weaker_loop_na = 30\n" in captured.out
    assert "iref_peak_na = 300\n" in captured.out
    assert "settle_us" not in captured.out
    assert "still moves" in captured.err


@pytest.mark.parametrize("ntc_end", [5e-9, 0.2e-9])
def test_startup_dead_loop_at_the_end_prints_nothing(tmp_path, monkeypatch, capsys, ntc_end):
    # Settled I_REF and both loops live at 200 us, one loop down by the end
    rows = []
    for k in range(601):
        t = k * 1e-6
        intc = 30e-9 if k < 500 else ntc_end
        rows.append(f"{t:e} {1e-7 if k > 20 else 0.0:e} {t:e} 4e-08 {t:e} {intc:e}")
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    figures, failure = measure.post_figures("startup", str(tmp_path))
    assert figures == {}
    assert isinstance(failure, measure.DeadLoop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "startup"]) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not both above 5 nA" in captured.err


def test_check_loops_floor_is_excluded():
    with pytest.raises(measure.DeadLoop):
        measure.check_loops([5e-9], [40e-9])
    measure.check_loops([5.01e-9], [5.01e-9])


def test_nonconvergence():
    assert measure.nonconvergence("doAnalyses: TRAN:  Timestep too small; time = 0.00215\n")
    assert measure.nonconvergence("Warning: Dynamic gmin stepping failed\n")
    assert not measure.nonconvergence("Note: Simulation executed from .control section\n")


# ----------------------------------------------------------------------------
# Supply dips
# ----------------------------------------------------------------------------

SHORT_DIPS = (("dip09", 300e-6, 1320e-6, 2000e-6), ("dip05", 2500e-6, 3520e-6, 5000e-6))


def _dip_rows(recover_us, dips=SHORT_DIPS, final=100e-9, ntc=60e-9):
    # 100 nA, 40 nA while the supply is down, back within 1% recover_us later
    rows = []
    for k in range(0, round(dips[-1][3] * 1e6) + 1):
        t = k * 1e-6
        value = final
        for _, down, back, _ in dips:
            if down < t <= back + recover_us * 1e-6:
                value = 40e-9
        rows.append(f"{t:e} {value:e} {t:e} 7e-08 {t:e} {ntc:e}")
    return "\n".join(rows) + "\n"


def _write_case(folder, name, text):
    (folder / name).write_text(text)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def test_recovery_known_answer():
    time = [k * 1e-6 for k in range(101)]
    values = [50.0 if k < 30 else 100.4 for k in range(101)]
    assert measure.recovery_time(time, values, 100.0, 10e-6, 100e-6) == pytest.approx(20e-6)


def test_recovery_never_fails():
    time = [k * 1e-6 for k in range(101)]
    with pytest.raises(MeasurementError, match="not recovered"):
        measure.recovery_time(time, [50.0] * 101, 100.0, 10e-6, 100e-6)


def test_dip_case(tmp_path):
    _write_case(tmp_path, "dip.dat", _dip_rows(25))
    figures, failure = measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)
    assert failure is None
    assert figures["dip09_recover_us"] == pytest.approx(26.0, abs=1e-6)
    assert figures["dip05_recover_us"] == pytest.approx(26.0, abs=1e-6)
    assert figures["iref_na"] == pytest.approx(100.0)
    assert figures["intc_na"] == pytest.approx(60.0)


def test_dip_beyond_its_window_prints_no_recovery(tmp_path):
    # Back 1000 us after the supply: past dip09's window of 680 us but
    # before dip05, and inside dip05's window of 1480 us
    _write_case(tmp_path, "dip.dat", _dip_rows(1000))
    figures, failure = measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)
    assert figures["dip09_beyond_us"] == pytest.approx(680.0)
    assert "dip09_recover_us" not in figures
    assert figures["dip05_recover_us"] == pytest.approx(1001.0, abs=1e-6)
    assert "dip09 not recovered" in str(failure)


def test_dip_after_an_unrecovered_one_prints_nothing(tmp_path):
    # dip09 still low when dip05 starts, so dip05 has no settled reference
    _write_case(tmp_path, "dip.dat", _dip_rows(1600))
    figures, failure = measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)
    assert figures["dip09_beyond_us"] == pytest.approx(680.0)
    assert not [name for name in figures if name.startswith("dip05")]
    assert "dip05 starts from 40 nA" in str(failure)


def test_dip_recovery_needs_both_loops(tmp_path):
    # I_REF back in its band while the NTC loop is at 4 nA is no recovery
    rows = _dip_rows(25).splitlines()
    rows = [row if float(row.split()[0]) < 3000e-6 else " ".join(row.split()[:5] + ["4e-09"])
            for row in rows]
    _write_case(tmp_path, "dip.dat", "\n".join(rows) + "\n")
    figures, _ = measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)
    assert figures["dip09_recover_us"] == pytest.approx(26.0, abs=1e-6)
    assert "dip05_recover_us" not in figures
    assert figures["dip05_beyond_us"] == pytest.approx(1480.0)


@pytest.mark.parametrize("ntc", [5e-9, 0.2e-9])
def test_dip_dead_loop_before_the_dip_gives_no_figure(tmp_path, monkeypatch, capsys, ntc):
    _write_case(tmp_path, "dip.dat", _dip_rows(25, ntc=ntc))
    with pytest.raises(measure.DeadLoop):
        measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)
    monkeypatch.setattr(measure, "DIPS", SHORT_DIPS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "dip"]) == 0
    captured = capsys.readouterr()
    assert "recover" not in captured.out
    assert "not both above 5 nA" in captured.err


def test_dip_short_run_fails(tmp_path):
    rows = _dip_rows(25).splitlines()[:4000]
    _write_case(tmp_path, "dip.dat", "\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        measure.dip_figures(str(tmp_path), dips=SHORT_DIPS)


def test_dip_garbled_data_fails(tmp_path):
    _write_case(tmp_path, "dip.dat", "0 1e-7 0 7e-8 0 six\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        measure.dip_figures(str(tmp_path))


# ----------------------------------------------------------------------------
# Dead start
# ----------------------------------------------------------------------------

def _deadstart_rows(start_ms, end_ms=40.0, ntc=60e-9, final=100e-9):
    # A glitch at t = 0, dead loops until start_ms, then 1 - exp(-t / 100 us)
    rows = []
    for k in range(0, round(end_ms * 10) + 1):
        t = k * 1e-4
        if t < start_ms * 1e-3:
            iref, ptc, intc = (600e-9 if k == 0 else 1e-12), 1e-12, 1e-12
        else:
            share = 1 - math.exp(-(t - start_ms * 1e-3) / 100e-6)
            iref, ptc, intc = final * share, 70e-9 * share, ntc * share
        rows.append(f"{t:e} {iref:e} {t:e} {ptc:e} {t:e} {intc:e}")
    return "\n".join(rows) + "\n"


def test_deadstart_known_answer(tmp_path):
    # exp(-t / 100 us) falls below 1% after 460.5 us, so the 0.5 ms sample
    _write_case(tmp_path, "deadstart.dat", _deadstart_rows(12.0))
    figures, failure = measure.deadstart_figures(str(tmp_path), end=40e-3)
    assert failure is None
    assert figures["recover_ms"] == pytest.approx(12.5, abs=1e-9)
    assert figures["iref_na"] == pytest.approx(100.0)
    assert "beyond_ms" not in figures


@pytest.mark.parametrize("start_ms, ntc", [(39.0, 60e-9), (12.0, 5e-9), (12.0, 0.0)])
def test_deadstart_beyond_its_window(tmp_path, start_ms, ntc):
    # Still rising at the end, or settled with the NTC loop at or below 5 nA
    _write_case(tmp_path, "deadstart.dat", _deadstart_rows(start_ms, ntc=ntc))
    figures, failure = measure.deadstart_figures(str(tmp_path), end=40e-3)
    assert "not recovered" in str(failure)
    assert "recover_ms" not in figures
    assert "iref_na" not in figures
    assert figures["beyond_ms"] == pytest.approx(40.0)


def test_deadstart_command_line_says_so(tmp_path, monkeypatch, capsys):
    _write_case(tmp_path, "deadstart.dat", _deadstart_rows(12.0, ntc=1e-9))
    monkeypatch.setattr(measure, "DEADSTART_END", 40e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "deadstart"]) == 0
    captured = capsys.readouterr()
    assert "recover_ms" not in captured.out
    assert "beyond_ms = 40\n" in captured.out
    assert "not recovered" in captured.err


def test_deadstart_short_run_fails(tmp_path):
    _write_case(tmp_path, "deadstart.dat", _deadstart_rows(12.0, end_ms=30.0))
    with pytest.raises(MeasurementError, match="before"):
        measure.deadstart_figures(str(tmp_path), end=40e-3)


def test_deadstart_missing_data_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasurementError, match="missing"):
        measure.deadstart_figures(str(tmp_path), end=40e-3)


def test_startup_peak_is_the_overshoot_not_the_final_value(tmp_path):
    # 0 until 20 us, a 550 nA overshoot at 40 us, then 100 nA
    rows = []
    for k in range(401):
        t = k * 1e-6
        iref = 0.0 if k < 20 else (550e-9 if k == 40 else 100e-9)
        rows.append(f"{t:e} {iref:e} {t:e} 4e-08 {t:e} 3e-08")
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    figures, failure = measure.startup_figures(str(tmp_path))
    assert failure is None
    assert figures["iref_peak_na"] == pytest.approx(550.0)
    assert figures["settle_us"] == pytest.approx(41.0)


# ----------------------------------------------------------------------------
# Tree outputs
# ----------------------------------------------------------------------------

def write_outputs(path, steps):
    """outputs.dat of four outputs that step from 0 to 100 nA at their own times (us)."""
    rows = []
    for index in range(401):
        t = index * 1e-6
        values = [100e-9 if index >= step else 0.0 for step in steps]
        rows.append(" ".join(f"{t:g} {value:g}" for value in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("steps", [(50, 120, 80, 30), (30, 80, 120, 50)])
def test_output_settling_known_answer_in_either_order(tmp_path, steps):
    write_outputs(tmp_path / "outputs.dat", steps)
    assert measure.output_settling(str(tmp_path)) == pytest.approx(steps)


def test_output_settling_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.output_settling(str(tmp_path))
    (tmp_path / "outputs.dat").write_text("0 1e-7 0 1e-7\n1e-6 x 1e-6 1e-7\n")
    with pytest.raises(measure.MeasurementError):
        measure.output_settling(str(tmp_path))


def test_output_settling_fails_on_a_moving_end(tmp_path):
    rows = [" ".join(f"{index * 1e-6:g} {1e-7 + index * 1e-10:g}" for _ in range(4)) for index in range(401)]
    (tmp_path / "outputs.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.NotSettled):
        measure.output_settling(str(tmp_path))


def test_figure_lines_print_a_list_under_one_name():
    lines = measure.figure_lines({"a_na": 1.5, "b_pct": [0.25, -1.0], "code": 16})
    assert lines == ["a_na = 1.5", "b_pct = 0.25", "b_pct = -1", "code = 16"]
