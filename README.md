# tumref

tumref is a trimmed 100 nA current reference, a hard macro for the always-on
domain of an application processor on SKY130. It runs from 1.6 V to 2.0 V and
0 C to 70 C on about 0.9 uA besides its outputs, and it uses no resistor. Two
beta-multiplier loops make currents with opposite temperature coefficients. In
the PTC loop the gate of the MOS resistor MR1 sits on one bias diode MB1; in
the NTC loop the gate of MR2 sits on a diode MB2 stacked on a diode MB3
(nfet_01v8_lvt) in moderate inversion, just below its threshold. Cascoded PMOS
copies of both loop currents are added in an NMOS sum diode, which drives a
5-bit binary-weighted trim mirror. The trimmed current feeds a bias tree,
tumref_tree, whose cascoded PMOS master sources 100 nA at ISRC through a 1:1
copy and feeds a cascoded NMOS master, whose four 1:1 copies sink 100 nA each
at IOUT and ISNK1 to ISNK3. A
ratioed start-up pulls each loop on at power-up and releases it once it
carries current of its own. After release it draws only leakage. A dip reset
pulls both detectors low while the supply lies well below its value before a
dip, so that loops stopped by the dip start again as at power-up when the
supply returns, and an off NMOS leaker on each detector node re-arms a loop
that stops with the supply held. Today only the core, tumref_core, is drawn. It holds both loops
and the trim mirror, and its ratioed devices share one diffusion geometry. The
start-up and the bias tree are still schematics, whose devices carry the SA
and SB of a contacted strip, and the whole macro with its LEF abstract is not
drawn yet. Every row is signed off on Magic's extraction of the core with each
device's drawn SA and SB added, beside the schematics of the other blocks, so
that the kit's length-of-diffusion stress term is simulated.
An error and noise model, fitted to simulations of the macro at each corner,
predicts I_REF against temperature, supply and code with its mismatch spread.
The datasheet, doc/datasheet.rst, gives the macro's characteristics and
curves.

## 1. Block diagram

The diagram shows the signal flow between the blocks under macro/.

```
VDD ─┬──────────────────┬───────────────────────┬──────────────────────┬─────
     │                  │ VGP_PTC, VCP_PTC      │ VGP_NTC, VCP_NTC     │
 tumref_startup ◄──── sense copy ───────────── sense copy              │
     │  pull ──────────►│               pull ──►│                      │
     │             tumref_ptc              tumref_ntc             tumref_tree
     │             K = 8, MR1 on MB1       K = 8, MR2 on MB2+MB3   VCASN, VCTP
     │                  │ a I_PTC               │ b I_NTC              │
     │  pre-charge ────►└────────► ISUM ◄───────┘                      │
     │       tumref_trim: cascoded diode 16 u ─► 32 u + TRIM[4:0] x (16,8,4,2,1) u
     │                            │ NCAS                               │
     │                            └─► cascode ─► MP ─┬─► copy ───────────► ISRC
     │                                               └─► copy ─► MN ─┬───► IOUT
     │                                                               ├───► ISNK1
     │                                                               ├───► ISNK2
     │                                                               └───► ISNK3
VSS ─┴─────────────────────────────────────────────────────────────────────────
              tumref_core = tumref_ptc + tumref_ntc + tumref_trim
```

The loops run at 76 nA (PTC) and 72 nA (NTC) a branch at tt and 27 C. From
0 C to 70 C the PTC loop rises from 74 nA to 80 nA and the NTC loop falls
from 81 nA to 61 nA (supply bench at tt, extracted core). The copies a = 4/3
and b = 1/4 of a loop unit, which carries a quarter of the loop current, are
weighted so that the two slopes cancel in I_SUM.

## 2. Pins

The macro has twelve pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | always-on supply, 1.6 V to 2.0 V |
| VSS | ground | substrate and source ground |
| TRIM4 to TRIM0 | input | static trim code at CMOS levels; mid code 10000; must be driven, never left floating |
| IOUT | output | sinks I_REF; the next stage is a PMOS diode to VDD; compliance 0.4 V to 1.4 V |
| ISNK1 to ISNK3 | output | sink 100 nA each, like IOUT; compliance 0.4 V to 1.4 V |
| ISRC | output | sources 100 nA; the next stage is an NMOS diode to VSS; compliance 0.2 V to VDD - 0.4 V |

I_REF = I_SUM (32 + code) / 16, 100 nA at the mid code, and every output
copies it 1:1. The tester reads IOUT at 27 C and 1.8 V with the mid code, and
`python3 -m tumref.trim READING_NA` prints the code, in decimal and as the
levels of TRIM4 to TRIM0. A reading that no code brings within 3% of 100 nA
ends with a line that rejects the part and exit status 3, so that a tester
script cannot bin it as trimmed.

The outputs have no enable, because the consumers in the always-on domain
never turn off, and a copy switched off would move its channel charge onto
the shared master gate and upset every other output for about 100 us. An
output that a chip does not use is tied to its far rail: a sink to VDD,
ISRC to VSS. ISRC passes through four devices that IOUT does not share (its
own PMOS copy, the copy that feeds MN, MN and IOUT's copy), so its limit
after trim is ±4% where the sinks keep ±3%.

## 3. Results

The table gives each row of the specification, and the rows of the project's
own, with its worst figure over the three corners (tt 27 C 1.8 V, ss 0 C 1.6
V, ff 70 C 2.0 V). Every figure comes from one `signoff run
signoff/tumref.toml --release` at the commit that this README describes, on
the annotated extraction of the core (Magic, capacitance only, with each
device's drawn SA and SB) with the schematic start-up and bias tree. The
table calls that view "extracted core, schematic start-up and tree". signoff
itself prints such a row as met "on the schematic" (for example "row
iref_corners, met on the schematic"), because it gives that label to every run
in which any listed block is a schematic, although the core is its annotated
extraction. The label stays until every block is drawn. The model's rows come
from its bench in the same run, fitted to simulations of that view.
iref_typical, tree_typical, supply_current and model_drift_agreement are
rows of the tt corner only. The datasheet (doc/datasheet.rst, section 5) gives the minimum,
typical and maximum of each figure and its conditions.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| iref_typical | 95 nA to 105 nA | 101.02 nA | tt, 27 C, 1.8 V | extracted core, schematic start-up and tree |
| iref_corners | -9% to +9% | +0.98% | tt, 27 C, 1.8 V | extracted core, schematic start-up and tree |
| iref_trimmed | -3% to +3%, 30 samples a corner | +1.19% | ss, sample 24 | extracted core, schematic start-up and tree |
| drift | 4% | 0.34% | ff | extracted core, schematic start-up and tree |
| drift_stretch | 2% | 0.34%, met | ff | extracted core, schematic start-up and tree |
| line | 2% | 0.23% | ff, 0 C | extracted core, schematic start-up and tree |
| supply_current | 1.0 uA, every output loaded | 0.907 uA | tt, 27 C, 1.8 V | extracted core, schematic start-up and tree |
| supply_current_stretch | 0.6 uA | 0.907 uA, missed | tt, 27 C, 1.8 V | extracted core, schematic start-up and tree |
| startup_time | 200 us | 166.4 us | ss, 70 C, 1.6 V | extracted core, schematic start-up and tree |
| startup_loops | at least 5 nA | 60.0 nA | ff, 70 C, 2.0 V | extracted core, schematic start-up and tree |
| compliance | 1% | 0.084% | ss, 0 C, 1.6 V | extracted core, schematic start-up and tree |
| trim_yield | at least 99% of 1000 samples | 100% | every corner | model |
| model_drift_agreement | 0.5 pp | 0.10 pp | tt, 27 C, 1.8 V | model |
| tree_typical (own) | 95 nA to 105 nA, every output | 101.00 nA to 101.02 nA | tt, 27 C, 1.8 V | extracted core, schematic start-up and tree |
| tree_trimmed_sinks (own) | -3% to +3%, every sink, 30 samples a corner | +2.43% | ISNK2, tt, sample 8 | extracted core, schematic start-up and tree |
| tree_trimmed_source (own) | -4% to +4%, ISRC, 30 samples a corner | +3.40% | tt, sample 8 | extracted core, schematic start-up and tree |
| tree_drift (own) | 4%, every output | 0.34% | ISRC, ff | extracted core, schematic start-up and tree |
| tree_compliance (own) | 1%, every output | 0.084% | every sink, ss | extracted core, schematic start-up and tree |
| tree_startup (own) | 200 us, every output | 166.4 us | IOUT, ss, 70 C | extracted core, schematic start-up and tree |
| startup_final (own) | 90 nA to 110 nA | 98.65 nA to 103.76 nA | ss, 0 C and ff, 0 C | extracted core, schematic start-up and tree |
| startup_idle (own) | 1 nA | 0.56 nA | ff, 70 C, 2.0 V | extracted core, schematic start-up and tree |
| lod_iref_shift (own) | -3% to +3% | -0.12% | ss | extracted core, schematic start-up and tree |
| lod_drift (own) | 1% | 0.34% | ff | extracted core, schematic start-up and tree |
| startup_loops_mismatch (own) | at least 5 nA, 10 samples | 57.2 nA | ff, 70 C, sample 4 | extracted core, schematic start-up and tree |
| startup_time_mismatch (own) | 200 us, 10 samples | 150.1 us | ff, 70 C, sample 8 | extracted core, schematic start-up and tree |
| startup_dead_held (own) | at least 5 nA | 65.0 nA | ss, 70 C | schematic start-up alone |
| startup_dead_op (own) | at least 5 nA | 65.0 nA | ss, 70 C | schematic start-up alone |
| dip_recovery (own) | 1000 us | 143.6 us | ss, 0 C, 1.6 V | extracted core, schematic start-up and tree |
| dip_trigger (own) | at least 0.1 V | 0.2 V | ss, 0 C; ss, 70 C; tt, 70 C | extracted core, schematic start-up and tree |
| dip_hold (own) | 0.1 V | 0.078 V | ff, 70 C, 2.0 V | schematic start-up alone |
| core_iref (core.toml) | 90 nA to 110 nA | 98.7 nA to 103.6 nA | ss and ff | extracted core, schematic start-up and tree |

Both configurations were run with `--release` at the same commit. `signoff
run signoff/tumref.toml --release` ended with "SIGNOFF PASS tumref: 3
passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals": the
lock, every row (spec, 28 of 28 items) and the four planted circuit faults.
isnk2_half_width, ISNK2's copy at half the width of its siblings, was caught
by tree_typical, where ISNK2 read 45.80 nA. detector_without_reference was
caught by startup_loops: the weaker loop read 0.85 nA to 1.71 nA 200 us
after the ramp at tt and at ss, 70 C, and at ss, 0 C the loop guard gave no
figure, because the NTC loop was still below 5 nA at the end of the run (at
ff it read 5.5 nA and 76.1 nA). trim_units_minimum was caught by trim_yield,
which fell to 97.0% at tt and 95.8% at ff (99.1% at ss). dip_flag_unset,
the dip reset's flag device with its gate on the held node, was caught by
dip_recovery at ss, 0 C, where the dip to 0.6 V was not recovered within
2 ms. At tt, 27 C the flag device's own leakage still set the flag in each
dip (133.7 us), and at ff, 70 C it held the reset on, so that I_REF read
1.11 uA before the first dip and the row read 34.9 us against that value. `signoff run signoff/core.toml --release` ended
with "SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals":
lock, pex, LVS, DRC, core_iref and the layout fault bit2_unit_on_bit1, which
fails LVS. The stretch row supply_current_stretch is printed as missed and
gates nothing; it stays in signoff/pending with its figure.

The tree's rows hold every output to the figures that IOUT's rows hold,
read in the same runs. The table gives each output's worst figure over the
corners, and for the trimmed error over the 30 mismatch samples of each
corner (release run, extracted core, schematic start-up and tree). Without
mismatch the four sinks are alike to four digits.

| Output | Mid code at tt | Error after trim | Drift | Compliance | Settling |
|---|---|---|---|---|---|
| IOUT | 101.02 nA | -1.07% to +1.19% (ff sample 3, ss sample 24) | 0.34%, ff | 0.084%, ss | 166.4 us, ss, 70 C |
| ISNK1 | 101.02 nA | -1.54% to +1.72% (ss sample 22, ff sample 13) | 0.34%, ff | 0.084%, ss | 166.4 us, ss, 70 C |
| ISNK2 | 101.02 nA | -1.81% to +2.43% (ff sample 3, tt sample 8) | 0.34%, ff | 0.084%, ss | 166.4 us, ss, 70 C |
| ISNK3 | 101.02 nA | -2.11% to +2.17% (ff sample 3, tt sample 8) | 0.34%, ff | 0.084%, ss | 166.4 us, ss, 70 C |
| ISRC | 101.00 nA | -3.26% to +3.40% (ff sample 3, tt sample 8) | 0.34%, ff | 0.030%, ff | 163.4 us, ss, 70 C |
| Limit | 95 nA to 105 nA | ±3%, ISRC ±4% | 4% | 1% | 200 us |

The supply current is judged with every output on its next stage. Only
ISRC's delivered current passes the macro's VDD pin, so the supply bench
subtracts it alone, and the macro draws 0.907 uA at tt, 27 C and 1.8 V
(0.860 uA to 0.955 uA over the corners at 0 C, 27 C and 70 C). The tree's
masters carry 200 nA of that inside the macro. With each output's load
removed in turn the figure stays at 0.907 uA (supply bench, same run).

The lod rows compare the annotated extraction with the same netlist stripped
of its SA and SB. On the drawing of the third release, whose series copies
were one diffusion with uncontacted inner nodes, the untrimmed current read
9.6% low and the drift after trim 1.72% at tt (lod bench, one run a corner
before the repair, doc/failures.rst). With every ratioed unit drawn alike the
shift is -0.10% to -0.12% and the drift 0.23% to 0.34%.

The model bench fits the model at each corner to the macro's own curves on
the annotated extraction and trims 1000 fixed-seed model samples with the
production procedure. Each parameter is fitted from its own block quantity,
and the bench checks the fits on the codes of odd parity and on 70 C, which
they did not see (worst 0.022% and 0.68%, against bounds of 0.5% and 1%).
Its trim yield is 100% at every corner, and its drift lies 0.10 pp to
0.11 pp below the transistors'. Its mismatch sigmas, taken from the kit's
coefficients, lie inside the 95% intervals of the 30 transistor samples at
every corner (make corners): 4.37% untrimmed at tt against 4.32% (3.44% to
5.81%), and a trim-unit sigma of 1.67% against 1.82% (1.63% to 2.06%). The
core is unchanged since the fifth release, but its 30 fixed-seed samples
drew other values once the start-up gained the dip reset's devices, so the
sample sigmas and trimmed errors differ from that release's. The datasheet (section 9) sets its
predictions beside the transistors and lists what it leaves out.

The start-up's own supply current after release (startup_idle) is summed in
the supply bench over the channel and junction currents of every start-up
device tied to VDD, the dip reset's diode included. It lies between
0.19 nA at ss, 0 C and 0.56 nA at ff, 70 C (0.03 nA to 0.33 nA before the
dip reset). At power-up I_REF overshoots before it settles, as the next table
shows (startup bench, same run).

| Corner | Peak at 0 C | Peak at 70 C | Settled by, 0 C | Settled by, 70 C |
|---|---|---|---|---|
| tt, 1.8 V | 217 nA | 238 nA | 143.8 us | 153.2 us |
| ss, 1.6 V | 139 nA | 146 nA | 162.0 us | 166.4 us |
| ff, 2.0 V | 376 nA | 404 nA | 131.5 us | 144.2 us |

One `make corners` run at the same commit recorded the figures that no row
locks. The crossings (ss at 2.0 V, ff at 1.6 V) meet every row above, with
every output settled by 154.6 us, line 0.23%, startup_idle at most 0.50 nA,
dip_recovery at most 137.6 us and dip_trigger at least 0.2 V.

The start-up's dip reset pulls both detectors low while the supply lies
well below a node that holds the supply's level before the dip, so that the
supply's return is a fresh power-up. The dip bench dips the supply for 1 ms
to every level from 0.1 V below its value down to 0 V, and I_REF was back
within 1% by 118.5 us to 147.4 us after the worst dip at every corner and
both temperature ends (release run). The reset started the injection again
from every dip at or below 0.9 V to 1.6 V, 0.2 V to 0.8 V above the highest
level at which a loop stopped (rows dip_recovery and dip_trigger). The
trigger bench of make corners repeats the trigger with each dip 1 ms after
its own power-up, where the held node lags most, and found margins of
0.2 V to 0.8 V. Before the reset, dips to 0.5 V or 0.6 V were not recovered
within 2 ms at tt and at ss, 0 C. A loop that stops with the supply held is
not a dip, and only the leakers re-arm it: the dead-start bench, which
starts with both loops dead and the supply at its value, read 34.0 ms at
tt, 382 ms at ss, 0 C and 1.84 ms at ff, 70 C (make corners, gmin 1e-15).
The datasheet (section 7.4) gives the sweep's curve, the reset's trigger
and what a consumer sees during and after a dip.

![Recovery after a 1 ms supply dip](doc/dip.png)

The curves below come from `make plots`, on the annotated extraction of the
core with the schematic start-up and bias tree. The datasheet holds the others (against the
supply, the output voltage and the code, the noise density and the model's
histogram of the trimmed error).

![I_REF after trim against temperature](doc/drift.png)

![Power-up at tt](doc/startup.png)

## 4. Layout

The core is drawn by the klayout.db scripts under layout/, one for each block
and one for the core, which take every W and L from the block netlists under
macro/. Each block is a column of device rows. Every terminal of a row rises
in met1 to a met2 track in the channel above it. A net that spans rows runs on
a vertical met1 spine left of the rows and ends at its last track, and only
the ports' spines run on to pins at the top edge. The probes XPTC_bias,
XNTC_VB2 and XNTC_VB3 are text labels on their spines, not pins. A contacted
p+ ring at VSS surrounds the NMOS rows of both loops and the trim array, an
n+ ring at VDD surrounds each PMOS well, and every channel carries VDD or VSS
on a 0.82 um met2 rail with via pairs at each tap and via arrays at the
spine. The core measures 166.2 um by 346.2 um (57,531 um2 as signoff reports
it). `make gds` writes build/gds/tumref_core.gds, and `signoff run
signoff/core.toml` finds it clean in KLayout's and Magic's DRC decks, matched
to its schematic by netgen, and within core_iref at every corner.

Every device of a ratioed group has the same diffusion geometry and the same
distance to the n-well edge, because the kit's models carry a
length-of-diffusion stress term that moves a pfet 8/4 by up to 1.55 times in
weak inversion. Each unit is its own contacted strip with 0.36 um of
diffusion beyond its gate on both sides, a series copy is a chain of such
strips joined in metal, and the copies of each loop stand in its mirror row.
The build writes every drawn gate with its SA, SB, distance to the n-well
edge and centre to build/gds/tumref_core.devices.tsv. layout/matching.py
names the ratioed groups, and the layout tests require equal SA, SB and well
distance within each group, M1 at the centroid of its M3 units and every
trim group at the array's centre, both computed from the drawn coordinates,
and equal pitch in both axes. Every array has a tap between each pair of
columns, and the rows of an array share one channel height.

Magic's extraction carries no SA or SB, so `make extracted` adds each
device's drawn values to it (layout/annotate.py). A device is found by its
model, W, L, gate and the pair of its ends. Devices that share all of these
are in parallel and take their drawn values in any order, because the stress
term depends on SA and SB only through their sum of inverses. A device with
no drawn entry, or a parallel set whose count differs from the drawn one,
stops the build. Both configurations sign off on that netlist
(build/lod/tumref_core.spice) through the core's `extracted` key.

The build prints the placement of the matched arrays, top row first. In each
loop, M1 sits at the centre of its eight M3 units, ringed by dummies. P1 and
P2 are interdigitated, and the MB feed units, the VCN feed and the ISUM copy
units stand in the same row, with dummies at both ends. The MR and MB
segments are interleaved in one row.

```
tumref_trim:
    x x x x x x x x x x x
    x 4 D F 4 x 4 F D 4 x
    x 3 F F D 2 D F F 3 x
    x F F D 4 F 4 D F F x
    x F D 3 F 4 F 3 D F x
    x 2 F 4 1 0 1 4 F 2 x
    x F D 3 F 4 F 3 D F x
    x F F D 4 F 4 D F F x
    x 3 F F D 2 D F F 3 x
    x 4 D F 4 x 4 F D 4 x
    x x x x x x x x x x x
    D sum diode, F fixed, 4 bit 4, 3 bit 3, 2 bit 2, 1 bit 1, 0 bit 0, x dummy
tumref_ptc:
    array      D D D D D
    array      D 3 3 3 D
    array      D 3 1 3 D
    array      D 3 3 3 D
    array      D D D D D
    mirror     D F F F A B B A A B B A F F F N C C C C D
    resistor   D M R M R M R M R M R M R M R M D
    D dummy, 1 M1, 3 M3 unit, A P1 unit, B P2 unit, F MB1 feed unit,
    N VCN feed, C ISUM copy unit, R MR1 segment, M MB1 segment
tumref_ntc:
    array      D D D D D
    array      D 3 3 3 D
    array      D 3 1 3 D
    array      D 3 3 3 D
    array      D D D D D
    mirror     D F F F F A B B A A B B A F F F F N C C C C D
    resistor   D R R M R R R R M R R X R R M R R R R M R R D
    D dummy, 1 M1, 3 M3 unit, A P1 unit, B P2 unit, F MB2 feed unit,
    N VCN feed, C ISUM copy unit, R MR2 segment, M MB2 segment, X MB3
```

The picture shows the drawn core (`make layout` writes it).

![The drawn core](doc/layout.png)

## 5. Set-up and use

A fresh machine with the SKY130 PDK under PDK_ROOT, ngspice, KLayout's Python
module, pytest, matplotlib, Magic, netgen and the sign-off command needs two
commands, and every command in this README runs from the project's root:

    make typical     # the main job: the drawn core, then every bench at tt, 1.8 V, 27 C
    make check       # passes the tests: unit tests, the drawn core, signoff run on every configuration, pending list

`make test` runs the unit tests alone (`python3 -m pytest -q tests`).

`make gds` draws the core and writes its table of drawn devices. `make
extracted` extracts it with Magic and adds each device's drawn SA and SB,
which is the netlist that every row signs off on. `make layout` runs `signoff
run signoff/core.toml` (DRC in both decks, LVS, extraction, core_iref and the
planted layout fault), runs every row of signoff/tumref.toml on the annotated
extraction and writes doc/layout.png. `make corners` runs every bench at every
corner with the dead-start bench, then the trigger bench at every corner at
0 C and 70 C, and keeps the figures of the dip, dead-start and trigger
benches in build/corners/recovery.txt. Then it runs the crossings that the ranges allow
(ss at 2.0 V, ff at 1.6 V), the fixed-seed mismatch runs of the trim bench
with the model bench at each corner and of the start-up at ff and 70 C. Last
it prints, at each corner, the model's untrimmed and trim-unit sigmas beside
the sigmas of the 30 transistor samples with their 95% intervals, and stops
with a non-zero status when a model sigma lies outside its interval. `make
sigma CORNER=tt` makes that comparison at one corner. `make trim CORNER=ss` runs the production
trim procedure on that corner's extracted core at 27 C and 1.8 V. After
signoff's own rows it prints the chosen code, its levels on TRIM4 to TRIM0,
the mid-code reading that it came from, and the trimmed current with its
error against the row iref_trimmed (-3% to +3%). It ends with a non-zero
status when the error lies outside. signoff judges iref_trimmed only over its
30 mismatch samples, so this single run is judged against the row's limits
from its command.log. `make model CORNER=ff` runs the model bench at that corner at
27 C and 1.8 V and prints the fitted parameters, the held-out errors, the
drift of the model and of the transistors, the trim yield of 1000 model
samples, the drift's spread over them, the output noise and the PSRR. `make
model-corners` runs it at the three corners in turn and then predicts the
mid-code current at ss and ff from the tt fit. `make trim` and `make model`
take CORNER as tt, ss or ff, and any other value prints the valid corners and
stops with status 2. `python3 -m tumref.model --corner tt TEMP VDD CODE`
evaluates I_REF from a corner's saved parameters. It refuses, with a message
and status 1, a temperature outside 0 C to 70 C, a supply outside 1.6 V to
2.0 V, a code that is not a whole number from 0 to 31 and any value that is
not a plain decimal number, and a missing parameter file names the command
that writes it (`make model CORNER=tt` or `make model-corners`). `make op` writes
doc/operating_point.rst from the annotated extraction of the core with the
schematic start-up and bias tree, and `make plots` writes the datasheet's curves on the annotated extraction (it needs
matplotlib, and runs the 90 transistor mismatch samples of the trim bench on
three cores).

Every bench is a command around a plain ngspice deck under bench/. The
devices of an extracted core are renumbered, so the command finds each loop's
M1 in the netlist that it runs, by its model, its size and its nets, and hands
its current to the deck as the variables ptc_device and ntc_device. It fails
when a drawn core stands beside a schematic child in that netlist.

The project needs `signoff`, its sign-off command, on the PATH. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which
`make check` prints. CI runs `.ci/run`, which installs what is missing and
calls `make check`. A whole CI run on a clean clone took 794 s of wall time
on the 8-core machine of this workplace, as `.ci/run` printed it at the
commit before the one that records this figure, with both configurations at
SIGNOFF PASS and pytest at 537 passed. Most of it goes to the 93 runs of the
trim bench (90 of them mismatch samples, which also give the tree's trimmed
rows), the model bench (about 70 s at each corner), the dip bench's nine
sweeps (about 45 s to 75 s each) and the reruns of the four planted circuit
faults' rows.

## 6. Documents

The documents below hold the design's detail.

| Document | Holds |
|---|---|
| doc/datasheet.rst | the datasheet: pins, conditions, characteristics, trim procedure, integration notes, layout, model and curves |
| doc/operating_point.rst | every device at tt 27 C 1.8 V and ss 0 C 1.6 V, the core from its annotated extraction, and each loop's gain (generated by `make op`) |
| doc/design_review.rst | faults found in the plan and the first cut, their fixes and what covers them |
| doc/failures.rst | design failures met in simulation and layout, with cause and fix |
| signoff/pending | every row, part and figure not yet met or built, with its reason |
