# ----------------------------------------------------------------------------
# deadstate.py    start-up injection with both loops held dead
# ----------------------------------------------------------------------------
"""The start-up block alone, with both loops held dead.

Each loop's VGP and VCP are tied to VDD through their own 0 V sources, and
ISUM to VSS, so the loops can never carry current of their own. The source
on each VGP meters the injection drawn out of that gate. A start-up that
keeps its injection on pulls I_K out of both VGP gates whatever the state
of the loops. One that kills it leaves a released macro with both loops dead
as a DC solution, and its injection then reads picoamps.

One run powers the block up through the benches' supply and holds it for
1 ms, and another solves its operating point with the supply at the
corner's value. Both figures are the weaker loop's injection in nA. A third
run dips the supply to 0 V for 10 ms after power-up, and gives the dip
reset's held node H's droop over it.
"""

import math
import os

from tumref import measure
from tumref.deck import ROOT, BenchError, row_condition, run_ngspice

RAMP = measure.RAMP                     # s, the benches' supply ramp
HELD_START = 3 * RAMP                   # s, injection judged from here
HELD_END = 1e-3                         # s, end of the power-up run
HELD_STEP = 1e-6                        # s, largest time step
HOLD_START = 5e-3                       # s, the held node's dip falls here
HOLD_DIP = 10e-3                        # s at 0 V
GATES = ("VGP_PTC", "VCP_PTC", "VGP_NTC", "VCP_NTC")
HELD_VECTORS = ("iptc", "intc", "vinj_p", "vinj_n")
OP_VALUES = ("op_ptc_a", "op_ntc_a", "op_vinj_p_v", "op_vinj_n_v")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def block_head(title, supply):
    """Title, header, netlist, the supply and the block with its loops held dead."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT}/bench/harness.spice", supply,
             "XSUPPLY SRC VDD 0 bench_supply",
             "XSTARTUP VDD 0 VGP_PTC VCP_PTC VGP_NTC VCP_NTC ISUM tumref_startup"]

    # Loop gates
    lines += [f"VHOLD_{gate} VDD {gate} 0" for gate in GATES]
    lines.append("VHOLD_ISUM ISUM 0 0")

    # The leakers carry well under 1 pA at 0 C, which ngspice's default gmin
    # of 1 pA/V would swamp.
    lines += [".option gmin=1e-15", ".option method=gear"]
    return lines


def meters():
    """Control lines that name both injections and both reference nodes."""
    return ["let iptc = i(vhold_vgp_ptc)",
            "let intc = i(vhold_vgp_ntc)",
            "let vinj_p = v(xstartup.vinj_p)",
            "let vinj_n = v(xstartup.vinj_n)"]


def held_deck(vdd):
    """Power-up through the benches' supply, held for HELD_END."""
    lines = block_head("tumref dead-state bench: both loops held dead through power-up",
                       f"Vsupply SRC 0 DC {vdd:g} PWL(0 0 {RAMP:g} {vdd:g})")
    lines += [".control",
              "save i(vhold_vgp_ptc) i(vhold_vgp_ntc) v(xstartup.vinj_p) v(xstartup.vinj_n)",
              f"tran {HELD_STEP / 10:g} {HELD_END:g} 0 {HELD_STEP:g}"]
    lines += meters()
    lines += [f"wrdata held.dat {' '.join(HELD_VECTORS)}", ".endc", ".end"]
    return lines


def hold_deck(vdd):
    """Power-up, then a dip to 0 V of HOLD_DIP with 10 us edges."""
    fall = HOLD_START
    points = [(0, 0), (RAMP, vdd), (fall, vdd), (fall + RAMP, 0),
              (fall + RAMP + HOLD_DIP, 0), (fall + 2 * RAMP + HOLD_DIP, vdd)]
    source = "Vsupply SRC 0 DC {:g} PWL({})".format(
        vdd, " ".join(f"{t:.9g} {v:.9g}" for t, v in points))
    lines = block_head("tumref dead-state bench: the held node through a 10 ms dip to 0 V", source)
    lines += [".control", "save v(xstartup.h)",
              f"tran 1u {fall + RAMP + HOLD_DIP:.9g} 0 20u uic",
              f"meas tran hold_before find v(xstartup.h) at={fall:.9g}",
              f"meas tran hold_after find v(xstartup.h) at={fall + RAMP + HOLD_DIP:.9g}",
              'echo "hold_before_v = $&hold_before"', 'echo "hold_after_v = $&hold_after"',
              ".endc", ".end"]
    return lines


def op_deck(vdd):
    """The operating point with the supply held at vdd."""
    lines = block_head("tumref dead-state bench: operating point with both loops held dead",
                       f"Vsupply SRC 0 DC {vdd:g}")
    lines += [".control", "op"] + meters()
    lines += [f'echo "{name} = $&{vector}"' for name, vector in zip(OP_VALUES, HELD_VECTORS)]
    lines += [".endc", ".end"]
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def least_after(time, values, start):
    """The least value from start to the end of the run."""
    inside = [value for t, value in zip(time, values) if t >= start]
    if not inside:
        raise BenchError(f"the run holds no samples after {start:g} s")
    if not all(math.isfinite(value) for value in inside):
        raise BenchError("a value is not finite")
    return min(inside)


def held_figures(time, vectors, start=HELD_START, end=HELD_END):
    """Least injection of each loop and of the weaker one from start to the end, and VINJ for the log.

    The window opens 20 us after the end of the ramp. The injection passes
    5 nA within 8 us of the end of the ramp, and until then the meters read
    displacement currents down to -6 nA, which a window opened at the end of
    the ramp would take for the injection.
    """
    if not time or time[-1] < end * (1 - 1e-6):
        raise BenchError(f"the run stopped at {time[-1] if time else 0:g} s, not {end:g} s")
    missing = [name for name in HELD_VECTORS if len(vectors.get(name, ())) != len(time)]
    if missing:
        raise BenchError(f"the run lacks {', '.join(missing)}")
    ptc = least_after(time, vectors["iptc"], start)
    ntc = least_after(time, vectors["intc"], start)
    return {
        "held_injection_na": min(ptc, ntc) * 1e9,
        "held_ptc_na":       ptc * 1e9,
        "held_ntc_na":       ntc * 1e9,
        "vinj_p_end_v":      vectors["vinj_p"][-1],
        "vinj_n_end_v":      vectors["vinj_n"][-1],
        "vinj_p_least_v":    least_after(time, vectors["vinj_p"], start),
        "vinj_n_least_v":    least_after(time, vectors["vinj_n"], start),
    }


def op_figures(values):
    """The weaker loop's injection at the operating point, each loop's, and VINJ for the log."""
    missing = [name for name in OP_VALUES if name not in values]
    if missing:
        raise BenchError(f"the operating point lacks {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in OP_VALUES):
        raise BenchError("a value of the operating point is not finite")
    return {
        "op_injection_na": min(values["op_ptc_a"], values["op_ntc_a"]) * 1e9,
        "op_ptc_na":       values["op_ptc_a"] * 1e9,
        "op_ntc_na":       values["op_ntc_a"] * 1e9,
        "op_vinj_p_v":     values["op_vinj_p_v"],
        "op_vinj_n_v":     values["op_vinj_n_v"],
    }


def hold_figures(values):
    """The held node's droop over the dip, with its value before and after."""
    missing = [name for name in ("hold_before_v", "hold_after_v") if name not in values]
    if missing:
        raise BenchError(f"the hold run lacks {', '.join(missing)}")
    before, after = values["hold_before_v"], values["hold_after_v"]
    if not (math.isfinite(before) and math.isfinite(after)) or before <= 0:
        raise BenchError(f"the held node reads {before!r} V before the dip")
    return {"hold_droop_v": before - after, "hold_before_v": before, "hold_after_v": after}


def read_held(folder):
    """Time and vectors of held.dat."""
    try:
        return measure.read_vectors(os.path.join(folder, "held.dat"), HELD_VECTORS)
    except measure.MeasurementError as error:
        raise BenchError(str(error))


def read_op(log):
    """The operating point's values as the deck echoed them."""
    try:
        return measure.printed_figures(log, OP_VALUES)
    except measure.MeasurementError as error:
        raise BenchError(str(error))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def deadstate_bench():
    """held_injection_na after power-up, op_injection_na at DC and the held node's droop."""
    _, vdd = row_condition()
    folder = os.environ.get("SIGNOFF_DIR") or "."

    # An aborted transient inside a control section need not end ngspice
    # with an error, so the log is searched as well.
    log = run_ngspice(held_deck(vdd), "held")
    if measure.nonconvergence(log):
        raise BenchError("the power-up run did not converge (held.log)")
    figures = held_figures(*read_held(folder))

    figures.update(op_figures(read_op(run_ngspice(op_deck(vdd), "op"))))

    log = run_ngspice(hold_deck(vdd), "hold")
    if measure.nonconvergence(log):
        raise BenchError("the hold run did not converge (hold.log)")
    try:
        figures.update(hold_figures(measure.printed_figures(log, ("hold_before_v", "hold_after_v"))))
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return figures
