# ----------------------------------------------------------------------------
# model_bench.py    model fit, trim yield and noise at one corner
# ----------------------------------------------------------------------------
"""The model bench: transistor curves, the fit, 1000 trimmed samples, noise.

Three ngspice runs at the corner that signoff hands over. The first sweeps
the macro at the mid code over temperature (with MB3's gate voltage), over
code and over the supply, takes the tester's reading and each loop group's
threshold, and then shifts the threshold of each matched loop group in turn
by its own sigma each way for the group's sensitivities. The second sweeps
the procedure's code over temperature, the transistors' drift, and runs
.noise and .ac from the supply at the test condition. The third biases a
replica of the sum diode at its own current for the trim unit's gm/Id.
"""

import math
import os
import re

from tumref import deck, measure, model, trim
from tumref import groups as matched
from tumref.deck import BenchError

SUPPLY_SWEEP = (1.6, 2.0, 0.05)
NOISE_SWEEP  = ("dec", 10, 0.1, 100e3)
NOISE_POINTS = (1.0, 10.0, 1e3, 100e3)
NOISE_BAND   = (0.1, 10.0)
PSRR_SWEEP   = ("dec", 10, 1.0, 100e3)
PSRR_POINTS  = (1.0, 1e3, 10e3, 100e3)
FREQ_NAMES   = {1.0: "1hz", 10.0: "10hz", 1e3: "1khz", 10e3: "10khz", 100e3: "100khz"}
SLOPE_STEP   = 0.02
DIRECTIONS   = {"up": 1, "down": -1}
SHIFTED      = re.compile(r"^shift (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
THRESHOLD    = re.compile(r"^vth (\S+) (\S+) (\S+)\s*$")


def folder():
    return os.environ.get("SIGNOFF_DIR") or "."


def core_path(found, name):
    """The path of a core device or net, named as the group reader names it, in either view.

    The reader names the schematic's inner devices and nets after their
    block instance (XNTC_VB3), as the extraction does.
    """
    name = name.lower()
    if "tumref_ptc" in found:
        instance, _, name = name.partition("_")
        return f"{deck.DUT_PATH}.{instance}.{name}"
    return f"{deck.DUT_PATH}.{name}"


def device_path(found, device):
    return core_path(found, device.name)


def device_current(found, group):
    """Vectors and the ngspice expression of the current that a group of fingers delivers into ISUM."""
    vectors, terms = [], []
    for device in group:
        vectors.append(f"@m.{device_path(found, device)}.m{device.model}[id]")
        # A conducting pfet's id is positive out of its drain
        terms.append(("" if device.drain == "ISUM" else "-") + vectors[-1])
    return vectors, " + ".join(terms)


def shift_lines(found, copies, label, group, shift):
    """Control lines that shift one group's threshold each way, echo the currents and restore it.

    The kit's corners carry their own delvto (15 mV on nfet_01v8 at ss), so
    the shift is added to each device's value and the value is put back.
    """
    handles = [f"@m.{device_path(found, device)}.m{device.model}[delvto]" for device in group]
    # Vectors stay behind in the plot of the last analysis, so the held
    # values are kept as variables.
    lines = []
    for index, handle in enumerate(handles):
        lines += [f"let held = {handle}", f"set held{index} = $&held"]
    for direction, sign in DIRECTIONS.items():
        for index, handle in enumerate(handles):
            lines += [f"let moved = $held{index} + ({sign * shift:.6e})", f"alter {handle} = moved"]
        lines += ["op"] + currents() + copy_sums(copies)
        lines += [f"let now = {handles[0]}", "let shifted = now - $held0"]
        lines.append(f'echo "shift {label} {direction} $&shifted $&iref $&iptc $&intc $&copy_ptc $&copy_ntc end"')
    return lines + [f"alter {handle} = $held{index}" for index, handle in enumerate(handles)]


def threshold_lines(found, label, group):
    """Control lines that echo the threshold of a group's first device at the operating point.

    ngspice gives a pfet's threshold as a magnitude, while a positive delvto
    lowers it, so the pfet's value is negated to read in delvto's sense.
    """
    device = group[0]
    sign = "-" if "pfet" in device.model else ""
    return [f"let vth = {sign}@m.{device_path(found, device)}.m{device.model}[vth]",
            f'echo "vth {label} $&vth end"']


def currents():
    return ["let iref = i(vmeter)", "let iptc = $ptc_sign*$ptc_device", "let intc = $ntc_sign*$ntc_device"]


def copy_sums(copies):
    return [f"let copy_ptc = {copies['PTC'][1]}", f"let copy_ntc = {copies['NTC'][1]}"]


def read_shifts(log, shifts):
    """{(label, direction): (iref, iptc, intc, copy_ptc, copy_ntc)} of the shifted operating points.

    shifts gives each label's threshold shift (V); the base point is
    ('base', 'none') with no shift.
    """
    expected = {("base", "none"): 0.0}
    for label, shift in shifts.items():
        expected.update({(label, direction): sign * shift for direction, sign in DIRECTIONS.items()})
    rows = {}
    for line in log.splitlines():
        match = SHIFTED.match(line)
        if not match:
            if line.startswith("shift "):
                raise BenchError(f"garbled shift line: {line}")
            continue
        key = (match.group(1), match.group(2))
        if match.group(9) != "end" or key not in expected or key in rows:
            raise BenchError(f"garbled, unexpected or repeated shift line: {line}")
        try:
            delvto, *values = (float(match.group(index)) for index in range(3, 9))
        except ValueError:
            raise BenchError(f"garbled shift line: {line}")
        # The held delvto comes back as printed text, to six digits
        if abs(delvto - expected[key]) > 1e-3 * abs(expected[key]) + 1e-9:
            raise BenchError(f"{key[0]} {key[1]} was shifted by {delvto}, not {expected[key]}")
        rows[key] = tuple(values)
    missing = sorted(set(expected) - set(rows))
    if missing:
        raise BenchError(f"shifted points missing: {missing}")
    try:
        measure.check_loops([row[1] for row in rows.values()], [row[2] for row in rows.values()])
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return rows


def read_thresholds(log, labels):
    """{label: V_TH} of the groups' first devices, each exactly once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("vth "):
            continue
        match = THRESHOLD.match(line)
        if not match or match.group(3) != "end" or match.group(1) not in labels or match.group(1) in found:
            raise BenchError(f"garbled, unexpected or repeated threshold line: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled threshold line: {line}")
        if not math.isfinite(value) or not -2.0 < value < 2.0:
            raise BenchError(f"threshold of {match.group(1)} is {value} V")
        found[match.group(1)] = value
    missing = [label for label in labels if label not in found]
    if missing:
        raise BenchError(f"thresholds missing: {missing}")
    return found


def sensitivities(rows, shifts):
    """d ln(current)/d V_TH of each group from its two shifted points."""
    result = {}
    for label, shift in shifts.items():
        up, down = rows[(label, "up")], rows[(label, "down")]
        if not all(value > 0 for value in up + down):
            raise BenchError(f"a current of the {label} shift is not positive")
        loop, _, name = label.partition("_")
        result[(loop.upper(), name)] = model.Sensitivity(
            *(math.log(high / low) / (2 * shift) for high, low in zip(up, down)))
    return result


def group_label(loop, name):
    return f"{loop.lower()}_{name}"


# ----------------------------------------------------------------------------
# Transistor curves at the mid code
# ----------------------------------------------------------------------------

def mid_code_run(found, groups_, gate, copies, shifts):
    temps = model.DRIFT_TEMPS
    low, high, step = SUPPLY_SWEEP
    vectors = [vector for loop in copies for vector in copies[loop][0]]
    sums = copy_sums(copies)
    lines = deck.deck_head("tumref model bench: mid code over temperature, code and supply")
    lines += [".control", f"save i(vmeter) $ptc_device $ntc_device {gate} {' '.join(vectors)}"]
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD) + deck.set_code(trim.MID_CODE)
    lines += ["op"] + deck.print_point("test", trim.MID_CODE)
    lines += [f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}"] + currents() + sums
    lines += [f"let vgate = {gate}", "wrdata temp.dat iref iptc intc vgate copy_ptc copy_ntc"]
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD)
    lines += [f"dc vcode {trim.CODES.start} {trim.CODES.stop - 1} 1"] + currents() + sums
    lines += ["let isum = copy_ptc + copy_ntc", "wrdata code.dat iref iptc intc isum"]
    lines += deck.set_code(trim.MID_CODE)
    lines += [f"dc vsupply {low} {high} {step}"] + currents() + ["wrdata supply.dat iref iptc intc"]

    # Each loop group's threshold, then its own sigma each way in turn, at the test condition
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD) + ["save all"]
    lines += ["op"] + currents() + sums
    lines.append('echo "shift base none 0 $&iref $&iptc $&intc $&copy_ptc $&copy_ntc end"')
    for loop, name in model.loop_group_names(groups_):
        lines += threshold_lines(found, group_label(loop, name), groups_[loop][name])
    for loop, name in model.loop_group_names(groups_):
        label = group_label(loop, name)
        lines += shift_lines(found, copies, label, groups_[loop][name], shifts[label])
    lines += [".endc", ".end"]
    log = deck.run_ngspice(lines, "mid_code")
    points = deck.read_points(log, 1)
    rows = read_shifts(log, shifts)
    thresholds = read_thresholds(log, list(shifts))

    _, temp = deck.read_columns("temp", ("iref", "iptc", "intc", "vgate", "copy_ptc", "copy_ntc"), temps)
    _, code = deck.read_columns("code", ("iref", "iptc", "intc", "isum"), list(trim.CODES))
    vdds = [low + index * step for index in range(round((high - low) / step) + 1)]
    _, supply = deck.read_columns("supply", ("iref", "iptc", "intc"), vdds)
    curves = {
        "temp": (list(temps), temp["iref"], temp["iptc"], temp["intc"], temp["vgate"]),
        "copies": (temp["copy_ptc"], temp["copy_ntc"]),
        "code": (code["iref"], code["isum"]),
        "supply": (vdds, supply["iref"]),
    }
    return points[("test", str(trim.MID_CODE))], curves, sensitivities(rows, shifts), thresholds


# ----------------------------------------------------------------------------
# Transistor drift at the procedure's code, and noise
# ----------------------------------------------------------------------------

def code_run(code):
    temps = model.DRIFT_TEMPS
    kind, count, start, stop = NOISE_SWEEP
    lines = deck.netlist_head("tumref model bench: the procedure's code over temperature, noise and PSRR")
    lines += deck.code_harness(ac=True)

    # Output current as a voltage, 1 V per ampere
    lines += ["Hnoise NOISE 0 VMETER 1"]
    lines += [".control", "save i(vmeter) $ptc_device $ntc_device v(noise)"]
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD) + deck.set_code(code)
    lines += [f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}"] + currents()
    lines += ["wrdata drift.dat iref iptc intc"]
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD)

    # KLU gives wrong noise, so the sparse solver runs it. A save list
    # would also drop the noise vectors.
    lines += ["save all", "option sparse", f"noise v(noise) vsupply {kind} {count} {start:g} {stop:g}",
              "setplot noise1", "wrdata noise.dat onoise_spectrum"]

    # Output current per volt of supply, from the supply's AC 1
    kind, count, start, stop = PSRR_SWEEP
    lines += [f"ac {kind} {count} {start:g} {stop:g}", "let gain = mag(i(vmeter))", "wrdata psrr.dat gain"]
    lines += [".endc", ".end"]
    deck.run_ngspice(lines, "code")
    _, drift = deck.read_columns("drift", ("iref", "iptc", "intc"), temps)
    try:
        freqs, noise = measure.read_vectors(os.path.join(folder(), "noise.dat"), ("density",))
        psrr_freqs, psrr = measure.read_vectors(os.path.join(folder(), "psrr.dat"), ("gain",))
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return drift, (freqs, noise["density"]), (psrr_freqs, psrr["gain"])


# ----------------------------------------------------------------------------
# gm/Id of the trim unit
# ----------------------------------------------------------------------------

def unit_slope(found, iref, counts):
    """gm/Id of the trim unit, from a 2% step of a sum diode replica's current."""
    diode, top = found["trim"]["diode"], found["trim"]["tops"]["diode"]

    def net(name):
        return "0" if name == "VSS" else f"unit_{name}".lower()

    lines = ["tumref model bench: gm/Id of the trim unit",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f"Vrail RAIL 0 DC {model.TEST_VDD}", "Vscale SCALE 0 DC 1"]
    lines += [f"XUNIT_{index} {net(device.drain)} {net(top)} {net(device.source)} 0 {device.model} "
              f"w={device.w:g} l={device.l:g}" for index, device in enumerate(diode)]
    current = iref * counts["diode"] / (counts["fixed"] + trim.MID_CODE)
    lines.append(f"BUNIT RAIL {net(top)} I = {current:.6g}*v(scale)")
    lines += [".control", f"option temp={model.TEST_TEMP:g}", f"dc vscale 1 {1 + SLOPE_STEP:g} {SLOPE_STEP:g}",
              f"let gate = v({net(top)})", "wrdata unit.dat gate", ".endc", ".end"]
    deck.run_ngspice(lines, "unit")
    _, volts = deck.read_columns("unit", ("gate",), (1, 1 + SLOPE_STEP))
    step = abs(volts["gate"][1] - volts["gate"][0])
    if not step > 0:
        raise BenchError("the sum diode replica's gate did not move")
    return math.log(1 + SLOPE_STEP) / step


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def noise_figures(freqs, density, iref=trim.TARGET_NA * 1e-9):
    """Output noise density at the listed frequencies and over the 0.1 Hz to 10 Hz band."""
    try:
        figures = {f"noise_{FREQ_NAMES[freq]}_pa": model.density_at(freqs, density, freq) * 1e12
                   for freq in NOISE_POINTS}
        figures["noise_0p1_10hz_pa_rms"] = model.integrated(freqs, density, *NOISE_BAND) * 1e12
    except model.ModelError as error:
        raise BenchError(str(error))
    figures["shot_noise_pa"] = model.shot_noise(iref) * 1e12
    return figures


def psrr_figures(freqs, gain):
    """Output current per volt of supply (nA/V) at the listed frequencies and at its peak."""
    try:
        figures = {f"psrr_{FREQ_NAMES[freq]}_na_per_v": model.density_at(freqs, gain, freq) * 1e9
                   for freq in PSRR_POINTS}
    except model.ModelError as error:
        raise BenchError(str(error))
    peak, at = max(zip(gain, freqs))
    figures.update(psrr_peak_na_per_v=peak * 1e9, psrr_peak_hz=at)
    return figures


def held_out_lines(errors):
    return [f"held out {error.name:<16} {error.error_pct:+7.3f}%  bound {error.bound_pct:g}%"
            + ("" if error.passed else "  FAILED") for error in errors]


def parameter_file():
    """build/model/PROCESS.json for the corner that signoff hands over."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER must be set")
    return model.parameter_path(corner.split("_")[0])


def model_bench():
    return run_model(parameter_file())[0]


def run_model(parameters=None):
    """Fit at this corner, check the held-out points, trim 1000 model samples and compare drift.

    Prints every held-out error and fails when one exceeds its bound.
    Returns the printed figures, the samples' outcomes, the noise density
    (frequencies, A per root hertz) and the output current per volt of
    supply (frequencies, A/V). With parameters, the fit, the group
    thresholds and the sensitivities are written to that file.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = deck.read_netlist(netlist)
    try:
        found = matched.read(text)
        counts = matched.unit_counts(found["trim"])
    except matched.NetlistError as error:
        raise BenchError(str(error))
    try:
        spread = model.spread(found)
    except model.ModelError as error:
        raise BenchError(str(error))
    subcircuits = deck.subcircuits(text)
    gate = f"v({core_path(subcircuits, found['NTC']['low_net'])})"
    copies = {loop: device_current(subcircuits, found[loop]["copy_cascode"]) for loop in matched.LOOPS}
    shifts = {group_label(*key): sigma for key, sigma in spread.loops.items()}

    # Transistor curves, the fits and the held-out points
    test, curves, sensitivity, thresholds = mid_code_run(subcircuits, found, gate, copies, shifts)
    try:
        fitted = model.fit(curves, counts)
        _, errors = model.held_out(curves, counts)
    except model.ModelError as error:
        raise BenchError(f"fit: {error}")
    print("\n".join(held_out_lines(errors)), flush=True)
    try:
        model.check_held_out(errors)
    except model.ModelError as error:
        raise BenchError(str(error))

    reading_na = test[0] * 1e9
    choice = trim.choose_code(reading_na)
    drift, noise, psrr = code_run(choice.code)
    slope = unit_slope(found, test[0], counts)

    # Samples
    try:
        outcomes = model.population(fitted, spread, sensitivity, slope)
        drift_mean, drift_sigma = model.mean_sigma(outcome.drift_pct for outcome in outcomes)
        reading_mean, reading_sigma = model.mean_sigma(outcome.reading_na for outcome in outcomes)
        transistor_drift = model.drift_pct(drift["iref"])
        model_drift = model.model_drift_pct(fitted, choice.code)
        worst = model.worst_error(outcomes)
        step_pct = model.trim_step_pct(curves["code"][0])
    except model.ModelError as error:
        raise BenchError(str(error))

    figures = {
        "trim_yield_pct":         model.yield_pct(outcomes),
        "drift_error_pp":         abs(model_drift - transistor_drift),
        "model_drift_pct":        model_drift,
        "transistor_drift_pct":   transistor_drift,
        "code":                   choice.code,
        "reading_na":             reading_na,
        "model_iref_na":          model.i_ref(fitted, model.TEST_TEMP, model.TEST_VDD, trim.MID_CODE) * 1e9,
        "iptc_na":                test[1] * 1e9,
        "intc_na":                test[2] * 1e9,
        "i_p0_na":                fitted.i_p0 * 1e9,
        "m_p":                    fitted.m_p,
        "i_n0_na":                fitted.i_n0 * 1e9,
        "m_n":                    fitted.m_n,
        "vth0_v":                 fitted.vth0,
        "kappa_uv_per_k":         fitted.kappa * 1e6,
        "a0":                     fitted.a0,
        "alpha_a_ppm_per_k":      fitted.alpha_a * 1e6,
        "b0":                     fitted.b0,
        "alpha_b_ppm_per_k":      fitted.alpha_b * 1e6,
        "trim_gain":              fitted.gain,
        "fixed_units":            counts["fixed"],
        "diode_units":            counts["diode"],
        "lambda_pct_per_v":       fitted.lam * 100,
        "trim_step_pct":          step_pct,
        "unit_sigma_pct":         slope * spread.units["diode"][0] * 100,
        "untrimmed_sigma_pct":    reading_sigma / reading_mean * 100,
        "trimmed_worst_pct":      worst,
        "stopped_parts":          model.stopped(outcomes),
        "drift_mean_pct":         drift_mean,
        "drift_3sigma_pct":       3 * drift_sigma,
        "held_out_worst_code_pct": max((error.error_pct for error in errors if error.name.startswith("code")),
                                       key=abs),
    }
    for bit, weight in zip(model.BITS, fitted.weights):
        figures[f"weight_bit{bit}"] = weight
    figures.update(noise_figures(*noise))
    figures.update(psrr_figures(*psrr))

    if parameters:
        model.save(parameters, fitted, {
            "corner":        os.environ.get("SIGNOFF_CORNER", ""),
            "netlist":       netlist,
            "reading_na":    reading_na,
            "counts":        counts,
            "thresholds":    {name: value for name, value in thresholds.items()},
            "sensitivities": {group_label(*key): row._asdict() for key, row in sensitivity.items()},
            "held_out":      {error.name: error.error_pct for error in errors},
        })
    return figures, outcomes, noise, psrr
