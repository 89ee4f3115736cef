# ----------------------------------------------------------------------------
# plots.py    datasheet curves from the extracted core
# ----------------------------------------------------------------------------
"""Datasheet curves of the macro (make plots), written as PNGs under doc/.

The curves are simulated here with the kit's corner models, the core's
extracted netlist with its drawn SA and SB (build/lod/tumref_core.spice, from
make extracted) and the schematics of the start-up and the sink. At each
corner the code is the procedure's choice from that corner's mid-code reading
at 27 C and 1.8 V. The trim errors of the mismatch samples come from signoff sim of the trim
bench, on the same views, and the model's samples, the output noise and the
supply rejection from the model bench run here at each corner. The dip bench
runs at the mid code, at each corner's own temperature and supply.
"""

import concurrent.futures
import math
import os
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator, NullFormatter, ScalarFormatter  # noqa: E402

from tumref import benches, deck, drift, measure, model, model_bench, samples, trim  # noqa: E402

ROOT = deck.ROOT
MACRO = os.path.join(ROOT, "macro")
EXTRACTED = os.path.join(ROOT, "build", "lod", "tumref_core.spice")
SCHEMATICS = deck.OTHER_BLOCKS
CORNERS = ("tt", "ss", "ff")
STARTUP_TEMPS = (0, 70)
FIGURE = dict(figsize=(6.4, 3.6), dpi=100)
WORKERS = 3

# Corner conditions and signoff corner names
CONDITIONS      = {"tt": (27, 1.8), "ss": (0, 1.6), "ff": (70, 2.0)}
SIGNOFF_CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_0C_1v60", "ff": "ff_70C_2v00"}

# Sweeps (V)
SUPPLY_SWEEP = (1.6, 2.0, 0.02)
OUTPUT_SWEEP = (0.2, 1.6, 0.02)
COMPLIANCE   = (0.4, 1.4)

# Trim error histogram (%)
ERROR_LIMIT = 3.0
ERROR_BIN   = 0.25

# Dip recovery plot (us)
RECOVERY_LIMIT = 1000.0
RECOVERY_TICKS = (20, 50, 100, 200, 500, 1000, 2000)
DIP_WINDOW     = measure.DIP_AFTER * 1e6
DIP_MARKERS    = {"tt": "o", "ss": "s", "ff": "^"}


def sweep_points(start, stop, step):
    return [round(start + index * step, 6) for index in range(round((stop - start) / step) + 1)]


def write_inputs(folder, corner, temp, vdd):
    """Header and netlist files in the form that the command benches read."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f".lib {deck.kit_library()} {corner}\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f".include {EXTRACTED}\n")
        handle.write("".join(f".include {os.path.join(MACRO, name)}.spice\n" for name in SCHEMATICS))
    return header, netlist


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def use_inputs(folder, corner, temp, vdd):
    """Point the command benches' deck head, runner and row condition at this folder."""
    header, netlist = write_inputs(folder, corner, temp, vdd)
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                      SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_PROCESS=corner)


def drift_run(corner):
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, corner, 27, 1.8)
        _, choice, loops, _ = drift.drift_curve()
    return choice.code, [loop[0] * 1e9 for loop in loops]


def startup_run(temp):
    """The startup bench's own deck at tt and 1.8 V."""
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, "tt", temp, 1.8)
        deck.run_ngspice(benches.deck_lines("startup"), "startup")
        time, vectors = measure.read_vectors(os.path.join(folder, "startup.dat"),
                                             ("iref", "iptc", "intc"))
    return time, vectors


def dip_run(corner):
    """The dip bench at the corner's condition: every dip's level, recovery and loop stop."""
    temp, vdd = CONDITIONS[corner]
    dips = measure.dip_schedule(vdd)
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, corner, temp, vdd)
        gmin = benches.run_lowest_gmin(benches.dip_lines(benches.deck_lines("dip"), vdd), "dip")
        _, _, records = measure.read_dip_run(folder, dips)
    figures, _ = measure.dip_summary(records)
    return {"levels": [record["dip"].level for record in records],
            "recoveries": [record["recovery"] for record in records],
            "stopped": [record["least_loop"] <= measure.LOOP_FLOOR for record in records],
            "figures": figures, "gmin": gmin}


def code_sweep():
    """Mid-code reading and every code at 27 C and 1.8 V, in one run as the trim bench does."""
    lines = deck.deck_head("tumref code curve: mid-code reading and every code at 27 C and 1.8 V")
    lines += [".control", "save i(vmeter) $ptc_device $ntc_device"]
    lines += deck.set_condition(deck.TEST_TEMP, deck.TEST_VDD)
    lines += deck.set_code(deck.MID_CODE)
    lines += ["op"] + deck.print_point("test", deck.MID_CODE)
    lines += [f"dc vcode {deck.CODES.start} {deck.CODES.stop - 1} 1"]
    lines += deck.write_sweep("codes") + [".endc", ".end"]
    points = deck.read_points(deck.run_ngspice(lines, "codes"), 1)
    sweep = deck.read_sweep("codes", deck.CODES)
    reading_na = points[("test", str(deck.MID_CODE))][0] * 1e9
    return reading_na, [sweep[code][0] * 1e9 for code in deck.CODES]


def supply_sweep(code, temp, vdd):
    """The code's I_REF over the supply sweep, as bench/line.spice runs it."""
    start, stop, step = SUPPLY_SWEEP
    lines = deck.deck_head(f"tumref supply curve: code {code} from {start:g} V to {stop:g} V")
    lines += [".control", "save i(vmeter) $ptc_device $ntc_device"]
    lines += deck.set_condition(temp, vdd) + deck.set_code(code)
    lines += [f"dc vsupply {start} {stop} {step}"] + deck.write_sweep("supply")
    lines += [".endc", ".end"]
    deck.run_ngspice(lines, "supply")
    points = sweep_points(*SUPPLY_SWEEP)
    sweep = deck.read_sweep("supply", points)
    return [sweep[point][0] * 1e9 for point in points]


def output_sweep(code, temp, vdd):
    """The code's I_REF with IOUT forced, as bench/compliance.spice runs it."""
    start, stop, step = OUTPUT_SWEEP
    lines = deck.netlist_head(f"tumref output curve: code {code}, IOUT from {start:g} V to {stop:g} V")
    lines += deck.code_harness(load=False)

    # The sweep source takes the place of the next stage's diode
    lines += ["VOUT IOUT 0 DC 1.0"]

    lines += [".control", "save i(vout) $ptc_device $ntc_device"]
    lines += deck.set_condition(temp, vdd) + deck.set_code(code)
    lines += [f"dc vout {start} {stop} {step}",
              "let iref = -i(vout)",
              "let iptc = $ptc_sign*$ptc_device",
              "let intc = $ntc_sign*$ntc_device",
              "wrdata output.dat iref iptc intc",
              ".endc", ".end"]
    deck.run_ngspice(lines, "output")
    points = sweep_points(*OUTPUT_SWEEP)
    sweep = deck.read_sweep("output", points)
    return [sweep[point][0] * 1e9 for point in points]


def corner_run(corner):
    """Code curve, then the supply and output curves at the procedure's code."""
    temp, vdd = CONDITIONS[corner]
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, corner, temp, vdd)
        reading_na, codes = code_sweep()
        choice = trim.choose_code(reading_na)
        supply = supply_sweep(choice.code, temp, vdd)
        output = output_sweep(choice.code, temp, vdd)
    return {"code": choice.code, "reading_na": reading_na, "codes": codes,
            "supply": supply, "output": output}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def plot_drift(curves, path):
    figure, axes = plt.subplots(**FIGURE)
    for corner, (code, currents) in curves.items():
        axes.plot(drift.TEMPS, currents, marker="o", label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("I_REF (nA)")
    axes.set_title("I_REF after trim at 1.8 V, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_startup(runs, path):
    figure, axes = plt.subplots(**FIGURE)
    for temp, (time, vectors) in runs.items():
        microseconds = [t * 1e6 for t in time]
        axes.plot(microseconds, [value * 1e9 for value in vectors["iref"]], label=f"I_REF, {temp} C")
        axes.plot(microseconds, [value * 1e9 for value in vectors["iptc"]], linestyle="--",
                  label=f"PTC loop, {temp} C")
        axes.plot(microseconds, [value * 1e9 for value in vectors["intc"]], linestyle=":",
                  label=f"NTC loop, {temp} C")
    axes.set_xlabel("Time from the start of the 10 us supply ramp (us)")
    axes.set_ylabel("Current (nA)")
    axes.set_title("Power-up at tt, 1.8 V, mid code, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def finish(figure, axes, path):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def corner_label(corner, run, supply=False):
    temp, vdd = CONDITIONS[corner]
    condition = f"{temp} C, {vdd:g} V" if supply else f"{temp} C"
    return f"{corner}, {condition}, code {run['code']}"


def plot_supply(runs, path):
    figure, axes = plt.subplots(**FIGURE)
    for corner, run in runs.items():
        axes.plot(sweep_points(*SUPPLY_SWEEP), run["supply"], marker=".", label=corner_label(corner, run))
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("I_REF (nA)")
    axes.set_title("I_REF after trim against VDD at each corner's temperature, extracted core",
                   fontsize=9)
    finish(figure, axes, path)


def plot_output(runs, path):
    figure, axes = plt.subplots(**FIGURE)
    axes.axvspan(*COMPLIANCE, color="0.85", label="compliance range")
    for corner, run in runs.items():
        axes.plot(sweep_points(*OUTPUT_SWEEP), run["output"],
                  label=corner_label(corner, run, supply=True))
    axes.set_xlabel("IOUT voltage (V)")
    axes.set_ylabel("I_REF (nA)")
    axes.set_title("I_REF after trim against output voltage, corner supply and temperature, "
                   "extracted core", fontsize=8)
    finish(figure, axes, path)


def plot_code(runs, path):
    figure, axes = plt.subplots(**FIGURE)
    axes.axhline(trim.TARGET_NA, color="black", linestyle="--", linewidth=1,
                 label=f"target {trim.TARGET_NA:g} nA")
    for corner, run in runs.items():
        line, = axes.plot(deck.CODES, run["codes"], marker=".", label=f"{corner}, chosen code {run['code']}")
        axes.plot(run["code"], run["codes"][run["code"]], marker="o", markersize=9,
                  fillstyle="none", color=line.get_color())
    axes.set_xlabel("Trim code")
    axes.set_ylabel("I_REF (nA)")
    axes.set_title("I_REF against trim code at 27 C and 1.8 V, extracted core", fontsize=9)
    finish(figure, axes, path)


def error_bins(values):
    """Bin edges every ERROR_BIN from -ERROR_LIMIT to +ERROR_LIMIT, widened to hold every value.

    A sample outside the limits must still show, so the outer edges move out
    in whole bins rather than dropping it.
    """
    low = min([-ERROR_LIMIT, *values])
    high = max([ERROR_LIMIT, *values])
    first = math.floor(round(low / ERROR_BIN, 9))
    last = math.ceil(round(high / ERROR_BIN, 9))
    return [index * ERROR_BIN for index in range(first, last + 1)]


def plot_trim_histogram(model_errors, transistor_errors, path):
    """Trim error of the model's samples per corner, with the transistor samples beside them."""
    corners = list(dict.fromkeys([*model_errors, *transistor_errors]))
    if not corners:
        raise ValueError("no trim errors to plot")
    bins = error_bins([value for errors in (*model_errors.values(), *transistor_errors.values())
                       for value in errors])
    figure, panels = plt.subplots(1, len(corners), sharex=True, squeeze=False, **FIGURE)
    for index, (axes, corner) in enumerate(zip(panels[0], corners)):
        model = model_errors.get(corner, [])
        transistors = transistor_errors.get(corner, [])
        handles = []
        if model:
            handles.append(axes.hist(model, bins=bins, color="C0", alpha=0.6,
                                     label=f"model, {len(model)}")[2][0])
            axes.set_ylabel("Model samples" if index == 0 else "")
            sample_axes = axes.twinx()
            sample_axes.set_ylabel("Transistor samples" if index == len(corners) - 1 else "")
        else:
            sample_axes = axes
            axes.set_ylabel("Transistor samples" if index == 0 else "")
        if transistors:
            handles.append(sample_axes.hist(transistors, bins=bins, fill=False, hatch="///",
                                            edgecolor="C1", label=f"transistors, {len(transistors)}")[2][0])
            sample_axes.plot(transistors, [0.03] * len(transistors), "|", color="C3", markersize=8,
                             transform=sample_axes.get_xaxis_transform())
        for limit in (-ERROR_LIMIT, ERROR_LIMIT):
            axes.axvline(limit, color="red", linestyle="--", linewidth=1)
        for counts in {axes, sample_axes}:
            counts.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlim(bins[0], bins[-1])
        axes.set_xlabel("Error (%)")
        axes.set_title(corner, fontsize=8)
        axes.legend(handles=handles, fontsize=6, loc="upper left")
    figure.suptitle("Trim error at 27 C and 1.8 V after the procedure's code, extracted core",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def dip_points(levels, recoveries, stopped):
    """Recovered dips as (level, us), the levels of the others, and the highest stop level.

    Both lists are in level order. A recovery is in s, or None for a dip not
    recovered within its window. The stop level is the highest level at which
    a dip took a loop to the floor, or None when none did.
    """
    levels, recoveries, stopped = list(levels), list(recoveries), list(stopped)
    if not levels or not len(levels) == len(recoveries) == len(stopped):
        raise ValueError(f"{len(levels)} dip levels for {len(recoveries)} recoveries "
                         f"and {len(stopped)} loop states")
    for level, stop in zip(levels, stopped):
        if isinstance(level, bool) or not isinstance(level, (int, float)) \
                or not math.isfinite(level) or level < 0:
            raise ValueError(f"dip level {level!r} is not a supply level in V")
        if not isinstance(stop, bool):
            raise ValueError(f"the dip to {level:g} V has loop state {stop!r}, not True or False")
    if len(set(levels)) != len(levels):
        raise ValueError("a dip level appears twice")

    recovered, unrecovered = [], []
    for level, taken in sorted(zip(levels, recoveries), key=lambda pair: pair[0]):
        if taken is None:
            unrecovered.append(level)
        elif isinstance(taken, bool) or not isinstance(taken, (int, float)) \
                or not math.isfinite(taken) or taken < 0:
            raise ValueError(f"the dip to {level:g} V reads {taken!r}, not a recovery time in s")
        else:
            recovered.append((level, taken * 1e6))
    stops = [level for level, stop in zip(levels, stopped) if stop]
    return recovered, unrecovered, max(stops) if stops else None


def plot_dip(runs, path):
    figure, axes = plt.subplots(**FIGURE)
    axes.axhline(RECOVERY_LIMIT, color="black", linestyle="--", linewidth=1,
                 label=f"{RECOVERY_LIMIT:g} us limit")
    bounds = False
    for corner, run in runs.items():
        temp, vdd = CONDITIONS[corner]
        recovered, unrecovered, stop = dip_points(run["levels"], run["recoveries"], run["stopped"])
        bounds = bounds or bool(unrecovered)
        label = f"{corner}, {temp} C, {vdd:g} V"
        if stop is not None:
            label += f", loops stop from {stop:.1f} V"
        shown = dict(recovered)
        levels = sorted([*shown, *unrecovered])

        # A dip that was not recovered breaks the line rather than joining it
        line, = axes.plot(levels, [shown.get(level, math.nan) for level in levels],
                          marker=DIP_MARKERS[corner], markersize=4, label=label)
        axes.plot(unrecovered, [DIP_WINDOW] * len(unrecovered), linestyle="none",
                  marker=DIP_MARKERS[corner], markersize=7, fillstyle="none", color=line.get_color())
    if bounds:
        axes.plot([], [], linestyle="none", marker="o", markersize=7, fillstyle="none", color="0.3",
                  label=f"open: not recovered in {DIP_WINDOW / 1000:g} ms, lower bound")
    axes.set_yscale("log")
    axes.set_yticks(RECOVERY_TICKS)
    axes.set_ylim(top=DIP_WINDOW * 1.6)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Dip level (V)")
    axes.set_ylabel("Recovery to 1% of I_REF (us)")
    axes.set_title("Recovery of I_REF after a 1 ms supply dip, mid code, extracted core",
                   fontsize=9)
    finish(figure, axes, path)


def model_run(corner):
    """The model bench at one corner: trimmed errors of its samples, noise density and PSRR."""
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, corner, model.TEST_TEMP, model.TEST_VDD)
        figures, outcomes, noise, psrr = model_bench.run_model()
    errors = [outcome.error_pct for outcome in outcomes if outcome.code >= 0]
    if len(errors) != len(outcomes):
        raise deck.BenchError(f"the procedure stopped on {len(outcomes) - len(errors)} model samples")
    return errors, noise, figures, psrr


def plot_noise(freqs, density, iref, path):
    figure, axes = plt.subplots(**FIGURE)
    axes.loglog(freqs, [value * 1e12 for value in density], label="output noise, .noise estimate")
    axes.axhline(model.shot_noise(iref) * 1e12, color="C1", linestyle="--",
                 label=f"shot noise of {iref * 1e9:.0f} nA")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise current (pA/sqrt(Hz))")
    axes.set_title("Output noise at tt, 27 C, 1.8 V, procedure's code, extracted core", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_psrr(curves, path):
    """Output current per volt of supply at each corner's procedure code, 27 C and 1.8 V."""
    figure, axes = plt.subplots(**FIGURE)
    for corner, (freqs, gain) in curves.items():
        axes.loglog(freqs, [value * 1e9 for value in gain], label=corner)
    axes.axhline(trim.TARGET_NA / 100, color="black", linestyle="--", linewidth=1,
                 label="1% of 100 nA per volt")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("I_REF change per supply volt (nA/V)")
    axes.set_title("Supply rejection at 27 C, 1.8 V, procedure's code, .ac estimate, extracted core",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "doc")
    if not os.path.exists(EXTRACTED):
        print(f"{EXTRACTED} is missing: run make extracted",
              file=sys.stderr)
        return 1

    # The mismatch runs take most of the time, so they are queued last. A
    # failure cancels every job that has not started yet.
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        try:
            drift_jobs = {corner: pool.submit(drift_run, corner) for corner in CORNERS}
            startup_jobs = {temp: pool.submit(startup_run, temp) for temp in STARTUP_TEMPS}
            corner_jobs = {corner: pool.submit(corner_run, corner) for corner in CORNERS}
            dip_jobs = {corner: pool.submit(dip_run, corner) for corner in CORNERS}
            model_jobs = {corner: pool.submit(model_run, corner) for corner in CORNERS}
            trim_jobs = {corner: pool.submit(samples.trim_samples, SIGNOFF_CORNERS[corner])
                         for corner in CORNERS}
            curves = {corner: job.result() for corner, job in drift_jobs.items()}
            runs = {temp: job.result() for temp, job in startup_jobs.items()}
            corners = {corner: job.result() for corner, job in corner_jobs.items()}
            dips = {corner: job.result() for corner, job in dip_jobs.items()}
            models = {corner: job.result() for corner, job in model_jobs.items()}
            errors = {SIGNOFF_CORNERS[corner]: job.result() for corner, job in trim_jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    plot_drift(curves, os.path.join(folder, "drift.png"))
    plot_startup(runs, os.path.join(folder, "startup.png"))
    plot_supply(corners, os.path.join(folder, "iref_vdd.png"))
    plot_output(corners, os.path.join(folder, "iref_output.png"))
    plot_code(corners, os.path.join(folder, "iref_code.png"))
    plot_dip(dips, os.path.join(folder, "dip.png"))

    plot_trim_histogram({SIGNOFF_CORNERS[corner]: run[0] for corner, run in models.items()}, errors,
                        os.path.join(folder, "trim_error.png"))
    freqs, density = models["tt"][1]
    plot_noise(freqs, density, trim.TARGET_NA * 1e-9, os.path.join(folder, "noise.png"))
    plot_psrr({corner: run[3] for corner, run in models.items()}, os.path.join(folder, "psrr.png"))

    for corner, run in corners.items():
        print(f"{corner}: reading {run['reading_na']:.2f} nA, code {run['code']}, "
              f"supply {min(run['supply']):.2f} to {max(run['supply']):.2f} nA, "
              f"output {min(run['output']):.2f} to {max(run['output']):.2f} nA, "
              f"codes {min(run['codes']):.2f} to {max(run['codes']):.2f} nA")
    for corner, run in dips.items():
        level = run["figures"]["recovery_level_v"]
        missed = [f"{value:.1f}" for value, taken in zip(run["levels"], run["recoveries"]) if taken is None]
        line = (f"{corner}: dip recovery at worst {'over ' if missed else ''}"
                f"{run['figures']['recovery_us']:.1f} us ({level:.1f} V)")
        if missed:
            line += f", not recovered in {DIP_WINDOW / 1000:g} ms at {', '.join(missed)} V"
        print(f"{line}, gmin {run['gmin']:g}")
    for corner, values in errors.items():
        print(f"{corner}: trim error {min(values):+.3f}% to {max(values):+.3f}% "
              f"over {len(values)} samples")
    for corner, (values, _, figures, _) in models.items():
        print(f"{corner}: model trim error {min(values):+.3f}% to {max(values):+.3f}% over "
              f"{len(values)} samples, trim yield {figures['trim_yield_pct']:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
