# ----------------------------------------------------------------------------
# test_model.py    tests of the error and noise model
# ----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import pytest

from tumref import deck, model, trim
from tumref import groups as matched
from tumref import model_bench
from tumref.model import Model, ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNTS = {"diode": 16, "fixed": 32, "bit4": 16, "bit3": 8, "bit2": 4, "bit1": 2, "bit0": 1}
IREF_TYPICAL = (95.0, 105.0)

# Fitted at tt on the extracted core (model bench, make model CORNER=tt)
TT = Model(i_p0=76.3778e-9, m_p=1.63984, i_n0=71.9918e-9, m_n=1.53752, vth0=0.670416, kappa=905.437e-6,
           a0=0.359702, alpha_a=-157.333e-6, b0=0.0857686, alpha_b=-748.422e-6, gain=1.00374,
           fixed=32.0, diode=16.0, weights=(0.993806, 1.98751, 3.97492, 7.94965, 15.8986), lam=0.00368463)


def made_up(m_p=1.5, m_n=1.9, fixed=32.0):
    return Model(i_p0=70e-9, m_p=m_p, i_n0=80e-9, m_n=m_n, vth0=0.7, kappa=1.0e-3, a0=0.35, alpha_a=-2e-4,
                 b0=0.09, alpha_b=-8e-4, gain=1.004, fixed=fixed, diode=16.0,
                 weights=(1.005, 1.99, 4.0, 8.03, 15.95), lam=0.004)


def curves_of(truth):
    """Bench curves made by the model's own equations."""
    temps = list(model.DRIFT_TEMPS)
    iptc = [model.i_ptc(truth, t) for t in temps]
    intc = [model.i_ntc(truth, t) for t in temps]
    copies = ([model.weight_a(truth, t) * i for t, i in zip(temps, iptc)],
              [model.weight_b(truth, t) * i for t, i in zip(temps, intc)])
    isum = model.i_sum(truth, 27)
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
    isum_na = 0.359702 * 76.3778 + 0.0857686 * 71.9918
    assert IREF_TYPICAL[0] <= iref_na <= IREF_TYPICAL[1]
    assert iref_na == pytest.approx(1.00374 * (32 + 15.8986) / 16 * isum_na, rel=1e-9)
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
    assert model.weight_a(TT, 27) == pytest.approx(TT.a0)
    assert model.weight_b(TT, 37) == pytest.approx(TT.b0 * (1 - 748.422e-6 * 10))


def test_bits_add_their_own_weights():
    bare = TT._replace(gain=1.0, weights=(1.0, 2.0, 4.0, 8.0, 16.0))
    assert model.mirror_ratio(bare, 0) == pytest.approx(2.0)
    assert model.mirror_ratio(bare, 1) == pytest.approx(33 / 16)
    assert model.mirror_ratio(bare, 16) == pytest.approx(3.0)
    assert model.mirror_ratio(bare._replace(weights=(1.5, 2.0, 4.0, 8.0, 16.0)), 1) == pytest.approx(33.5 / 16)


def test_code_outside_range_fails():
    with pytest.raises(ModelError):
        model.i_ref(TT, 27, 1.8, 32)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("m_p, m_n", [(1.5, 1.9), (1.9, 1.5)])
def test_fit_recovers_every_parameter(m_p, m_n):
    truth = made_up(m_p, m_n)
    fitted = model.fit(curves_of(truth), COUNTS)
    for field in Model._fields:
        if field != "weights":
            assert getattr(fitted, field) == pytest.approx(getattr(truth, field), rel=1e-6), field
    assert fitted.weights == pytest.approx(truth.weights, rel=1e-6)


def test_ntc_curve_made_with_the_ptc_exponent_fits_back_to_it():
    truth = made_up(1.5, 1.9)
    curves = curves_of(truth)
    temps, iref, iptc, intc, vgate = curves["temp"]

    # An NTC curve made with m_P must fit back to m_P, not to m_N
    shared = truth._replace(m_n=truth.m_p)
    curves["temp"] = (temps, iref, iptc, [model.i_ntc(shared, t) for t in temps], vgate)
    curves["copies"] = (curves["copies"][0], [model.weight_b(truth, t) * model.i_ntc(shared, t) for t in temps])
    assert model.fit(curves, COUNTS).m_n == pytest.approx(1.5, rel=1e-6)


def test_copy_weights_come_from_the_copies_not_from_i_sum():
    truth = made_up()
    curves = curves_of(truth)
    temps, iref, iptc, intc, vgate = curves["temp"]

    # I_REF over temperature says nothing about a and b
    curves["temp"] = (temps, [value * 1.05 for value in iref], iptc, intc, vgate)
    fitted = model.fit(curves, COUNTS)
    assert (fitted.a0, fitted.b0) == pytest.approx((truth.a0, truth.b0), rel=1e-9)
    assert (fitted.alpha_a, fitted.alpha_b) == pytest.approx((-2e-4, -8e-4), rel=1e-6)


def test_code_fit_known_answer():
    irefs = [(32 + code) / 48 * 100e-9 for code in trim.CODES]
    gain, weights = model.fit_codes(irefs, [100e-9 / 3] * 32, COUNTS)
    assert gain == pytest.approx(1.0)
    assert weights == pytest.approx((1, 2, 4, 8, 16))
    assert model.trim_step_pct(irefs) == pytest.approx(100 / 48)


@pytest.mark.parametrize("sign", [1, -1])
def test_bit_correction_stops_at_its_bound(sign):
    truth = TT._replace(gain=1.0, weights=(1.0, 2.0, 4.0 * (1 + sign * 0.05), 8.0, 16.0))
    irefs = [model.mirror_ratio(truth, code) for code in trim.CODES]
    _, weights = model.fit_codes(irefs, [1.0] * 32, COUNTS)
    assert weights[2] == pytest.approx(4.0 * (1 + sign * model.BIT_BOUND))


def test_lambda_known_answer():
    assert model.fit_supply([1.6, 1.8, 2.0], [99e-9, 100e-9, 101e-9]) == pytest.approx(0.05)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-9])
def test_fit_garbled_curve_fails(bad):
    curves = curves_of(made_up())
    temps, iref, iptc, intc, vgate = curves["temp"]
    curves["temp"] = (temps, iref, iptc[:3] + [bad] + iptc[4:], intc, vgate)
    with pytest.raises(ModelError):
        model.fit(curves, COUNTS)


def test_fit_short_curve_fails():
    curves = curves_of(made_up())
    curves["code"] = (curves["code"][0][:31], curves["code"][1][:31])
    with pytest.raises(ModelError):
        model.fit(curves, COUNTS)
    with pytest.raises(ModelError):
        model.fit(curves_of(made_up()), COUNTS, leave=(0, 10, 20, 30, 40, 50))


# ----------------------------------------------------------------------------
# Held-out points and the drift agreement
# ----------------------------------------------------------------------------

def test_model_curves_pass_every_held_out_point():
    truth = made_up()
    partial, errors = model.held_out(curves_of(truth), COUNTS)
    assert len(errors) == 16 + 3
    assert max(abs(error.error_pct) for error in errors) < 1e-6
    model.check_held_out(errors)


@pytest.mark.parametrize("bump, fails", [(1.02, True), (0.98, True), (1.005, False)])
def test_a_bent_70c_point_fails_its_bound(bump, fails):
    curves = curves_of(made_up())
    temps, iref, iptc, intc, vgate = curves["temp"]
    curves["temp"] = (temps, iref, iptc[:-1] + [iptc[-1] * bump], intc, vgate)
    _, errors = model.held_out(curves, COUNTS)
    ptc = next(error for error in errors if error.name == "PTC loop at 70 C")
    assert ptc.error_pct == pytest.approx((1 / bump - 1) * 100, rel=1e-6)
    if fails:
        with pytest.raises(ModelError, match="PTC loop at 70 C"):
            model.check_held_out(errors)
    else:
        model.check_held_out(errors)


def test_shared_mobility_exponent_fails_the_agreement_and_the_held_out_bound():
    curves = curves_of(TT)
    fitted = model.fit(curves, COUNTS)
    transistors = [model.i_ref(TT, t, 1.8, 15) for t in model.DRIFT_TEMPS]
    assert model.drift_error_pp(fitted, 15, transistors) < 1e-6

    wrong = fitted._replace(m_p=fitted.m_n)
    assert model.drift_error_pp(wrong, 15, transistors) > 0.5
    partial, _ = model.held_out(curves, COUNTS)
    with pytest.raises(ModelError, match="PTC loop at 70 C"):
        model.check_held_out(model.held_temps(partial._replace(m_p=partial.m_n), curves))


def test_28_fixed_units_against_32_fail_the_held_out_codes():
    curves = curves_of(TT)
    wrong = dict(COUNTS, fixed=28)
    _, errors = model.held_out(curves, wrong)
    worst = max(abs(error.error_pct) for error in errors if error.name.startswith("code"))
    assert worst > 3.0
    with pytest.raises(ModelError, match="code 1 "):
        model.check_held_out(errors)

    # A free gain with free weights would have absorbed it
    gain, weights = model.fit_codes(*curves["code"], wrong, bound=1.0)
    loose = TT._replace(gain=gain, fixed=28.0, weights=weights)
    assert max(abs(error.error_pct) for error in model.held_codes(loose, *curves["code"])) < 1e-6


def test_no_held_out_error_fails():
    with pytest.raises(ModelError):
        model.check_held_out([])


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

UNIT_SLOPE = 24.9
MID_CODE_LOG = open(os.path.join(ROOT, "tests", "cases", "model_tt", "mid_code.log")).read()


def schematic_groups(unit="w=2.5 l=10"):
    text = "\n".join(open(os.path.join(ROOT, "macro", name + ".spice")).read()
                     for name in ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim"))
    return matched.read(text.replace("w=2.5 l=10", unit))


def shifts_of(found):
    return {model_bench.group_label(*key): sigma for key, sigma in model.spread(found).loops.items()}


def tt_sensitivities():
    shifts = shifts_of(schematic_groups())
    return model_bench.sensitivities(model_bench.read_shifts(MID_CODE_LOG, shifts), shifts)


def test_sensitivity_known_answer():
    sensitivity = tt_sensitivities()
    assert sensitivity[("PTC", "m1")].iptc == pytest.approx(math.log(7.72922 / 7.52373) / (2 * 0.0004195),
                                                            rel=1e-4)
    assert sensitivity[("PTC", "p1")].iptc < 0 < sensitivity[("PTC", "p2")].iptc
    assert sensitivity[("NTC", "copy")].copy_ntc > 0 and sensitivity[("NTC", "copy")].intc == 0
    assert len(sensitivity) == 17


def test_shifts_are_one_sigma_of_each_group():
    found = schematic_groups()
    shifts = shifts_of(found)
    assert shifts["ptc_m1"] == pytest.approx(3.356e-3 / 8)
    assert shifts["ptc_m3"] == pytest.approx(3.356e-3 / math.sqrt(512))
    assert shifts["ntc_p1"] == pytest.approx(5.856e-3 / math.sqrt(matched.area(found["NTC"]["p1"])))


def test_yield_is_high_at_design_size_and_falls_with_small_units():
    found, shifts = schematic_groups(), tt_sensitivities()
    good = model.yield_pct(model.population(TT, model.spread(found), shifts, UNIT_SLOPE, count=300))
    small = schematic_groups("w=0.42 l=1")
    bad = model.yield_pct(model.population(TT, model.spread(small), shifts, UNIT_SLOPE, count=300))
    assert good >= 99.0
    assert bad < 99.0


def test_untrimmed_spread_follows_the_sensitivities():
    found, shifts = schematic_groups(), tt_sensitivities()
    parts = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, count=300)
    mean, sigma = model.mean_sigma(part.reading_na for part in parts)
    assert 3.0 < sigma / mean * 100 < 6.0
    halved = {key: model.Sensitivity(*(value / 2 for value in row)) for key, row in shifts.items()}
    parts = model.population(TT, model.spread(found), halved, UNIT_SLOPE, count=300)
    mean, smaller = model.mean_sigma(part.reading_na for part in parts)
    assert smaller < 0.7 * sigma


def test_missing_sensitivity_fails():
    found, shifts = schematic_groups(), tt_sensitivities()
    del shifts[("NTC", "mb_low")]
    with pytest.raises(ModelError):
        model.population(TT, model.spread(found), shifts, UNIT_SLOPE, count=5)


def test_samples_repeat_with_the_seed():
    found, shifts = schematic_groups(), tt_sensitivities()
    first = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, count=20)
    again = model.population(TT, model.spread(found), shifts, UNIT_SLOPE, count=20)
    assert first == again
    assert len({part.reading_na for part in first}) == 20


def test_unit_mismatch_moves_only_the_mirror():
    found = schematic_groups()
    spread = model.spread(found)
    quiet = model.Spread(loops={key: 0.0 for key in spread.loops}, units=spread.units)
    shifts = {key: model.Sensitivity(0, 0, 0, 0, 0) for key in spread.loops}
    part = model.sample(TT, quiet, shifts, UNIT_SLOPE, model.random.Random(3))
    assert (part.i_p0, part.a0, part.b0) == (TT.i_p0, TT.a0, TT.b0)
    assert part.fixed != TT.fixed and part.diode != TT.diode and part.weights != TT.weights


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def record(vth_shift=0.0):
    return {"reading_na": 101.08,
            "thresholds": {"ptc_m1": 0.526 + vth_shift, "ntc_mr": 0.449 + 2 * vth_shift},
            "sensitivities": {"ptc_m1": {"iref": 26.1}, "ntc_mr": {"iref": -2.0}}}


def test_parameter_file_known_answer(tmp_path, capsys):
    model.save(model.parameter_path("tt", tmp_path), TT, record())
    assert model.main(["model", "--corner", "tt", "27", "1.8", "16"], folder=tmp_path) == 0
    assert capsys.readouterr().out.strip() == "I_REF = 101.107 nA"
    assert model.main(["model", "--corner", "tt", "70", "1.8", "15"], folder=tmp_path) == 0
    assert capsys.readouterr().out.strip() == f"I_REF = {model.i_ref(TT, 70, 1.8, 15) * 1e9:.3f} nA"


@pytest.mark.parametrize("garble", [
    lambda text: text[:40],
    lambda text: text.replace('"gain"', '"gian"'),
    lambda text: text.replace('"lam": 0.00368463', '"lam": "0.0037"'),
    lambda text: text.replace('"lam": 0.00368463', '"lam": NaN'),
    lambda text: text.replace('15.8986', '15.8986, 32'),
    lambda text: text.replace('"i_p0": 7.63778e-08', '"i_p0": -7.63778e-08'),
    lambda text: "[]",
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = model.parameter_path("tt", tmp_path)
    model.save(path, TT, record())
    text = open(path).read()
    changed = garble(text)
    assert changed != text
    open(path, "w").write(changed)
    with pytest.raises(ModelError):
        model.load(path)
    assert model.main(["model", "--corner", "tt", "27", "1.8", "16"], folder=tmp_path) == 1


def test_missing_parameter_file_names_its_command(tmp_path, capsys):
    assert model.main(["model", "--corner", "ss", "27", "1.8", "16"], folder=tmp_path) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "ss.json is missing" in printed.err
    assert "make model CORNER=ss" in printed.err and "make model-corners" in printed.err
    assert model.main(["model", "--across", "tt", "ss"], folder=tmp_path) == 1
    assert "make model CORNER=tt" in capsys.readouterr().err


def test_command_known_answer(tmp_path, capsys):
    simple = Model(i_p0=100e-9, m_p=1.0, i_n0=80e-9, m_n=1.0, vth0=0.7, kappa=1e-3, a0=0.5, alpha_a=1e-3,
                   b0=0.25, alpha_b=0.0, gain=1.0, fixed=32.0, diode=16.0, weights=(1.0, 2.0, 4.0, 8.0, 16.0),
                   lam=0.1)
    model.save(model.parameter_path("tt", tmp_path), simple, record())

    # Code 5 at T0: (32 + 1 + 4)/16 (0.5 100 + 0.25 80) nA, 1% up at 1.9 V
    assert model.main(["model", "--corner", "tt", "27", "1.9", "5"], folder=tmp_path) == 0
    assert capsys.readouterr().out == "I_REF = 163.494 nA\n"

    # Mid code at 70 C: I_PTC in proportion to T, a up 4.3%, the NTC overdrive down from 0.39985 V to 0.35685 V
    assert model.main(["model", "--corner", "tt", "70", "1.8", "16"], folder=tmp_path) == 0
    printed = capsys.readouterr().out
    expected = 3 * (0.5 * 1.043 * 100 * 343.15 / 300.15 + 0.25 * 80 * 0.35685 / 0.39985)
    assert printed.startswith("I_REF = ") and printed.endswith(" nA\n")
    assert float(printed.split()[2]) == pytest.approx(expected, abs=0.002)


def model_command(*arguments):
    return subprocess.run([sys.executable, "-m", "tumref.model", "--corner", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, words", [
    (("tt", "nan", "1.8", "16"),       "temperature 'nan' is not a plain ASCII decimal number from 0 C to 70 C"),
    (("tt", "inf", "1.8", "16"),       "temperature 'inf' is not a plain ASCII decimal number"),
    (("tt", "-300", "1.8", "16"),      "temperature -300 C is outside 0 C to 70 C"),
    (("tt", "70.01", "1.8", "16"),     "temperature 70.01 C is outside 0 C to 70 C"),
    (("tt", "-0.5", "1.8", "16"),      "temperature -0.5 C is outside"),
    (("tt", "1e999", "1.8", "16"),     "temperature 1e999 C is outside"),
    (("tt", "2\u2087", "1.8", "16"),   "not a plain ASCII decimal number"),
    (("tt", "\uff12\uff17", "1.8", "16"), "not a plain ASCII decimal number"),
    (("tt", "2_7", "1.8", "16"),       "not a plain ASCII decimal number"),
    (("tt", "27", "1e9", "16"),        "supply 1e9 V is outside 1.6 V to 2.0 V"),
    (("tt", "27", "1.59", "16"),       "supply 1.59 V is outside 1.6 V to 2.0 V"),
    (("tt", "27", "2.01", "16"),       "supply 2.01 V is outside"),
    (("tt", "27", "-nan", "16"),       "supply '-nan' is not a plain ASCII decimal number from 1.6 V to 2.0 V"),
    (("tt", "27", "1.8", "16.5"),      "code '16.5' is not an integer from 0 to 31"),
    (("tt", "27", "1.8", "1e1"),       "code '1e1' is not an integer from 0 to 31"),
    (("tt", "27", "1.8", "0x10"),      "code '0x10' is not an integer from 0 to 31"),
    (("tt", "27", "1.8", "\uff11\uff16"), "not an integer from 0 to 31"),
    (("tt", "27", "1.8", "-1"),        "code -1 is outside 0 to 31"),
    (("tt", "27", "1.8", "32"),        "code 32 is outside 0 to 31"),
    (("TT", "27", "1.8", "16"),        "corner 'TT' is unknown, the corners are tt, ss, ff"),
    (("sf", "27", "1.8", "16"),        "corner 'sf' is unknown, the corners are tt, ss, ff"),
])
def test_command_refuses_bad_input(arguments, words):
    result = model_command(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("model: ") and words in result.stderr
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("arguments", [("tt", "0", "1.6", "0"), ("tt", "70", "2.0", "31"),
                                       ("ff", " 27 ", "1.8", "+16")])
def test_edges_pass_the_checks(tmp_path, capsys, arguments):
    for corner in model.CORNERS:
        model.save(model.parameter_path(corner, tmp_path), TT, record())
    assert model.main(["model", "--corner", *arguments], folder=tmp_path) == 0
    assert capsys.readouterr().out.startswith("I_REF = ")


def test_prediction_moves_with_each_group_threshold(tmp_path):
    model.save(model.parameter_path("tt", tmp_path), TT, record())
    model.save(model.parameter_path("ss", tmp_path), TT, record(0.010))
    lines = model.across(["tt", "ss"], tmp_path)
    mid = model.i_ref(TT, 27, 1.8, 16) * 1e9
    predicted = mid * math.exp(26.1 * 0.010 - 2.0 * 0.020)
    assert f"predicted from the tt fit {predicted:.2f} nA" in lines[1]
    assert "ntc_mr" in lines[2] and "+20.00 mV" in lines[2]
    assert "ptc_m1" in lines[3] and "+10.00 mV" in lines[3]

    # Lower thresholds raise the current
    model.save(model.parameter_path("ff", tmp_path), TT, record(-0.010))
    assert f"{mid * math.exp(-26.1 * 0.010 + 2.0 * 0.020):.2f} nA" in model.across(["tt", "ff"], tmp_path)[1]


def test_prediction_with_other_groups_fails(tmp_path):
    model.save(model.parameter_path("tt", tmp_path), TT, record())
    other = record(0.01)
    del other["thresholds"]["ntc_mr"]
    model.save(model.parameter_path("ss", tmp_path), TT, other)
    with pytest.raises(ModelError):
        model.across(["tt", "ss"], tmp_path)


def test_saved_file_reads_back_exactly(tmp_path):
    path = model.parameter_path("ff", tmp_path)
    model.save(path, TT, record())
    loaded, extra = model.load(path)
    assert loaded == TT
    assert extra["thresholds"] == json.loads(json.dumps(record()["thresholds"]))


# ----------------------------------------------------------------------------
# Noise and supply rejection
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


def test_noise_figures_known_answer():
    freqs = [0.1 * 10 ** (k / 10) for k in range(61)]
    density = [1e-12] * len(freqs)
    figures = model_bench.noise_figures(freqs, density, 100e-9)
    assert figures["noise_1khz_pa"] == pytest.approx(1.0)
    assert figures["noise_0p1_10hz_pa_rms"] == pytest.approx(math.sqrt(9.9))
    assert figures["shot_noise_pa"] == pytest.approx(0.179, abs=0.001)


def test_psrr_figures_known_answer():
    freqs = [10 ** (k / 10) for k in range(51)]
    gain = [0.36e-9 * math.sqrt(1 + (f / 100.0) ** 2) for f in freqs]
    figures = model_bench.psrr_figures(freqs, gain)
    assert figures["psrr_1hz_na_per_v"] == pytest.approx(0.36, rel=1e-3)
    assert figures["psrr_1khz_na_per_v"] == pytest.approx(0.36 * math.sqrt(101), rel=1e-3)
    assert figures["psrr_100khz_na_per_v"] == pytest.approx(360, rel=1e-3)
    assert (figures["psrr_peak_na_per_v"], figures["psrr_peak_hz"]) == pytest.approx((360, 100e3), rel=1e-3)
    bump = [0.36e-9 * (3 if 900 < f < 1100 else 1) for f in freqs]
    assert model_bench.psrr_figures(freqs, bump)["psrr_peak_hz"] == pytest.approx(1000)
    assert model_bench.psrr_figures(freqs[::-1], bump[::-1])["psrr_peak_hz"] == pytest.approx(1000)
    with pytest.raises(deck.BenchError):
        model_bench.psrr_figures(freqs[:40], gain[:40])
    with pytest.raises(deck.BenchError):
        model_bench.psrr_figures(freqs, gain[:20] + [0.0] + gain[21:])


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


def test_shift_lines_missing_garbled_unshifted_or_repeated_fail():
    shifts = shifts_of(schematic_groups())
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG, dict(shifts, ntc_extra=1e-3))
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG.replace("7.58993E-08", "x"), shifts)
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG.replace("ptc_m3 down -0.000148316", "ptc_m3 down 0"), shifts)
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG.replace("ptc_m3 down -0.000148316", "ptc_m3 down 0.000148316"),
                                shifts)
    line = next(line for line in MID_CODE_LOG.splitlines() if line.startswith("shift ptc_m1 up"))
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG + line + "\n", shifts)
    with pytest.raises(deck.BenchError):
        model_bench.read_shifts(MID_CODE_LOG.replace(line, line[:-4]), shifts)


def test_thresholds_known_missing_or_garbled():
    labels = list(shifts_of(schematic_groups()))
    thresholds = model_bench.read_thresholds(MID_CODE_LOG, labels)
    assert thresholds["ptc_m1"] == pytest.approx(0.526119)
    assert thresholds["ntc_mb_low"] == pytest.approx(0.426043)
    assert thresholds["ntc_mr"] < thresholds["ptc_mr"]
    with pytest.raises(deck.BenchError):
        model_bench.read_thresholds(MID_CODE_LOG.replace("vth ntc_mr", "vth ntc_mx"), labels)
    with pytest.raises(deck.BenchError):
        model_bench.read_thresholds(MID_CODE_LOG.replace("0.426043", "nan"), labels)
    with pytest.raises(deck.BenchError):
        model_bench.read_thresholds(MID_CODE_LOG.replace("vth ptc_m1 0.526119 end", ""), labels)


def test_bench_with_a_held_out_point_beyond_its_bound_prints_it_and_gives_no_figure(tmp_path, monkeypatch,
                                                                                   capsys):
    from tumref import benches
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(open(os.path.join(ROOT, "macro", name + ".spice")).read()
                                 for name in ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27C_1v80")
    monkeypatch.setattr(model, "PARAMETERS", str(tmp_path / "model"))

    curves = curves_of(TT)
    temps, iref, iptc, intc, vgate = curves["temp"]
    curves["temp"] = (temps, iref[:-1] + [iref[-1] * 1.02], iptc, intc, vgate)

    def mid_code_run(found, groups_, gate, copies, shifts):
        return (iref[3], iptc[3], intc[3]), curves, {}, {}

    def never(*args):
        raise AssertionError("the bench went on past a failed held-out point")

    monkeypatch.setattr(model_bench, "mid_code_run", mid_code_run)
    monkeypatch.setattr(model_bench, "code_run", never)
    assert benches.main(["benches", "model"]) == 1
    printed = capsys.readouterr()
    assert "held out I_REF at 70 C" in printed.out and "FAILED" in printed.out
    assert "trim_yield_pct" not in printed.out and "I_REF at 70 C" in printed.err
    assert not (tmp_path / "model").exists()


def test_pfet_threshold_reads_in_the_sense_of_delvto():
    found = schematic_groups()
    text = "\n".join(open(os.path.join(ROOT, "macro", name + ".spice")).read()
                     for name in ("tumref_core", "tumref_ptc", "tumref_ntc", "tumref_trim"))
    subcircuits = deck.subcircuits(text)
    pfet = model_bench.threshold_lines(subcircuits, "ptc_p1", found["PTC"]["p1"])[0]
    nfet = model_bench.threshold_lines(subcircuits, "ptc_m1", found["PTC"]["m1"])[0]
    assert pfet.startswith("let vth = -@m.xdut.xcore.xptc.") and pfet.endswith("msky130_fd_pr__pfet_01v8[vth]")
    assert nfet.startswith("let vth = @m.xdut.xcore.xptc.") and nfet.endswith("msky130_fd_pr__nfet_01v8[vth]")
