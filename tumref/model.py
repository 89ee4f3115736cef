# ----------------------------------------------------------------------------
# model.py    error and noise model of the reference
# ----------------------------------------------------------------------------
"""I_REF as the sum of two loop currents, fitted to block simulations.

    I_PTC(T)          = I_P0 (T/T0)^(2 - m_P)
    I_NTC(T)          = I_N0 (T/T0)^(1 - m_N) (V_TH0 - kappa T) / (V_TH0 - kappa T0)
    a(T)              = a0 (1 + alpha_a (T - T0))
    b(T)              = b0 (1 + alpha_b (T - T0))
    I_SUM(T)          = a(T) I_PTC(T) + b(T) I_NTC(T)
    I_REF(T, V, code) = G (N + sum of w_k bit_k) / D I_SUM(T) (1 + lambda (V - 1.8))

N and D are the fixed and sum diode unit counts of the trim netlist, and
each w_k lies within BIT_BOUND of its group's unit count. The mismatch of
every matched group is drawn from the kit's coefficients and the group's
gate area, and moves the parameters that the group sets.
"""

import itertools
import json
import math
import os
import random
import re
import string
import sys
from typing import NamedTuple

from tumref import groups as matched
from tumref import measure, trim

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

KELVIN       = 273.15
T0           = KELVIN + 27.0
V0           = 1.8
CHARGE       = 1.602176634e-19
TEST_TEMP    = 27.0
TEST_VDD     = 1.8
DRIFT_TEMPS  = (0, 10, 20, 30, 40, 50, 60, 70)
HELD_TEMP    = 70
LIMIT_PCT    = 3.0
SAMPLES      = 1000
SEED         = 1
TRIM_GROUPS  = ("diode", "fixed", "bit4", "bit3", "bit2", "bit1", "bit0")
BITS         = range(5)
CORNERS      = ("tt", "ss", "ff")
TEMP_RANGE   = (0, 70)
VDD_RANGE    = (1.6, 2.0)
INTEGER      = re.compile(r"[+-]?[0-9]+")
ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS   = os.path.join(ROOT, "build", "model")

# Each bit's weight may leave its unit count only by the switch drop and the
# output node's shift between codes (0.2% in the accuracy budget), so the
# bound is 1%. One fixed unit more or less would need 3.1% (1/32) on every
# bit, which the bound refuses, so a wrong unit count shows in the odd codes.
BIT_BOUND = 0.01

# Held-out bounds (%). A held-out code may miss by a quarter of the 2.08%
# trim step. A loop equation or I_REF may miss 70 C by the 1.0% that the
# drift budget gives to curvature, while a mobility exponent 0.1 off moves
# the loop's current at 70 C by 1.3%.
HELD_CODE_PCT = 0.5
HELD_TEMP_PCT = 1.0

# Threshold mismatch coefficients of the kit (V um)
MISMATCH = {
    "sky130_fd_pr__nfet_01v8":     3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8":     5.856e-3,
}


class ModelError(ValueError):
    """Inputs from which the model cannot be fitted or evaluated."""


class Model(NamedTuple):
    i_p0:    float         # A at T0
    m_p:     float
    i_n0:    float         # A at T0
    m_n:     float
    vth0:    float         # V
    kappa:   float         # V/K
    a0:      float
    alpha_a: float         # 1/K
    b0:      float
    alpha_b: float         # 1/K
    gain:    float
    fixed:   float         # units
    diode:   float         # units
    weights: tuple         # units of bits 0 to 4
    lam:     float         # 1/V


class Sensitivity(NamedTuple):
    """d ln(current)/d V_TH (1/V) of one matched group, from the bench's shifted operating points."""
    iref:     float
    iptc:     float
    intc:     float
    copy_ptc: float
    copy_ntc: float


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def kelvin(temp_c):
    return KELVIN + temp_c


def i_ptc(model, temp_c):
    return model.i_p0 * (kelvin(temp_c) / T0) ** (2 - model.m_p)


def i_ntc(model, temp_c):
    t = kelvin(temp_c)
    return (model.i_n0 * (t / T0) ** (1 - model.m_n)
            * (model.vth0 - model.kappa * t) / (model.vth0 - model.kappa * T0))


def weight_a(model, temp_c):
    return model.a0 * (1 + model.alpha_a * (kelvin(temp_c) - T0))


def weight_b(model, temp_c):
    return model.b0 * (1 + model.alpha_b * (kelvin(temp_c) - T0))


def i_sum(model, temp_c):
    return weight_a(model, temp_c) * i_ptc(model, temp_c) + weight_b(model, temp_c) * i_ntc(model, temp_c)


def bits(code):
    return [code >> bit & 1 for bit in BITS]


def mirror_ratio(model, code):
    """I_REF over I_SUM at a code."""
    if code not in trim.CODES:
        raise ModelError(f"code {code!r} is outside {trim.CODES.start} to {trim.CODES.stop - 1}")
    units = model.fixed + sum(weight * bit for weight, bit in zip(model.weights, bits(code)))
    return model.gain * units / model.diode


def i_ref(model, temp_c, vdd, code):
    return mirror_ratio(model, code) * i_sum(model, temp_c) * (1 + model.lam * (vdd - V0))


def drift_pct(currents):
    """Peak to peak over the mean, in percent, as the drift bench measures it."""
    currents = list(currents)
    if len(currents) < 2:
        raise ModelError("a drift needs two currents or more")
    try:
        return measure.spread_pct(currents, sum(currents) / len(currents))
    except measure.MeasurementError as error:
        raise ModelError(str(error))


def model_drift_pct(model, code, temps=DRIFT_TEMPS):
    return drift_pct(i_ref(model, temp, TEST_VDD, code) for temp in temps)


def drift_error_pp(model, code, transistor_currents):
    """Model drift less the transistors' drift at one code, absolute."""
    return abs(model_drift_pct(model, code) - drift_pct(transistor_currents))


# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for col in range(size):
        pivot = max(range(col, size), key=lambda index: abs(rows[index][col]))
        if abs(rows[pivot][col]) <= 1e-12 * scale:
            raise ModelError("the fit's equations are singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for index in range(col + 1, size):
            factor = rows[index][col] / rows[col][col]
            rows[index] = [a - factor * b for a, b in zip(rows[index], rows[col])]
    result = [0.0] * size
    for col in reversed(range(size)):
        result[col] = (rows[col][size] - sum(rows[col][k] * result[k]
                                             for k in range(col + 1, size))) / rows[col][col]
    return result


def least_squares(columns, ys):
    """Coefficients and residual sum of squares of ys against the columns."""
    matrix = [[sum(a * b for a, b in zip(first, second)) for second in columns] for first in columns]
    vector = [sum(a * y for a, y in zip(column, ys)) for column in columns]
    coefficients = solve(matrix, vector)
    residual = sum((y - sum(c * column[index] for c, column in zip(coefficients, columns))) ** 2
                   for index, y in enumerate(ys))
    return coefficients, residual


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{what} holds a value that is not finite")
    return values


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    xs, ys = finite(xs, "abscissa"), finite(ys, "ordinate")
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError(f"a line needs two points or more, not {len(xs)} and {len(ys)}")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def logs(values, what):
    values = finite(values, what)
    if not all(value > 0 for value in values):
        raise ModelError(f"{what} holds a value that is not positive")
    return [math.log(value) for value in values]


def fit_ptc(temps, currents):
    """I_P0 and m_P from the PTC loop's current against temperature."""
    slope, intercept = fit_line(logs([kelvin(t) / T0 for t in temps], "temperature"),
                                logs(currents, "PTC current"))
    return math.exp(intercept), 2 - slope


def fit_gate(temps, volts):
    """V_TH0 and kappa from MB3's gate voltage against temperature.

    MB3 runs in moderate inversion, about 28 mV below its threshold at tt
    and 27 C (operating-point table), so V_TH0 (about 0.67 V against the
    lvt threshold of 0.43 V) is an effective parameter of the moderately
    inverted diode, its gate voltage's line taken to 0 K, and not the
    device's threshold.
    """
    slope, intercept = fit_line([kelvin(t) for t in temps], volts)
    return intercept, -slope


def fit_ntc(temps, currents, vth0, kappa):
    """I_N0 and m_N from the NTC loop's current, with V_TH0 and kappa already fitted."""
    overdrive = [(vth0 - kappa * kelvin(t)) / (vth0 - kappa * T0) for t in temps]
    ys = [y - z for y, z in zip(logs(currents, "NTC current"), logs(overdrive, "NTC overdrive"))]
    slope, intercept = fit_line(logs([kelvin(t) / T0 for t in temps], "temperature"), ys)
    return math.exp(intercept), 1 - slope


def fit_copy(temps, loop, copies):
    """Weight at T0 and its temperature coefficient, from a copy's current over its loop's."""
    loop, copies = finite(loop, "loop current"), finite(copies, "copy current")
    if len(loop) != len(copies) or not all(value > 0 for value in loop + copies):
        raise ModelError("each temperature needs a positive loop and copy current")
    slope, weight = fit_line([kelvin(t) - T0 for t in temps], [c / i for c, i in zip(copies, loop)])
    return weight, slope / weight


def parity(code):
    return bin(code).count("1") % 2


def fit_codes(irefs, isums, counts, bound=BIT_BOUND):
    """Gain and bit weights from the codes of even parity, each weight within bound of its count.

    I_REF/I_SUM = g (N + sum n_k bit_k) + sum d_k bit_k with g = G/D and
    |d_k| <= bound n_k g. Every bit is either free or held at one of its
    bounds, and the best fit that keeps its free bits inside their bounds
    is the constrained optimum, because the problem is convex.
    """
    irefs, isums = finite(irefs, "I_REF against code"), finite(isums, "I_SUM against code")
    if len(irefs) != len(trim.CODES) or len(isums) != len(trim.CODES):
        raise ModelError(f"{len(irefs)} and {len(isums)} codes, {len(trim.CODES)} expected")
    if not all(value > 0 for value in irefs + isums):
        raise ModelError("I_REF and I_SUM must be positive at every code")
    codes = [code for code in trim.CODES if parity(code) == 0]
    ratios = [irefs[code] / isums[code] for code in codes]
    units = [counts[f"bit{bit}"] for bit in BITS]

    best = None
    for states in itertools.product((0, 1, -1), repeat=len(units)):
        base = [counts["fixed"] + sum(n * bit * (1 + state * bound)
                                      for n, bit, state in zip(units, bits(code), states))
                for code in codes]
        free = [bit for bit, state in zip(BITS, states) if state == 0]
        columns = [base] + [[code >> bit & 1 for code in codes] for bit in free]
        coefficients, residual = least_squares(columns, ratios)
        g = coefficients[0]
        if not g > 0:
            continue
        shares = dict(zip(free, (d / (g * units[bit]) for bit, d in zip(free, coefficients[1:]))))
        if any(abs(share) > bound * (1 + 1e-9) for share in shares.values()):
            continue
        if best is None or residual < best[0]:
            corrections = [shares.get(bit, state * bound) for bit, state in zip(BITS, states)]
            best = (residual, g, corrections)
    if best is None:
        raise ModelError("no positive gain fits the codes of even parity")
    _, g, corrections = best
    weights = tuple(n * (1 + c) for n, c in zip(units, corrections))
    return g * counts["diode"], weights


def trim_step_pct(irefs):
    """Mean step over the mid-code current, in percent."""
    irefs = finite(irefs, "I_REF against code")
    slope, _ = fit_line(list(trim.CODES), [value / irefs[trim.MID_CODE] for value in irefs])
    return slope * 100


def fit_supply(vdds, irefs):
    """lambda from I_REF against the supply."""
    slope, intercept = fit_line(vdds, irefs)
    at_v0 = intercept + slope * V0
    if not at_v0 > 0:
        raise ModelError(f"I_REF at {V0} V from the supply fit is {at_v0!r}")
    return slope / at_v0


def fit(curves, counts, leave=()):
    """The model from the bench's curves and the trim netlist's unit counts.

    curves holds 'temp' (temps, iref, iptc, intc, vgate) and 'copies' (each
    loop's current into ISUM) at the mid code and 1.8 V, 'code' (iref and
    isum of every code) at 27 C and 1.8 V, and 'supply' (vdds, iref) at the
    mid code and 27 C. The temperatures in leave are not fitted.
    """
    sweep, _, iptc, intc, vgate = curves["temp"]
    copy_ptc, copy_ntc = curves["copies"]
    kept = [index for index, temp in enumerate(sweep) if temp not in leave]
    if len(kept) < 3:
        raise ModelError(f"{len(kept)} temperatures are left to fit")

    def pick(values):
        values = list(values)
        if len(values) != len(sweep):
            raise ModelError(f"{len(values)} values over {len(sweep)} temperatures")
        return [values[index] for index in kept]

    temps, iptc, intc, vgate = pick(sweep), pick(iptc), pick(intc), pick(vgate)
    copy_ptc, copy_ntc = pick(copy_ptc), pick(copy_ntc)
    i_p0, m_p = fit_ptc(temps, iptc)
    vth0, kappa = fit_gate(temps, vgate)
    i_n0, m_n = fit_ntc(temps, intc, vth0, kappa)
    a0, alpha_a = fit_copy(temps, iptc, copy_ptc)
    b0, alpha_b = fit_copy(temps, intc, copy_ntc)
    gain, weights = fit_codes(*curves["code"], counts)
    lam = fit_supply(*curves["supply"])
    return Model(i_p0, m_p, i_n0, m_n, vth0, kappa, a0, alpha_a, b0, alpha_b,
                 gain, float(counts["fixed"]), float(counts["diode"]), weights, lam)


# ----------------------------------------------------------------------------
# Held-out checks
# ----------------------------------------------------------------------------

class HeldOut(NamedTuple):
    name:      str
    error_pct: float       # model less simulation, over the simulation
    bound_pct: float

    @property
    def passed(self):
        return abs(self.error_pct) <= self.bound_pct


def error_pct(predicted, simulated):
    return (predicted - simulated) / simulated * 100


def held_codes(model, irefs, isums):
    """Error of the mirror ratio at every code of odd parity."""
    return [HeldOut(f"code {code}", error_pct(mirror_ratio(model, code), irefs[code] / isums[code]),
                    HELD_CODE_PCT)
            for code in trim.CODES if parity(code) == 1]


def held_temps(model, curves, temp=HELD_TEMP):
    """Error of each loop current and of the mid-code I_REF at the held-out temperature."""
    temps, iref, iptc, intc, _ = curves["temp"]
    if temp not in temps:
        raise ModelError(f"the sweep holds no {temp} C")
    index = list(temps).index(temp)
    predicted = (i_ptc(model, temp), i_ntc(model, temp), i_ref(model, temp, TEST_VDD, trim.MID_CODE))
    return [HeldOut(f"{name} at {temp} C", error_pct(value, simulated[index]), HELD_TEMP_PCT)
            for name, value, simulated in zip(("PTC loop", "NTC loop", "I_REF"), predicted, (iptc, intc, iref))]


def held_out(curves, counts):
    """The fit without the held-out temperature, and every held-out error."""
    partial = fit(curves, counts, leave=(HELD_TEMP,))
    return partial, held_codes(partial, *curves["code"]) + held_temps(partial, curves)


def check_held_out(errors):
    """Fails with every held-out error that exceeds its bound."""
    errors = list(errors)
    if not errors:
        raise ModelError("no held-out error to check")
    failed = [error for error in errors if not error.passed]
    if failed:
        raise ModelError("held-out errors beyond their bounds: " + ", ".join(
            f"{error.name} {error.error_pct:+.3f}% (bound {error.bound_pct:g}%)" for error in failed))


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def sigma_vth(group):
    """Threshold sigma (V) of a group of one device type over its whole gate area."""
    models = {device.model for device in group}
    if len(models) != 1:
        raise ModelError(f"a matched group must be of one device type, not {sorted(models)}")
    model = models.pop()
    if model not in MISMATCH:
        raise ModelError(f"no mismatch coefficient is known for {model}")
    area = matched.area(group)
    if not area > 0:
        raise ModelError("a matched group has no gate area")
    return MISMATCH[model] / math.sqrt(area)


# Loop groups shifted by the bench; the NTC overdrive groups move V_TH0
LOOP_GROUPS = ("m1", "m3", "p1", "p2", "copy", "feed", "mr", "mb")
OVERDRIVE   = ("mr", "mb", "mb_low")


def loop_group_names(found):
    """(loop, group) of every loop group that a sample shifts."""
    names = [(loop, name) for loop in matched.LOOPS for name in LOOP_GROUPS]
    return names + [("NTC", "mb_low")] if "mb_low" in found["NTC"] else names


class Spread(NamedTuple):
    """Threshold sigma (V) of every loop group over its own area, and of each trim unit."""
    loops: dict            # (loop, group): sigma
    units: dict            # trim group: [sigma of each unit]


def spread(found):
    """Spread of every matched group from the groups read out of a netlist."""
    return Spread(
        loops={(loop, name): sigma_vth(found[loop][name]) for loop, name in loop_group_names(found)},
        units={name: [sigma_vth([device]) for device in found["trim"][name]] for name in TRIM_GROUPS},
    )


def sample(model, spread_, sensitivities, unit_slope, rng):
    """One mismatch sample of the model.

    Every loop group's threshold shift moves both loop currents and both
    copies by its sensitivity. The loop currents scale I_P0 and I_N0, the
    copies over their loops scale a0 and b0, and the NTC overdrive groups
    also shift V_TH0 by the same share of V_TH0 - kappa T0. A trim unit in
    weak inversion carries exp(gm/Id dV_TH) of its nominal current, and each
    trim group's count scales with the mean of its units.
    """
    shift = {"iptc": 0.0, "intc": 0.0, "copy_ptc": 0.0, "copy_ntc": 0.0, "overdrive": 0.0}
    for key, sigma in spread_.loops.items():
        dv = rng.gauss(0, sigma)
        for name in ("iptc", "intc", "copy_ptc", "copy_ntc"):
            shift[name] += getattr(sensitivities[key], name) * dv
        if key[0] == "NTC" and key[1] in OVERDRIVE:
            shift["overdrive"] += sensitivities[key].intc * dv

    scale = {}
    for name, sigmas in spread_.units.items():
        if not sigmas:
            raise ModelError(f"the trim group {name} has no unit")
        scale[name] = sum(math.exp(unit_slope * rng.gauss(0, sigma)) for sigma in sigmas) / len(sigmas)
    return model._replace(
        i_p0=model.i_p0 * math.exp(shift["iptc"]),
        i_n0=model.i_n0 * math.exp(shift["intc"]),
        a0=model.a0 * math.exp(shift["copy_ptc"] - shift["iptc"]),
        b0=model.b0 * math.exp(shift["copy_ntc"] - shift["intc"]),
        vth0=model.vth0 + (model.vth0 - model.kappa * T0) * shift["overdrive"],
        fixed=model.fixed * scale["fixed"],
        diode=model.diode * scale["diode"],
        weights=tuple(weight * scale[f"bit{bit}"] for weight, bit in zip(model.weights, BITS)),
    )


# ----------------------------------------------------------------------------
# Production trim over samples
# ----------------------------------------------------------------------------

class Outcome(NamedTuple):
    reading_na: float
    code:       int        # -1 where the procedure stopped
    error_pct:  float      # after trim at 27 C and 1.8 V
    drift_pct:  float      # 0 C to 70 C at 1.8 V at that code
    passed:     bool


def trimmed(model):
    """The procedure on one part: its reading, code, error and drift."""
    reading_na = i_ref(model, TEST_TEMP, TEST_VDD, trim.MID_CODE) * 1e9
    try:
        choice = trim.choose_code(reading_na)
    except trim.ReadingError:
        return Outcome(reading_na, -1, math.inf, math.inf, False)
    error = error_pct(i_ref(model, TEST_TEMP, TEST_VDD, choice.code) * 1e9, trim.TARGET_NA)
    return Outcome(reading_na, choice.code, error, model_drift_pct(model, choice.code),
                   abs(error) <= LIMIT_PCT)


def population(model, spread_, sensitivities, unit_slope, count=SAMPLES, seed=SEED):
    rng = random.Random(seed)
    missing = set(spread_.loops) - set(sensitivities)
    if missing:
        raise ModelError(f"no sensitivity for {sorted(missing)}")
    return [trimmed(sample(model, spread_, sensitivities, unit_slope, rng)) for _ in range(count)]


def yield_pct(outcomes):
    outcomes = list(outcomes)
    if not outcomes:
        raise ModelError("no samples")
    return sum(outcome.passed for outcome in outcomes) / len(outcomes) * 100


def worst_error(outcomes):
    """Largest trimmed error by magnitude, with its sign, over the parts the procedure trimmed."""
    errors = [outcome.error_pct for outcome in outcomes if outcome.code >= 0]
    if not errors:
        raise ModelError("the procedure trimmed no sample")
    return max(errors, key=abs)


def stopped(outcomes):
    """Parts whose reading stopped the procedure."""
    return sum(outcome.code < 0 for outcome in outcomes)


def mean_sigma(values):
    """Mean and sample sigma of the finite values (a stopped part has none)."""
    values = [value for value in values if math.isfinite(value)]
    if len(values) < 2:
        raise ModelError("a spread needs two finite values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# ----------------------------------------------------------------------------
# Noise and supply rejection
# ----------------------------------------------------------------------------

def shot_noise(current):
    """Shot noise density (A/sqrt(Hz)) of a current."""
    return math.sqrt(2 * CHARGE * current)


def density_at(freqs, density, freq):
    """A positive spectrum at one frequency, interpolated in log-log."""
    points = sorted(zip(finite(freqs, "frequency"), finite(density, "spectrum")))
    if len(points) < 2 or not points[0][0] <= freq <= points[-1][0]:
        raise ModelError(f"{freq} Hz lies outside the analysis")
    if not all(f > 0 and d > 0 for f, d in points):
        raise ModelError("a spectrum must be positive")
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        if f1 <= freq <= f2:
            if f1 == f2:
                return d1
            share = math.log(freq / f1) / math.log(f2 / f1)
            return math.exp(math.log(d1) + share * (math.log(d2) - math.log(d1)))
    raise ModelError(f"no point brackets {freq} Hz")


def segment_power(f1, s1, f2, s2):
    """Integral of a power density that is a straight line in log-log between two points."""
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return (s2 * f2 - s1 * f1) / (slope + 1)


def integrated(freqs, density, low, high):
    """RMS noise (A) between two frequencies."""
    points = sorted(zip(finite(freqs, "frequency"), finite(density, "noise density")))
    if not all(d > 0 for _, d in points):
        raise ModelError("a noise density must be positive")
    inside = [(f, d) for f, d in points if low < f < high]
    points = [(low, density_at(freqs, density, low))] + inside + [(high, density_at(freqs, density, high))]
    power = sum(segment_power(f1, d1 * d1, f2, d2 * d2) for (f1, d1), (f2, d2) in zip(points, points[1:]))
    return math.sqrt(power)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameter_path(corner, folder=None):
    return os.path.join(folder or PARAMETERS, f"{corner}.json")


def save(path, model, extra):
    """The fitted model and the bench's extra figures as JSON."""
    record = dict(extra, model=model._asdict())
    record["model"]["weights"] = list(model.weights)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".part", "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
    os.replace(path + ".part", path)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} is {value!r}, not a finite number")
    return float(value)


def load(path):
    """(Model, record) from a parameter file; a missing or garbled file fails."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}")
    fields = record.get("model") if isinstance(record, dict) else None
    if not isinstance(fields, dict):
        raise ModelError(f"{path} holds no model")
    missing = [name for name in Model._fields if name not in fields]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in Model._fields:
        if name == "weights":
            weights = fields[name]
            if not isinstance(weights, list) or len(weights) != len(BITS):
                raise ModelError(f"{path} needs {len(BITS)} bit weights")
            values[name] = tuple(number(weight, f"{path} weight") for weight in weights)
        else:
            values[name] = number(fields[name], f"{path} {name}")
    model = Model(**values)
    if not (model.i_p0 > 0 and model.i_n0 > 0 and model.gain > 0 and model.diode > 0):
        raise ModelError(f"{path} holds a current, gain or count that is not positive")
    return model, record


def threshold_shifts(typical, corner):
    """Each loop group's threshold at a corner less its threshold at tt (V)."""
    try:
        low, high = typical["thresholds"], corner["thresholds"]
        shifts = {name: number(high[name], name) - number(low[name], name) for name in low}
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"a parameter file lacks a threshold: {error}")
    if not shifts or set(high) != set(low):
        raise ModelError("the corners' parameter files hold different groups")
    return shifts


def predicted_mid(model, record, shifts):
    """Mid-code I_REF (A) at 27 C and 1.8 V from the tt fit, moved by each group's threshold shift."""
    try:
        exponent = sum(number(record["sensitivities"][name]["iref"], name) * shift
                       for name, shift in shifts.items())
    except (KeyError, TypeError) as error:
        raise ModelError(f"the tt parameter file lacks a sensitivity: {error}")
    return i_ref(model, TEST_TEMP, TEST_VDD, trim.MID_CODE) * math.exp(exponent)


def corner_name(text):
    if text not in CORNERS:
        raise ModelError(f"corner {text!r} is unknown, the corners are {', '.join(CORNERS)}")
    return text


def load_corner(corner, folder=None):
    """(Model, record) of a corner's parameter file, naming the command that writes a missing one."""
    path = parameter_path(corner_name(corner), folder)
    if not os.path.exists(path):
        raise ModelError(f"{path} is missing, run make model CORNER={corner} or make model-corners")
    return load(path)


def across(corners, folder=None):
    """Printed lines of the mid-code prediction at each other corner from the first one's fit."""
    for corner in corners:
        corner_name(corner)
    model, typical = load_corner(corners[0], folder)
    lines = [f"{corners[0]} fit: mid code {i_ref(model, TEST_TEMP, TEST_VDD, trim.MID_CODE) * 1e9:.2f} nA, "
             f"reading {number(typical.get('reading_na'), 'reading'):.2f} nA (27 C, 1.8 V)"]
    for corner in corners[1:]:
        _, record = load_corner(corner, folder)
        shifts = threshold_shifts(typical, record)
        predicted = predicted_mid(model, typical, shifts) * 1e9
        reading = number(record.get("reading_na"), f"{corner} reading")
        lines.append(f"{corner}: predicted from the {corners[0]} fit {predicted:.2f} nA, "
                     f"own reading {reading:.2f} nA, error {error_pct(predicted, reading):+.2f}%")
        lines += [f"  {name:<14} {shift * 1e3:+8.2f} mV" for name, shift in sorted(shifts.items())]
    return lines


def condition(text, what, limits, unit):
    """A temperature or supply from the command line, within its range."""
    low, high = limits
    span = f"{low} {unit} to {high} {unit}"
    if not trim.plain_decimal(text):
        raise ModelError(f"{what} {text!r} is not a plain ASCII decimal number from {span}")
    value = float(text)
    if not low <= value <= high:
        raise ModelError(f"{what} {text.strip(string.whitespace)} {unit} is outside {span}")
    return value


def code_argument(text):
    span = f"{trim.CODES.start} to {trim.CODES.stop - 1}"
    if not INTEGER.fullmatch(text.strip(string.whitespace)):
        raise ModelError(f"code {text!r} is not an integer from {span}")
    code = int(text)
    if code not in trim.CODES:
        raise ModelError(f"code {code} is outside {span}")
    return code


def main(argv, folder=None):
    usage = "usage: python3 -m tumref.model --corner CORNER TEMP VDD CODE | --across CORNER CORNER..."
    try:
        if len(argv) == 6 and argv[1] == "--corner":
            corner = corner_name(argv[2])
            temp = condition(argv[3], "temperature", TEMP_RANGE, "C")
            vdd = condition(argv[4], "supply", VDD_RANGE, "V")
            code = code_argument(argv[5])
            model, _ = load_corner(corner, folder)
            print(f"I_REF = {i_ref(model, temp, vdd, code) * 1e9:.3f} nA")
            return 0
        if len(argv) >= 4 and argv[1] == "--across":
            print("\n".join(across(argv[2:], folder)))
            return 0
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
