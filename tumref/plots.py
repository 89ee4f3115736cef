# ----------------------------------------------------------------------------
# plots.py    datasheet curves from the extracted core
# ----------------------------------------------------------------------------
"""Writes doc/drift.png and doc/startup.png (make plots).

Both curves are simulated here with the kit's corner models, the core's
extracted netlist (build/extracted/tumref_core.spice, from signoff extract)
and the schematics of the start-up and the sink: I_REF after the procedure's
code from 0 C to 70 C at each corner, and the power-up at tt at both ends of
the temperature range.
"""

import concurrent.futures
import os
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tumref import benches, measure  # noqa: E402

ROOT = benches.ROOT
MACRO = os.path.join(ROOT, "macro")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "tumref_core.spice")
SCHEMATICS = ("tumref_startup", "tumref_sink")
CORNERS = ("tt", "ss", "ff")
STARTUP_TEMPS = (0, 70)
FIGURE = dict(figsize=(6.4, 3.6), dpi=100)


def write_inputs(folder, corner, temp, vdd):
    """Header and netlist files in the form that the command benches read."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f".lib {benches.kit_library()} {corner}\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f".include {EXTRACTED}\n")
        handle.write("".join(f".include {os.path.join(MACRO, name)}.spice\n" for name in SCHEMATICS))
    return header, netlist


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def use_inputs(folder, corner, temp, vdd):
    """Point the command benches' deck head and runner at this folder."""
    header, netlist = write_inputs(folder, corner, temp, vdd)
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)


def drift_run(corner):
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, corner, 27, 1.8)
        _, choice, loops = benches.drift_curve()
    return choice.code, [loop[0] * 1e9 for loop in loops]


def startup_run(temp):
    """The startup bench's own deck at tt and 1.8 V."""
    with tempfile.TemporaryDirectory() as folder:
        use_inputs(folder, "tt", temp, 1.8)
        benches.run_ngspice(benches.deck_lines("startup"), "startup")
        time, vectors = measure.read_vectors(os.path.join(folder, "startup.dat"),
                                             ("iref", "iptc", "intc"))
    return time, vectors


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def plot_drift(curves, path):
    figure, axes = plt.subplots(**FIGURE)
    for corner, (code, currents) in curves.items():
        axes.plot(benches.DRIFT_TEMPS, currents, marker="o", label=f"{corner}, code {code}")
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


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "doc")
    if not os.path.exists(EXTRACTED):
        print(f"{EXTRACTED} is missing: run signoff extract signoff/core.toml tumref_core",
              file=sys.stderr)
        return 1
    with concurrent.futures.ProcessPoolExecutor(max_workers=5) as pool:
        drift_jobs = {corner: pool.submit(drift_run, corner) for corner in CORNERS}
        startup_jobs = {temp: pool.submit(startup_run, temp) for temp in STARTUP_TEMPS}
        curves = {corner: job.result() for corner, job in drift_jobs.items()}
        runs = {temp: job.result() for temp, job in startup_jobs.items()}
    plot_drift(curves, os.path.join(folder, "drift.png"))
    plot_startup(runs, os.path.join(folder, "startup.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
