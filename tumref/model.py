# ----------------------------------------------------------------------------
# model.py    error and noise model of the reference
# ----------------------------------------------------------------------------
"""I_REF as the sum of two loop currents, fitted to block simulations.

    I_PTC(T)          = I_P0 (T/T0)^(2 - m_P)
    I_NTC(T)          = I_N0 (T/T0)^(1 - m_N) (V_TH0 - kappa T) / (V_TH0 - kappa T0)
    I_REF(T, V, code) = (32 + code)/16 (1 + e_code) (a I_PTC + b I_NTC) (1 + lambda (V - 1.8))

The mismatch of every matched group is drawn from the kit's coefficients
and the group's gate area, and moves the parameters that the group sets.
"""

import math
import random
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
DIODE_UNITS  = 16
TEST_TEMP    = 27.0
TEST_VDD     = 1.8
DRIFT_TEMPS  = (0, 10, 20, 30, 40, 50, 60, 70)
LIMIT_PCT    = 3.0
SAMPLES      = 1000
SEED         = 1
TRIM_GROUPS  = ("diode", "fixed", "bit4", "bit3", "bit2", "bit1", "bit0")

# Threshold mismatch coefficients of the kit (V um)
MISMATCH = {
    "sky130_fd_pr__nfet_01v8":     3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8":     5.856e-3,
}


class ModelError(ValueError):
    """Inputs from which the model cannot be fitted or evaluated."""


class Model(NamedTuple):
    i_p0:   float          # A at T0
    m_p:    float
    i_n0:   float          # A at T0
    m_n:    float
    vth0:   float          # V
    kappa:  float          # V/K
    a:      float
    b:      float
    lam:    float          # 1/V
    e_code: tuple          # 32 errors of the trim mirror against (32 + code)/16


class Sensitivity(NamedTuple):
    """d ln(current)/d V_TH (1/V) of one matched group, from the bench's shifted operating points."""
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


def i_ref(model, temp_c, vdd, code):
    if code not in trim.CODES:
        raise ModelError(f"code {code!r} is outside {trim.CODES.start} to {trim.CODES.stop - 1}")
    return ((trim.FIXED_UNITS + code) / DIODE_UNITS * (1 + model.e_code[code])
            * (model.a * i_ptc(model, temp_c) + model.b * i_ntc(model, temp_c))
            * (1 + model.lam * (vdd - V0)))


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
    """V_TH0 and kappa from MB3's gate voltage against temperature."""
    slope, intercept = fit_line([kelvin(t) for t in temps], volts)
    return intercept, -slope


def fit_ntc(temps, currents, vth0, kappa):
    """I_N0 and m_N from the NTC loop's current, with V_TH0 and kappa already fitted."""
    overdrive = [(vth0 - kappa * kelvin(t)) / (vth0 - kappa * T0) for t in temps]
    ys = [y - z for y, z in zip(logs(currents, "NTC current"), logs(overdrive, "NTC overdrive"))]
    slope, intercept = fit_line(logs([kelvin(t) / T0 for t in temps], "temperature"), ys)
    return math.exp(intercept), 1 - slope


def fit_copies(iptc, intc, isum):
    """a and b, the weights that best give I_SUM from both loop currents over temperature.

    Each copy's own ratio moves with temperature (the NTC copy's series
    stack by about 5% over 0 C to 70 C), which constant weights cannot
    follow, so they are fitted by least squares rather than read at T0.
    """
    iptc, intc = finite(iptc, "PTC current"), finite(intc, "NTC current")
    isum = finite(isum, "I_SUM")
    if not len(isum) == len(iptc) == len(intc) or len(isum) < 2:
        raise ModelError("a, b need two temperatures or more, each with three currents")
    pp = sum(p * p for p in iptc)
    nn = sum(n * n for n in intc)
    pn = sum(p * n for p, n in zip(iptc, intc))
    ps = sum(p * s for p, s in zip(iptc, isum))
    ns = sum(n * s for n, s in zip(intc, isum))
    det = pp * nn - pn * pn
    if abs(det) <= 1e-9 * pp * nn:
        raise ModelError("the loop currents keep one ratio, so a and b cannot be told apart")
    return (ps * nn - ns * pn) / det, (ns * pp - ps * pn) / det


def copy_ratios(temps, iptc, intc, copy_ptc, copy_ntc, temp_c=TEST_TEMP):
    """Each copy's current over its loop's current, at one temperature of the sweep."""
    return tuple(interpolate(temps, [c / i for c, i in zip(finite(copies, "copy"), finite(loop, "loop"))], temp_c)
                 for copies, loop in ((copy_ptc, iptc), (copy_ntc, intc)))


def interpolate(xs, ys, x):
    """Linear interpolation inside a sweep."""
    points = sorted(zip(finite(xs, "abscissa"), finite(ys, "ordinate")))
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 <= x <= x2 and x2 > x1:
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1)
    raise ModelError(f"{x} lies outside the sweep")


def fit_codes(irefs, isums):
    """e_code of all 32 codes against I_SUM, and the trim step in percent of the mid-code current."""
    irefs, isums = finite(irefs, "I_REF against code"), finite(isums, "I_SUM against code")
    if len(irefs) != len(trim.CODES) or len(isums) != len(trim.CODES):
        raise ModelError(f"{len(irefs)} and {len(isums)} codes, {len(trim.CODES)} expected")
    if not all(value > 0 for value in irefs + isums):
        raise ModelError("I_REF and I_SUM must be positive at every code")
    e_code = tuple(iref * DIODE_UNITS / ((trim.FIXED_UNITS + code) * isum) - 1
                   for code, iref, isum in zip(trim.CODES, irefs, isums))
    mid = irefs[trim.MID_CODE]
    slope, _ = fit_line(list(trim.CODES), [value / mid for value in irefs])
    return e_code, slope * 100


def fit_supply(vdds, irefs):
    """lambda from I_REF against the supply."""
    slope, intercept = fit_line(vdds, irefs)
    at_v0 = intercept + slope * V0
    if not at_v0 > 0:
        raise ModelError(f"I_REF at {V0} V from the supply fit is {at_v0!r}")
    return slope / at_v0


def fit(curves):
    """The model from the bench's curves.

    curves holds 'temp' (temps, iref, iptc, intc, vgate) and 'copies' (each
    loop's current into ISUM) at the mid code and 1.8 V, 'code' (iref and
    isum of every code) at 27 C and 1.8 V, and 'supply' (vdds, iref) at the
    mid code and 27 C.
    """
    temps, iref, iptc, intc, vgate = curves["temp"]
    i_p0, m_p = fit_ptc(temps, iptc)
    vth0, kappa = fit_gate(temps, vgate)
    i_n0, m_n = fit_ntc(temps, intc, vth0, kappa)
    copy_ptc, copy_ntc = curves["copies"]
    a, b = fit_copies(iptc, intc, [p + n for p, n in zip(copy_ptc, copy_ntc)])
    e_code, _ = fit_codes(*curves["code"])
    lam = fit_supply(*curves["supply"])
    return Model(i_p0, m_p, i_n0, m_n, vth0, kappa, a, b, lam, e_code)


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


def unit_ratio(units, code):
    """Output units of a code over the diode's units, each unit's current given."""
    total = sum(units["fixed"])
    for bit in matched.BITS:
        if code >> bit & 1:
            total += sum(units[f"bit{bit}"])
    return total / sum(units["diode"])


def nominal_units(found):
    return {name: [1.0] * len(found["trim"][name]) for name in TRIM_GROUPS}


def sample(model, spread_, sensitivities, unit_slope, units_nominal, rng):
    """One mismatch sample of the model.

    Every loop group's threshold shift moves both loop currents and both
    copies by its sensitivity. The loop currents scale I_P0 and I_N0, the
    copies over their loops scale a and b, and the NTC overdrive groups also
    shift V_TH0 by the same share of V_TH0 - kappa T0. A trim unit in weak
    inversion carries exp(gm/Id dV_TH) of its nominal current.
    """
    shift = {"iptc": 0.0, "intc": 0.0, "copy_ptc": 0.0, "copy_ntc": 0.0, "overdrive": 0.0}
    for key, sigma in spread_.loops.items():
        dv = rng.gauss(0, sigma)
        for name in ("iptc", "intc", "copy_ptc", "copy_ntc"):
            shift[name] += getattr(sensitivities[key], name) * dv
        if key[0] == "NTC" and key[1] in OVERDRIVE:
            shift["overdrive"] += sensitivities[key].intc * dv

    units = {name: [math.exp(unit_slope * rng.gauss(0, sigma)) for sigma in sigmas]
             for name, sigmas in spread_.units.items()}
    e_code = tuple((1 + e) * unit_ratio(units, code) / unit_ratio(units_nominal, code) - 1
                   for code, e in zip(trim.CODES, model.e_code))
    return model._replace(
        i_p0=model.i_p0 * math.exp(shift["iptc"]),
        i_n0=model.i_n0 * math.exp(shift["intc"]),
        a=model.a * math.exp(shift["copy_ptc"] - shift["iptc"]),
        b=model.b * math.exp(shift["copy_ntc"] - shift["intc"]),
        vth0=model.vth0 + (model.vth0 - model.kappa * T0) * shift["overdrive"],
        e_code=e_code,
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
    error_pct = (i_ref(model, TEST_TEMP, TEST_VDD, choice.code) * 1e9 - trim.TARGET_NA) / trim.TARGET_NA * 100
    return Outcome(reading_na, choice.code, error_pct, model_drift_pct(model, choice.code),
                   abs(error_pct) <= LIMIT_PCT)


def population(model, spread_, sensitivities, unit_slope, found, count=SAMPLES, seed=SEED):
    rng = random.Random(seed)
    units = nominal_units(found)
    missing = set(spread_.loops) - set(sensitivities)
    if missing:
        raise ModelError(f"no sensitivity for {sorted(missing)}")
    return [trimmed(sample(model, spread_, sensitivities, unit_slope, units, rng)) for _ in range(count)]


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
# Noise
# ----------------------------------------------------------------------------

def shot_noise(current):
    """Shot noise density (A/sqrt(Hz)) of a current."""
    return math.sqrt(2 * CHARGE * current)


def density_at(freqs, density, freq):
    """Noise density at one frequency, interpolated in log-log."""
    points = sorted(zip(finite(freqs, "frequency"), finite(density, "noise density")))
    if len(points) < 2 or not points[0][0] <= freq <= points[-1][0]:
        raise ModelError(f"{freq} Hz lies outside the noise analysis")
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        if f1 <= freq <= f2:
            if f1 == f2:
                return d1
            share = math.log(freq / f1) / math.log(f2 / f1)
            return math.exp(math.log(d1) + share * (math.log(d2) - math.log(d1)))
    raise ModelError(f"no noise point brackets {freq} Hz")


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
