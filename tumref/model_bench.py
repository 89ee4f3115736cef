# ----------------------------------------------------------------------------
# model_bench.py    model fit, trim yield and noise at one corner
# ----------------------------------------------------------------------------
"""The model bench: transistor curves, the fit, 1000 trimmed samples, noise.

Three ngspice runs at the corner that signoff hands over. The first sweeps
the macro at the mid code over temperature (with MB3's gate voltage), over
code and over the supply, takes the tester's reading, and then shifts the
threshold of each matched loop group in turn by SHIFT for the group's
sensitivities. The second sweeps the procedure's code over temperature, the
transistors' drift, and runs .noise at the test condition. The third biases
a replica of the sum diode at its own current for the trim unit's gm/Id.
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
SLOPE_STEP   = 0.02
SHIFT        = 2e-3        # V, threshold shift of one group
SHIFTED      = re.compile(r"^shift (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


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


def shift_lines(found, copies, label, group):
    """Control lines that shift one group's threshold, echo the currents and restore it.

    The kit's corners carry their own delvto (15 mV on nfet_01v8 at ss), so
    the shift is added to each device's value and the value is put back.
    """
    handles = [f"@m.{device_path(found, device)}.m{device.model}[delvto]" for device in group]
    # Vectors stay behind in the plot of the last analysis, so the held
    # values are kept as variables.
    lines = []
    for index, handle in enumerate(handles):
        lines += [f"let held = {handle}", f"set held{index} = $&held", f"let moved = held + {SHIFT:g}",
                  f"alter {handle} = moved"]
    lines += ["op"] + currents() + copy_sums(copies)
    lines += [f"let now = {handles[0]}", "let shifted = now - $held0"]
    lines.append(f'echo "shift {label} $&shifted $&iref $&iptc $&intc $&copy_ptc $&copy_ntc end"')
    return lines + [f"alter {handle} = $held{index}" for index, handle in enumerate(handles)]


def currents():
    return ["let iref = i(vmeter)", "let iptc = $ptc_sign*$ptc_device", "let intc = $ntc_sign*$ntc_device"]


def copy_sums(copies):
    return [f"let copy_ptc = {copies['PTC'][1]}", f"let copy_ntc = {copies['NTC'][1]}"]


def read_shifts(log, labels):
    """{label: (iref, iptc, intc, copy_ptc, copy_ntc)} of the shifted operating points."""
    rows = {}
    for line in log.splitlines():
        match = SHIFTED.match(line)
        if not match:
            if line.startswith("shift "):
                raise BenchError(f"garbled shift line: {line}")
            continue
        if match.group(8) != "end":
            raise BenchError(f"garbled shift line: {line}")
        try:
            delvto, *values = (float(match.group(index)) for index in range(2, 8))
        except ValueError:
            raise BenchError(f"garbled shift line: {line}")
        expected = 0.0 if match.group(1) == "base" else SHIFT
        # delvto is held as printed text, to six digits
        if abs(delvto - expected) > 1e-3 * SHIFT:
            raise BenchError(f"{match.group(1)} was shifted by {delvto}, not {expected}")
        rows[match.group(1)] = tuple(values)
    missing = [label for label in labels if label not in rows]
    if missing or len(rows) != len(labels):
        raise BenchError(f"shifted points missing or unexpected: {missing or sorted(set(rows) - set(labels))}")
    try:
        measure.check_loops([row[1] for row in rows.values()], [row[2] for row in rows.values()])
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return rows


def sensitivities(base, shifted):
    """d ln(current)/d V_TH of each shifted group against the unshifted point."""
    result = {}
    for label, row in shifted.items():
        if not all(value > 0 for value in row + base):
            raise BenchError(f"a current of the {label} shift is not positive")
        loop, _, name = label.partition("_")
        result[(loop.upper(), name)] = model.Sensitivity(
            *(math.log(row[index] / base[index]) / SHIFT for index in range(1, 5)))
    return result


# ----------------------------------------------------------------------------
# Transistor curves at the mid code
# ----------------------------------------------------------------------------

def mid_code_run(found, groups_, gate, copies):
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

    # Each loop group's threshold shifted in turn at the test condition
    lines += deck.set_condition(model.TEST_TEMP, model.TEST_VDD) + ["save all"]
    lines += ["op"] + currents() + sums
    lines.append('echo "shift base 0 $&iref $&iptc $&intc $&copy_ptc $&copy_ntc end"')
    labels = []
    for loop, name in model.loop_group_names(groups_):
        labels.append(f"{loop.lower()}_{name}")
        lines += shift_lines(found, copies, labels[-1], groups_[loop][name])
    lines += [".endc", ".end"]
    log = deck.run_ngspice(lines, "mid_code")
    points = deck.read_points(log, 1)
    shifted = read_shifts(log, ["base"] + labels)
    base = shifted.pop("base")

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
    return points[("test", str(trim.MID_CODE))], curves, sensitivities(base, shifted)


# ----------------------------------------------------------------------------
# Transistor drift at the procedure's code, and noise
# ----------------------------------------------------------------------------

def code_run(code):
    temps = model.DRIFT_TEMPS
    kind, count, start, stop = NOISE_SWEEP
    lines = deck.netlist_head("tumref model bench: the procedure's code over temperature, and noise")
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
    lines += [".endc", ".end"]
    deck.run_ngspice(lines, "code")
    _, drift = deck.read_columns("drift", ("iref", "iptc", "intc"), temps)
    try:
        freqs, noise = measure.read_vectors(os.path.join(folder(), "noise.dat"), ("density",))
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return drift, freqs, noise["density"]


# ----------------------------------------------------------------------------
# gm/Id of the trim unit
# ----------------------------------------------------------------------------

def unit_slope(found, iref):
    """gm/Id of the trim unit, from a 2% step of a sum diode replica's current."""
    diode, top = found["trim"]["diode"], found["trim"]["tops"]["diode"]

    def net(name):
        return "0" if name == "VSS" else f"unit_{name}".lower()

    lines = ["tumref model bench: gm/Id of the trim unit",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f"Vrail RAIL 0 DC {model.TEST_VDD}", "Vscale SCALE 0 DC 1"]
    lines += [f"XUNIT_{index} {net(device.drain)} {net(top)} {net(device.source)} 0 {device.model} "
              f"w={device.w:g} l={device.l:g}" for index, device in enumerate(diode)]
    lines.append(f"BUNIT RAIL {net(top)} I = {iref * model.DIODE_UNITS / trim.MID_UNITS:.6g}*v(scale)")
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
    names = {1.0: "1hz", 10.0: "10hz", 1e3: "1khz", 100e3: "100khz"}
    try:
        figures = {f"noise_{names[freq]}_pa": model.density_at(freqs, density, freq) * 1e12
                   for freq in NOISE_POINTS}
        figures["noise_0p1_10hz_pa_rms"] = model.integrated(freqs, density, *NOISE_BAND) * 1e12
    except model.ModelError as error:
        raise BenchError(str(error))
    figures["shot_noise_pa"] = model.shot_noise(iref) * 1e12
    return figures


def model_bench():
    return run_model()[0]


def run_model():
    """Fit at this corner, trim 1000 model samples and compare drift with the transistors.

    Returns the printed figures, the samples' outcomes and the noise density
    (frequencies, A per root hertz).
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = deck.read_netlist(netlist)
    try:
        found = matched.read(text)
    except matched.NetlistError as error:
        raise BenchError(str(error))
    subcircuits = deck.subcircuits(text)
    gate = f"v({core_path(subcircuits, found['NTC']['low_net'])})"
    copies = {loop: device_current(subcircuits, found[loop]["copy_cascode"]) for loop in matched.LOOPS}

    # Transistor curves, the fit and the group sensitivities
    test, curves, shifts = mid_code_run(subcircuits, found, gate, copies)
    try:
        fitted = model.fit(curves)
    except model.ModelError as error:
        raise BenchError(f"fit: {error}")
    reading_na = test[0] * 1e9
    choice = trim.choose_code(reading_na)
    drift, freqs, density = code_run(choice.code)
    slope = unit_slope(found, test[0])

    # Samples
    try:
        spread = model.spread(found)
        outcomes = model.population(fitted, spread, shifts, slope, found)
        drift_mean, drift_sigma = model.mean_sigma(outcome.drift_pct for outcome in outcomes)
        reading_mean, reading_sigma = model.mean_sigma(outcome.reading_na for outcome in outcomes)
        transistor_drift = model.drift_pct(drift["iref"])
        model_drift = model.model_drift_pct(fitted, choice.code)
        worst = model.worst_error(outcomes)
        temps, _, iptc, intc, _ = curves["temp"]
        ratios = model.copy_ratios(temps, iptc, intc, *curves["copies"])
        _, step_pct = model.fit_codes(*curves["code"])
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
        "a":                      fitted.a,
        "b":                      fitted.b,
        "copy_ratio_ptc":         ratios[0],
        "copy_ratio_ntc":         ratios[1],
        "lambda_pct_per_v":       fitted.lam * 100,
        "e_mid_pct":              fitted.e_code[trim.MID_CODE] * 100,
        "trim_step_pct":          step_pct,
        "unit_sigma_pct":         slope * spread.units["diode"][0] * 100,
        "untrimmed_sigma_pct":    reading_sigma / reading_mean * 100,
        "trimmed_worst_pct":      worst,
        "stopped_parts":          model.stopped(outcomes),
        "drift_mean_pct":         drift_mean,
        "drift_3sigma_pct":       3 * drift_sigma,
    }
    figures.update(noise_figures(freqs, density))
    return figures, outcomes, (freqs, density)
