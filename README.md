# tumref

tumref is a trimmed 100 nA current reference, a hard macro for the always-on
domain of an application processor on SKY130. It runs from 1.6 V to 2.0 V and
0 C to 70 C on about 0.7 uA besides its output, and it uses no resistor. Two
beta-multiplier loops make currents with opposite temperature coefficients. In
the PTC loop the gate of the MOS resistor MR1 sits on one bias diode MB1; in
the NTC loop the gate of MR2 sits on a diode MB2 stacked on a subthreshold
diode MB3 (nfet_01v8_lvt). Cascoded PMOS copies of both loop currents are
added in an NMOS sum diode, which drives a 5-bit binary-weighted trim mirror,
and a cascoded NMOS sink delivers I_REF. A ratioed start-up pulls each loop on
at power-up, releases it once it carries current of its own, and keeps a
small pull-down on its detector so that a loop stopped by a supply dip is
started again.

## 1. Block diagram

The diagram shows the signal flow between the blocks under macro/.

```
VDD ─┬──────────────────┬───────────────────────┬─────────────────────┬──────
     │                  │ VGP_PTC, VCP_PTC      │ VGP_NTC, VCP_NTC    │
 tumref_startup ◄──── sense copy ───────────── sense copy             │
     │  pull ──────────►│               pull ──►│                     │
     │             tumref_ptc              tumref_ntc           tumref_sink
     │             K = 8, MR1 on MB1       K = 8, MR2 on MB2+MB3  cascode, VCASN
     │                  │ a I_PTC               │ b I_NTC             │
     │  pre-charge ────►└────────► ISUM ◄───────┘                     │
     │       tumref_trim: cascoded diode 16 u ─► 32 u + TRIM[4:0] x (16,8,4,2,1) u
     │                            │ NCAS                              │
     │                            └──────────────► cascode ─────────► IOUT
VSS ─┴──────────────────────────────────────────────────────────────────────
              tumref_core = tumref_ptc + tumref_ntc + tumref_trim
```

The loops run at 76 nA (PTC) and 72 nA (NTC) a branch at tt and 27 C. From
0 C to 70 C the PTC loop rises from 74 nA to 80 nA and the NTC loop falls
from 81 nA to 61 nA (startup bench at tt, schematic). The copies a = 4/3 and
b = 1/4 of a loop unit, which carries a quarter of the loop current, are
weighted so that the two slopes cancel in I_SUM.

## 2. Pins

The macro has eight pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | always-on supply, 1.6 V to 2.0 V |
| VSS | ground | substrate and source ground |
| TRIM4 to TRIM0 | input | static trim code at CMOS levels; mid code 10000 |
| IOUT | output | sinks I_REF; compliance 0.4 V to 1.4 V |

I_REF = I_SUM (32 + code) / 16, 100 nA at the mid code. The tester reads
I_REF at 27 C and 1.8 V with the mid code, and `python3 -m tumref.trim
READING_NA` returns the code.

## 3. Results

The table gives each row of the specification with its worst figure over the
three corners (tt 27 C 1.8 V, ss 0 C 1.6 V, ff 70 C 2.0 V). Every transistor
figure comes from the schematic netlists with junction areas and estimated
wire loads, because the core is not drawn yet.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| iref_typical | 95 nA to 105 nA | 101.05 nA | tt, 27 C, 1.8 V | schematic |
| iref_corners | -9% to +9% | +1.02% | tt, 27 C, 1.8 V | schematic |
| iref_trimmed | -3% to +3%, 30 samples a corner | +1.49% | ss, sample 25 | schematic |
| drift | 4% | 0.35% | ff | schematic |
| drift_stretch | 2% | 0.35%, met | ff | schematic |
| line | 2% | 0.16% | ff, 0 C | schematic |
| supply_current | 1.0 uA | 0.717 uA | tt, 27 C, 1.8 V | schematic |
| supply_current_stretch | 0.6 uA | 0.717 uA, missed | tt, 27 C, 1.8 V | schematic |
| startup_time | 200 us | 144.5 us | ss, 70 C, 1.6 V | schematic |
| startup_loops | at least 5 nA | 59.9 nA | ff, 70 C, 2.0 V | schematic |
| compliance | 1% | 0.090% | ss, 0 C, 1.6 V | schematic |
| trim_yield | at least 99% | not built | | model |
| model_drift_agreement | 0.5 pp | not built | | model |

The same run recorded figures that no row locks. The crossings (ss at 2.0 V,
ff at 1.6 V) meet every row above, with start-up by 137 us and line 0.16%.
After a 1 ms supply dip, I_REF is back within 1% of its earlier value 47 us
to 116 us after the supply returns from 0.9 V, and 110 us to 307 us after it
returns from 0.5 V.

Every figure comes from one `make corners` run on the committed netlists
(iref_typical and supply_current are rows of the tt corner only). CI repeats
the rows through `signoff run`. The curves below come from `make plots`, on
the schematic.

![I_REF after trim against temperature](doc/drift.png)

![Power-up at tt](doc/startup.png)

## 4. Set-up and use

A fresh machine with the SKY130 PDK under PDK_ROOT, ngspice and the sign-off
command needs two commands:

    make typical     # every bench at tt, 1.8 V, 27 C
    make check       # tests, signoff run on every configuration, pending list

`make corners` runs every bench at every corner, with the supply-dip bench and
the crossings that the ranges allow (ss at 2.0 V, ff at 1.6 V), then the
fixed-seed mismatch run. `make trim CORNER=ss` runs the production trim
procedure on that corner's transistor netlist and prints the code and the
reading it used. `make op` writes doc/operating_point.rst, and `make plots`
writes the two curves (it needs matplotlib).

The project needs `signoff`, its sign-off command, on the PATH. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which
`make check` prints. CI runs `.ci/run`, which installs what is missing and
calls `make check`. Two whole CI runs on a clean clone took 999 s and
1049 s of wall time on the 8-core machine of this workplace, most of it in
the 93 runs of the trim bench (90 of them mismatch samples).

## 5. Documents

The documents below hold the design's detail.

| Document | Holds |
|---|---|
| doc/operating_point.rst | every device at tt 27 C 1.8 V and ss 0 C 1.6 V, and each loop's gain (generated by `make op`) |
| doc/design_review.rst | faults found in the plan, their fixes and what covers them |
| doc/failures.rst | design failures met in simulation, with cause and fix |
| signoff/pending | every row, part and figure not yet met or built, with its reason |
