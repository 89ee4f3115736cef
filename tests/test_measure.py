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

Dip = measure.Dip
SHORT_DIPS = (Dip(0.9, 100e-6, 200e-6, 400e-6), Dip(0.4, 400e-6, 500e-6, 700e-6))


def _write_case(folder, name, text):
    (folder / name).write_text(text)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def _dip_case(folder, recover_us, least_loop=(20e-9, 3e-9), loops_back_us=0, ntc=60e-9):
    """dip.dat and detectors.dat of a run on a 1 us grid.

    I_REF drops from 100 nA to 40 nA at each fall and is back recover_us
    after the return. The NTC loop sits at least_loop from the fall until
    loops_back_us after the return. SENSE_P ramps at 1 V/ms and VINJ_P
    spikes 5 us after each fall (0.95 V) and each return (0.8 V).
    """
    edges = [(round(dip.down * 1e6), round(dip.back * 1e6)) for dip in SHORT_DIPS]
    currents, detectors = [], []
    for k in range(round(SHORT_DIPS[-1].until * 1e6) + 1):
        t = k * 1e-6
        iref, intc, vinj = 100e-9, ntc, 0.1
        for index, (down, back) in enumerate(edges):
            if down < k < back + recover_us[index]:
                iref = 40e-9
            if down < k < back + loops_back_us:
                intc = least_loop[index]
            vinj = {down + 5: 0.95, back + 5: 0.8}.get(k, vinj)
        currents.append(f"{t:e} {iref:e} {t:e} 7e-08 {t:e} {intc:e}")
        detectors.append(f"{t:e} {k * 1e-3:g} {t:e} {1 - k * 1e-3:g} {t:e} {vinj:g} {t:e} 0.6")
    _write_case(folder, "dip.dat", "\n".join(currents) + "\n")
    (folder / "detectors.dat").write_text("\n".join(detectors) + "\n")
    return str(folder)


def _dip_record(level, recovery_us, least_loop, dip=None, vinj=(0.45, 0.40)):
    return {"dip": dip or Dip(level, 0.0, 1e-3, 3e-3), "reference": 100e-9, "note": None,
            "least_loop": least_loop, "sense": (0.0, 0.0), "vinj": vinj,
            "recovery": None if recovery_us is None else recovery_us * 1e-6}


def test_recovery_known_answer():
    time = [k * 1e-6 for k in range(101)]
    values = [50.0 if k < 30 else 100.4 for k in range(101)]
    assert measure.recovery_time(time, values, 100.0, 10e-6, 100e-6) == pytest.approx(20e-6)


def test_recovery_never_fails():
    time = [k * 1e-6 for k in range(101)]
    with pytest.raises(MeasurementError, match="not recovered"):
        measure.recovery_time(time, [50.0] * 101, 100.0, 10e-6, 100e-6)


# Schedule and supply source

def test_dip_schedule_at_1v6():
    dips = measure.dip_schedule(1.6)
    assert len(dips) == 16
    assert [dip.level for dip in dips] == pytest.approx([1.5 - 0.1 * index for index in range(16)])
    assert dips[-1].level == 0.0
    assert dips[0] == pytest.approx((1.5, 1.01e-3, 2.03e-3, 4.03e-3))
    assert dips[-1] == pytest.approx((0.0, 46.31e-3, 47.33e-3, 49.33e-3))


def test_dip_schedule_between_steps_ends_on_0v():
    dips = measure.dip_schedule(1.65)
    assert len(dips) == 17
    assert [dip.level for dip in dips[-3:]] == pytest.approx([0.15, 0.05, 0.0])
    assert dips[-1] == pytest.approx((0.0, 49.33e-3, 50.35e-3, 52.35e-3))


@pytest.mark.parametrize("vdd", [0.05, 0.1, -1.8, math.nan, math.inf, True, "1.8", None])
def test_dip_schedule_refuses_a_bad_supply(vdd):
    with pytest.raises(MeasurementError):
        measure.dip_schedule(vdd)


def test_dip_source_points():
    assert measure.dip_source(1.8, SHORT_DIPS[:1]) == [
        "Vsupply SRC 0 DC 1.8 PWL(",
        "+ 0 0", "+ 1e-05 1.8",
        "+ 0.0001 1.8", "+ 0.00011 0.9", "+ 0.00019 0.9", "+ 0.0002 1.8",
        "+ 0.0004 1.8",
        "+ )",
    ]


def test_least_and_peak_keep_to_their_window():
    time, values = [0.0, 1.0, 2.0, 3.0], [5.0, 1.0, 4.0, 0.0]
    assert measure.least(time, values, 0.5, 2.5) == 1.0
    assert measure.peak(time, values, 1.5, 3.0) == 4.0
    with pytest.raises(MeasurementError):
        measure.least(time, values, 3.5, 4.0)


# Worst recovery and stop level

@pytest.mark.parametrize("order", [1, -1])
def test_dip_summary_takes_the_worst_in_either_order(order):
    records = [_dip_record(1.5, 30, 4e-9), _dip_record(0.5, 70, 5e-9), _dip_record(1.0, 20, 40e-9)]
    figures, notes = measure.dip_summary(records[::order])
    assert figures == {"recovery_us": pytest.approx(70.0), "recovery_level_v": 0.5,
                       "stop_level_v": 1.5, "arm_level_v": 1.5, "arm_margin_v": 0.0}
    assert notes == []


def test_dip_stop_counts_a_loop_at_the_floor():
    figures, _ = measure.dip_summary([_dip_record(0.3, 20, 5e-9)])
    assert figures["stop_level_v"] == 0.3
    figures, notes = measure.dip_summary([_dip_record(0.3, 20, 5.01e-9)])
    assert "stop_level_v" not in figures
    assert notes == ["no dip took a loop to the floor"]


def test_dip_not_recovered_counts_its_window_as_a_lower_bound():
    dips = measure.dip_schedule(0.2)
    records = [_dip_record(0.1, None, 1e-9, dips[0]), _dip_record(0.0, 900, 0.0, dips[1])]
    figures, notes = measure.dip_summary(records)
    assert figures["recovery_us"] == pytest.approx(2000.0)
    assert figures["recovery_level_v"] == 0.1
    assert len(notes) == 1 and "2000 us is a lower bound" in notes[0]


def test_dip_summary_without_dips_fails():
    with pytest.raises(MeasurementError):
        measure.dip_summary([])


# Arming

@pytest.mark.parametrize("order", [1, -1])
def test_arm_level_stops_at_the_first_dip_without_injection(order):
    # 0.0 V and 0.3 V arm, 0.6 V does not (VINJ_N below half of 0.40 V), 0.9 V arms again
    records = [_dip_record(0.0, 50, 0.0), _dip_record(0.3, 50, 1e-9),
               _dip_record(0.6, 50, 2e-9, vinj=(0.45, 0.19)), _dip_record(0.9, 50, 40e-9)]
    figures, notes = measure.dip_summary(records[::order])
    assert figures["arm_level_v"] == 0.3
    assert figures["stop_level_v"] == 0.6
    assert figures["arm_margin_v"] == pytest.approx(-0.3)
    assert notes == []


def test_arm_level_edge_at_half_the_deepest_dips_injection():
    records = [_dip_record(0.0, 50, 0.0), _dip_record(0.1, 50, 1e-9, vinj=(0.225, 0.2))]
    assert measure.dip_summary(records)[0]["arm_margin_v"] == pytest.approx(0.0)
    records[1]["vinj"] = (0.224, 0.2)
    assert measure.dip_summary(records)[0]["arm_margin_v"] == pytest.approx(-0.1)


def test_no_injection_after_the_deepest_dip_gives_no_arm_level():
    records = [_dip_record(0.0, 50, 0.0, vinj=(0.0, 0.4)), _dip_record(0.1, 50, 1e-9)]
    figures, notes = measure.dip_summary(records)
    assert "arm_level_v" not in figures and "arm_margin_v" not in figures
    assert notes == ["the injection did not run again after the deepest dip"]


# Whole runs

@pytest.mark.parametrize("recover_us", [(30, 70), (70, 30)])
def test_dip_case(tmp_path, recover_us):
    figures, failure, table = measure.dip_figures(_dip_case(tmp_path, recover_us), SHORT_DIPS)
    assert failure is None
    assert figures == pytest.approx({
        "recovery_us": 70.0, "recovery_level_v": 0.4 if recover_us[1] == 70 else 0.9,
        "stop_level_v": 0.4, "arm_level_v": 0.9, "arm_margin_v": 0.5, "iref_na": 100.0,
        "iptc_na": 70.0, "intc_na": 60.0})
    assert [line.split()[1] for line in table[1:]] == [f"{taken:.1f}" for taken in recover_us]


def test_dip_table_reads_the_detectors_at_the_return(tmp_path):
    _, _, table = measure.dip_figures(_dip_case(tmp_path, (30, 70)), SHORT_DIPS)
    assert table[0].split()[0] == "level_v"
    assert table[1].split() == ["0.9", "30.0", "20", "0.200", "0.800", "0.800", "0.600"]
    assert table[2].split() == ["0.4", "70.0", "3", "0.500", "0.500", "0.800", "0.600"]


def test_dip_after_an_unrecovered_one_is_judged_against_the_first(tmp_path):
    # The 0.9 V dip is still low at the next fall, 250 us after its return
    figures, failure, table = measure.dip_figures(_dip_case(tmp_path, (250, 30)), SHORT_DIPS)
    assert figures["recovery_us"] == pytest.approx(200.0)
    assert figures["recovery_level_v"] == 0.9
    assert "200 us is a lower bound" in str(failure)
    assert "judged against 100 nA" in str(failure)
    assert [line.split()[1] for line in table[1:]] == [">200", "30.0"]


@pytest.mark.parametrize("loop_ntc, loops_back_us, shown", [
    (4e-9, 60, "60.0"), (5e-9, 60, "60.0"), (4e-9, 250, ">200")])
def test_dip_recovery_needs_both_loops(tmp_path, loop_ntc, loops_back_us, shown):
    # I_REF is back after 30 us while the NTC loop is still at or below 5 nA
    folder = _dip_case(tmp_path, (30, 30), (loop_ntc, 20e-9), loops_back_us)
    figures, _, table = measure.dip_figures(folder, SHORT_DIPS)
    assert table[1].split()[1] == shown
    assert figures["recovery_level_v"] == 0.9
    assert figures["stop_level_v"] == 0.9


@pytest.mark.parametrize("ntc", [5e-9, 0.2e-9])
def test_dip_dead_loop_before_the_first_dip_gives_no_figure(tmp_path, monkeypatch, ntc):
    folder = _dip_case(tmp_path, (30, 70), ntc=ntc)
    with pytest.raises(measure.DeadLoop):
        measure.dip_figures(folder, SHORT_DIPS)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(measure, "dip_schedule", lambda vdd: SHORT_DIPS)
    figures, failure = measure.post_figures("dip", folder)
    assert figures == {}
    assert isinstance(failure, measure.DeadLoop)


def test_dip_post_figures_use_the_corner_supply(tmp_path, monkeypatch, capsys):
    supplies = []
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(measure, "dip_schedule", lambda vdd: supplies.append(vdd) or SHORT_DIPS)
    figures, failure = measure.post_figures("dip", _dip_case(tmp_path, (30, 70)))
    assert supplies == [1.8]
    assert failure is None
    assert figures["recovery_us"] == pytest.approx(70.0)
    assert len(capsys.readouterr().err.splitlines()) == 3


@pytest.mark.parametrize("vdd", [None, "", "high"])
def test_dip_post_figures_need_the_supply(tmp_path, monkeypatch, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        measure.post_figures("dip", _dip_case(tmp_path, (30, 70)))


def _rewrite(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def _set_field(path, row, column, text):
    def change(lines):
        fields = lines[row].split()
        fields[column] = text
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    _rewrite(path, change)


def _spoil(folder, how):
    currents, detectors = folder / "dip.dat", folder / "detectors.dat"
    if how == "ends early":
        _rewrite(currents, lambda lines: lines[:600])
        _rewrite(detectors, lambda lines: lines[:600])
    elif how == "shifted detectors":
        _set_field(detectors, 10, 0, "1.05e-05")
    elif how == "short detectors":
        _rewrite(detectors, lambda lines: lines[:-1])
    elif how == "three detectors":
        _rewrite(detectors, lambda lines: [" ".join(line.split()[:6]) for line in lines])
    elif how == "no detectors":
        detectors.unlink()
    elif how == "no currents":
        currents.unlink()
    elif how == "garbled current":
        _set_field(currents, 10, 5, "six")
    elif how == "nan current":
        _set_field(currents, 10, 1, "nan")


@pytest.mark.parametrize("how, message", [
    ("ends early", "ends at"),
    ("shifted detectors", "different time points"),
    ("short detectors", "different time points"),
    ("three detectors", "columns"),
    ("no detectors", "missing"),
    ("no currents", "missing"),
    ("garbled current", "not numeric"),
    ("nan current", "not finite"),
])
def test_dip_spoiled_run_fails(tmp_path, how, message):
    _dip_case(tmp_path, (30, 70))
    _spoil(tmp_path, how)
    with pytest.raises(MeasurementError, match=message):
        measure.dip_figures(str(tmp_path), SHORT_DIPS)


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
