# ----------------------------------------------------------------------------
# test_model.py    tests of the error and noise model
# ----------------------------------------------------------------------------

import math
import os

import pytest

from tumref import deck, model, trim
from tumref import groups as matched
from tumref import model_bench
from tumref.model import Model, ModelError

# Fitted at tt on the extracted core (model bench, make model CORNER=tt)
E_MID = 0.00171
TT = Model(i_p0=76.378e-9, m_p=1.6398, i_n0=71.992e-9, m_n=1.5375, vth0=0.67042, kappa=905.44e-6,
           a=0.33767, b=0.10911, lam=0.0036846, e_code=tuple(E_MID if code == 16 else 0.0 for code in range(32)))
IREF_TYPICAL = (95.0, 105.0)


def made_up(m_p=1.5, m_n=1.9):
    return Model(i_p0=70e-9, m_p=m_p, i_n0=80e-9, m_n=m_n, vth0=0.7, kappa=1.0e-3, a=0.35, b=0.09,
                 lam=0.004, e_code=tuple(0.001 * (code % 5) - 0.002 for code in range(32)))


def curves_of(truth):
    """Bench curves made by the model's own equations."""
    temps = list(model.DRIFT_TEMPS)
    iptc = [model.i_ptc(truth, t) for t in temps]
    intc = [model.i_ntc(truth, t) for t in temps]
    copies = ([truth.a * i for i in iptc], [truth.b * i for i in intc])
    isum = truth.a * model.i_ptc(truth, 27) + truth.b * model.i_ntc(truth, 27)
    codes = list(trim.CODES)
    vdds = [1.6, 1.7, 1.8, 1.9, 2.0]
    return {
        "temp": (temps, [model.i_ref(truth, t, 1.8, 16) for t in temps], iptc, intc,
                 [truth.vth0 - truth.kappa * model.kelvin(t) for t in temps]),
        "copies": copies,
        "code": ([model.i_ref(truth, 27, 1.8, code) for code in codes], [isum] * len(codes)),
        "supply": (vdds, [model.i_ref(truth, 27, v, 16) for v in vdds]),
    }


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_mid_code_at_fitted_tt_values_gives_100_na():
    iref_na = model.i_ref(TT, 27, 1.8, trim.MID_CODE) * 1e9
    assert IREF_TYPICAL[0] <= iref_na <= IREF_TYPICAL[1]
    assert iref_na == pytest.approx(3 * (1 + E_MID) * (0.33767 * 76.378 + 0.10911 * 71.992), rel=1e-9)
    assert iref_na == pytest.approx(101.11, abs=0.05)


def test_loops_have_opposite_slopes_and_codes_add_units():
    assert model.i_ptc(TT, 70) > model.i_ptc(TT, 0)
    assert model.i_ntc(TT, 70) < model.i_ntc(TT, 0)
    step = model.i_ref(TT, 27, 1.8, 17) - model.i_ref(TT, 27, 1.8, 15)
    assert step / model.i_ref(TT, 27, 1.8, 16) == pytest.approx(2 / 48, rel=0.01)
    assert model.i_ref(TT, 27, 2.0, 16) > model.i_ref(TT, 27, 1.6, 16)


def test_equations_at_t0_give_the_prefactors():
    assert model.i_ptc(TT, 27) == pytest.approx(TT.i_p0)
    assert model.i_ntc(TT, 27) == pytest.approx(TT.i_n0)


def test_code_outside_range_fails():
    with pytest.raises(ModelError):
        model.i_ref(TT, 27, 1.8, 32)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("m_p, m_n", [(1.5, 1.9), (1.9, 1.5)])
def test_fit_recovers_two_different_mobility_exponents(m_p, m_n):
    truth = made_up(m_p, m_n)
    fitted = model.fit(curves_of(truth))
    for field in ("i_p0", "m_p", "i_n0", "m_n", "vth0", "kappa", "a", "b", "lam"):
        assert getattr(fitted, field) == pytest.approx(getattr(truth, field), rel=1e-6), field
    assert fitted.e_code == pytest.approx(truth.e_code, abs=1e-9)


def test_ntc_curve_made_with_the_ptc_exponent_fits_back_to_it():
    truth = made_up(1.5, 1.9)
    curves = curves_of(truth)
    temps, iref, iptc, intc, vgate = curves["temp"]

    # An NTC curve made with m_P must fit back to m_P, not to m_N
    shared = truth._replace(m_n=truth.m_p)
    curves["temp"] = (temps, iref, iptc, [model.i_ntc(shared, t) for t in temps], vgate)
    assert model.fit(curves).m_n == pytest.approx(1.5, rel=1e-6)


def test_trim_step_known_answer():
    irefs = [(32 + code) / 48 * 100e-9 for code in trim.CODES]
    e_code, step_pct = model.fit_codes(irefs, [100e-9 / 3] * 32)
    assert step_pct == pytest.approx(100 / 48)
    assert max(abs(e) for e in e_code) < 1e-12


def test_lambda_known_answer():
    assert model.fit_supply([1.6, 1.8, 2.0], [99e-9, 100e-9, 101e-9]) == pytest.approx(0.05)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-9])
def test_fit_garbled_curve_fails(bad):
    curves = curves_of(made_up())
    temps, iref, iptc, intc, vgate = curves["temp"]
    curves["temp"] = (temps, iref, iptc[:3] + [bad] + iptc[4:], intc, vgate)
    with pytest.raises(ModelError):
        model.fit(curves)


def test_fit_short_curve_fails():
    curves = curves_of(made_up())
    curves["code"] = (curves["code"][0][:31], curves["code"][1][:31])
    with pytest.raises(ModelError):
        model.fit(curves)


# ----------------------------------------------------------------------------
# Worst cases and spreads
# ----------------------------------------------------------------------------

def test_drift_is_peak_to_peak_in_either_order():
    assert model.drift_pct([99.0, 101.0, 100.0]) == pytest.approx(2.0)
    assert model.drift_pct([100.0, 101.0, 99.0]) == pytest.approx(2.0)


def outcome(error, code=15):
    return model.Outcome(100.0, code, error, 0.3, abs(error) <= model.LIMIT_PCT)


def test_worst_error_keeps_its_sign_in_either_order():
    low, high = outcome(-2.5), outcome(1.0)
    assert model.worst_error([low, high]) == -2.5
    assert model.worst_error([high, low]) == -2.5
    assert model.worst_error([outcome(2.9), outcome(-0.5)]) == 2.9


def test_yield_counts_parts_within_the_limit_in_either_order():
    parts = [outcome(0.5), outcome(3.5), outcome(-3.2), outcome(2.9)]
    assert model.yield_pct(parts) == 50.0
    assert model.yield_pct(reversed(parts)) == 50.0


def test_stopped_part_fails_and_is_counted():
    stopped = model.trimmed(TT._replace(i_p0=TT.i_p0 * 20))
    assert not stopped.passed and stopped.code == -1
    assert model.stopped([stopped, outcome(0.0)]) == 1
    assert model.worst_error([stopped, outcome(1.0)]) == 1.0


def test_no_samples_fail():
    with pytest.raises(ModelError):
        model.yield_pct([])
    with pytest.raises(ModelError):
        model.worst_error([])


def test_unit_sigma_known_answer():
    unit = matched.Device("X", "D", "ISUM", "VSS", "sky130_fd_pr__nfet_01v8", 2.5, 10)
    assert model.sigma_vth([unit]) == pytest.approx(3.356e-3 / 5)
    small = unit._replace(w=0.42, l=1)
    assert model.sigma_vth([small]) / model.sigma_vth([unit]) == pytest.approx(math.sqrt(25 / 0.42))


def test_unknown_device_type_fails():
    unit = matched.Device("X", "D", "G", "VSS", "sky130_fd_pr__nfet_nokit", 1, 1)
    with pytest.raises(ModelError):
        model.sigma_vth([unit])


# ----------------------------------------------------------------------------
# Samples on the schematic's groups
# ----------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT_SLOPE = 24.9

# Shifted operating points of the model bench at tt on the extracted core
SHIFT_LOG = """\
shift base 0 1.01081E-07 7.62624E-08 7.18256E-08 2.74499E-08 6.18589E-09 end
shift ptc_m1 0.002 1.06413E-07 8.12139E-08 7.18256E-08 2.92257E-08 6.18589E-09 end
shift ptc_m3 0.002 9.58483E-08 7.14152E-08 7.18256E-08 2.57072E-08 6.18589E-09 end
shift ptc_p1 0.002 8.73373E-08 6.3541E-08 7.18256E-08 2.28728E-08 6.18589E-09 end
shift ptc_p2 0.002 1.05094E-07 8.28463E-08 7.18256E-08 2.87864E-08 6.18589E-09 end
shift ptc_copy 0.002 1.04031E-07 7.62624E-08 7.18256E-08 2.84316E-08 6.18589E-09 end
shift ptc_feed 0.002 1.08624E-07 8.32577E-08 7.18256E-08 2.9962E-08 6.18589E-09 end
shift ptc_mr 0.002 9.7087E-08 7.25621E-08 7.18256E-08 2.61197E-08 6.18589E-09 end
shift ptc_mb 0.002 1.04883E-07 7.9787E-08 7.18256E-08 2.87161E-08 6.18589E-09 end
shift ntc_m1 0.002 1.01638E-07 7.62624E-08 7.39914E-08 2.74499E-08 6.37127E-09 end
shift ntc_m3 0.002 1.00522E-07 7.62624E-08 6.96692E-08 2.74499E-08 5.99989E-09 end
shift ntc_p1 0.002 9.98306E-08 7.62624E-08 6.70041E-08 2.74499E-08 5.76964E-09 end
shift ntc_p2 0.002 1.01501E-07 7.62624E-08 7.60885E-08 2.74499E-08 6.32548E-09 end
shift ntc_copy 0.002 1.0175E-07 7.62624E-08 7.18256E-08 2.74499E-08 6.40856E-09 end
shift ntc_feed 0.002 1.01293E-07 7.62624E-08 7.26457E-08 2.74499E-08 6.25655E-09 end
shift ntc_mr 0.002 1.0099E-07 7.62624E-08 7.14717E-08 2.74499E-08 6.15538E-09 end
shift ntc_mb 0.002 1.01155E-07 7.62624E-08 7.21104E-08 2.74499E-08 6.21043E-09 end
shift ntc_mb_low 0.002 1.01165E-07 7.62624E-08 7.21485E-08 2.74499E-08 6.21372E-09 end
"""
LABELS = [line.split()[1] for line in SHIFT_LOG.splitlines()]


def tt_sensitivities():
    rows = model_bench.read_shifts(SHIFT_LOG, LABELS)
    base = rows.pop("base")
    return model_bench.sensitivities(base, rows)


def schematic_groups(unit="w=2.5 l=10"):
    text = "\n".join(open(os.path.join(ROOT, "macro", name + ".spice")).read()
                     for name in ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim"))
    return matched.read(text.replace("w=2.5 l=10", unit))


def test_sensitivity_known_answer():
    sensitivity = tt_sensitivities()
    assert sensitivity[("PTC", "m1")].iptc == pytest.approx(math.log(8.12139 / 7.62624) / 0.002)
    assert sensitivity[("PTC", "p1")].iptc < 0 < sensitivity[("PTC", "p2")].iptc
    assert sensitivity[("NTC", "copy")].copy_ntc > 0 and sensitivity[("NTC", "copy")].intc == 0
    assert len(sensitivity) == 17


def test_yield_is_high_at_design_size_and_falls_with_small_units():
    found, shifts = schematic_groups(), tt_sensitivities()
    good = model.yield_pct(model.population(TT, model.spread(found), shifts, UNIT_SLOPE, found, count=300))
    small = schematic_groups("w=0.42 l=1")
    bad = model.yield_pct(model.population(TT, model.spread(small), shifts, UNIT_SLOPE, small, count=300))
    assert good >= 99.0
    assert bad < 99.0


def test_untrimmed_spread_follows_the_sensitivities():
    found, shifts = schematic_groups(), tt_sensitivities()
    parts = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, found, count=300)
    mean, sigma = model.mean_sigma(part.reading_na for part in parts)
    assert 3.0 < sigma / mean * 100 < 6.0
    halved = {key: model.Sensitivity(*(value / 2 for value in row)) for key, row in shifts.items()}
    parts = model.population(TT, model.spread(found), halved, UNIT_SLOPE, found, count=300)
    mean, smaller = model.mean_sigma(part.reading_na for part in parts)
    assert smaller < 0.7 * sigma


def test_missing_sensitivity_fails():
    found, shifts = schematic_groups(), tt_sensitivities()
    del shifts[("NTC", "mb_low")]
    with pytest.raises(ModelError):
        model.population(TT, model.spread(found), shifts, UNIT_SLOPE, found, count=5)


def test_samples_repeat_with_the_seed():
    found, shifts = schematic_groups(), tt_sensitivities()
    first = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, found, count=20)
    again = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, found, count=20)
    assert first == again
    assert len({part.reading_na for part in first}) == 20


def test_nominal_units_give_no_step_error():
    found = schematic_groups()
    units = model.nominal_units(found)
    for code in trim.CODES:
        assert model.unit_ratio(units, code) == pytest.approx((32 + code) / 16)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_shot_noise_of_100_na():
    assert model.shot_noise(100e-9) * 1e12 == pytest.approx(0.179, abs=0.001)


def test_integrated_flat_and_flicker_noise():
    freqs = [0.01 * 10 ** (k / 10) for k in range(60)]
    flat = [2e-12] * len(freqs)
    assert model.integrated(freqs, flat, 0.1, 10) == pytest.approx(2e-12 * math.sqrt(9.9), rel=1e-6)
    flicker = [math.sqrt(1e-24 / f) for f in freqs]
    assert model.integrated(freqs, flicker, 0.1, 10) == pytest.approx(math.sqrt(1e-24 * math.log(100)),
                                                                     rel=1e-6)


def test_density_outside_the_analysis_fails():
    with pytest.raises(ModelError):
        model.density_at([1, 10, 100], [1e-12] * 3, 1000)


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_missing_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(deck.BenchError):
        deck.read_columns("temp", ("iref", "iptc", "intc", "vgate"), model.DRIFT_TEMPS)


def test_garbled_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "supply.dat").write_text(" 1.6 1e-7 1.6 7e-8\n 1.7 1e-7 1.7 x\n")
    with pytest.raises(deck.BenchError):
        deck.read_columns("supply", ("iref", "iptc"), None)


def test_sweep_with_wrong_points_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "slopes.dat").write_text(" 1 0.5\n 1.01 0.51\n")
    with pytest.raises(deck.BenchError):
        deck.read_columns("slopes", ("unit",), (1, 1.02))


def test_dead_loop_in_a_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "code.dat").write_text(" 0 1e-7 0 7e-8 0 1e-12\n 1 1e-7 1 7e-8 1 1e-12\n")
    with pytest.raises(deck.BenchError):
        deck.read_columns("code", ("iref", "iptc", "intc"), (0, 1))


def test_shift_lines_missing_garbled_or_unshifted_fail():
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(SHIFT_LOG, LABELS + ["ntc_extra"])
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(SHIFT_LOG.replace("7.14152E-08", "x"), LABELS)
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(SHIFT_LOG.replace("ptc_m3 0.002", "ptc_m3 0"), LABELS)
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(SHIFT_LOG.replace("6.18589E-09 end\nshift ptc_m1", "6.18589E-09\nshift ptc_m1"),
                                LABELS)


def test_noise_figures_known_answer():
    freqs = [0.1 * 10 ** (k / 10) for k in range(61)]
    density = [1e-12] * len(freqs)
    figures = model_bench.noise_figures(freqs, density, 100e-9)
    assert figures["noise_1khz_pa"] == pytest.approx(1.0)
    assert figures["noise_0p1_10hz_pa_rms"] == pytest.approx(math.sqrt(9.9))
    assert figures["shot_noise_pa"] == pytest.approx(0.179, abs=0.001)
