.. ----------------------------------------------------------------------------
.. datasheet.rst    tumref 100 nA trimmed current reference
.. ----------------------------------------------------------------------------

=======================================
tumref trimmed 100 nA current reference
=======================================

1. Description
==============

tumref is a trimmed 100 nA current reference for the always-on domain of an
application processor on SKY130. It adds the currents of two beta-multiplier
loops with opposite temperature coefficients, trims their sum with a 5-bit
binary-weighted mirror and hands it to a bias tree, which sinks 100 nA at
each of four outputs (IOUT and ISNK1 to ISNK3) and sources 100 nA at a fifth
(ISRC). It uses no resistor and needs no enable, because the always-on
domain never turns it off. A ratioed start-up pulls both loops on at
power-up and then draws only leakage, and its dip reset starts them again
as at power-up after any supply dip that stops them.

Features:

- four 100 nA sinks, trimmed at test to within 3% at 27 C and 1.8 V, and
  one 100 nA source within 4%
- drift after trim at most 0.34% from 0 C to 70 C at the corners, and a
  mean of 0.33% with a 3 sigma of 0.60% over mismatch at tt (model)
- 0.91 uA of supply current at 1.8 V with every output loaded, ISRC's
  delivered current excluded (about 1.6 uW)
- 1.6 V to 2.0 V supply, 0.4 V to 1.4 V compliance at each sink and 0.2 V
  to VDD - 0.4 V at ISRC
- every output settled within 1% by 167 us after a 10 us supply ramp, and
  I_REF back within 1% by 148 us after a 1 ms dip to any level
- no resistor, no clock, no enable
- drawn core of 166.2 um by 346.2 um

Figures in this datasheet come from one of five sources, each named beside
the figure: the release sign-off run (``signoff run signoff/tumref.toml
--release``), ``make corners``, ``make plots``, ``make model-corners`` and the
model bench. All were run at one commit. Unless a figure says otherwise, it is
simulated on the extracted core (Magic, capacitance only, with each device's
drawn SA and SB added) with the schematic start-up and bias tree, which this
datasheet calls extracted. signoff prints the rows of this view as met "on
the schematic", the label that it gives to any run in which a listed block
is a schematic.

2. Block diagram
================

The diagram shows the signal flow between the blocks.

.. code-block:: text

   VDD ─┬──────────────────┬───────────────────────┬──────────────────────┬──
        │                  │ VGP_PTC, VCP_PTC      │ VGP_NTC, VCP_NTC     │
    tumref_startup ◄──── sense copy ───────────── sense copy              │
        │  pull ──────────►│               pull ──►│                      │
        │             tumref_ptc              tumref_ntc             tumref_tree
        │             K = 8, MR1 on MB1       K = 8, MR2 on MB2+MB3   VCASN, VCTP
        │                  │ a I_PTC               │ b I_NTC              │
        │  pre-charge ────►└────────► ISUM ◄───────┘                      │
        │       tumref_trim: diode 16 u ─► 32 u + TRIM[4:0] x (16,8,4,2,1) u
        │                            │ NCAS                               │
        │                            └─► cascode ─► MP ─┬─► copy ───────────► ISRC
        │                                               └─► copy ─► MN ─┬───► IOUT
        │                                                               ├───► ISNK1
        │                                                               ├───► ISNK2
        │                                                               └───► ISNK3
   VSS ─┴──────────────────────────────────────────────────────────────────────
                tumref_core = tumref_ptc + tumref_ntc + tumref_trim

In the PTC loop the gate of the MOS resistor MR1 sits on a strong-inversion
diode MB1, which gives a current rising with temperature. In the NTC loop the
gate of MR2 sits on a strong-inversion diode MB2 stacked on a diode MB3 that
runs just below its threshold, all nfet_01v8_lvt, which gives a falling
current. MB3 is in moderate inversion, at a VGS - VTH of -28 mV at tt and
27 C and -25 mV at ss and 0 C (doc/operating_point.rst). Cascoded PMOS
copies of the two loop currents are added in the sum diode, and
I_REF = I_SUM (32 + code) / 16.

The trimmed current leaves the trim array through the output cascode and
enters the bias tree's PMOS master MP, a wide-swing diode whose input sits
one V_SG below VDD (0.45 V at ss, 0 C and 1.6 V), so that the trim output
cascode stays saturated. A 1:1 PMOS copy of MP sources ISRC, and a second
one feeds the NMOS master MN with the full current. Four 1:1 copies of MN
sink IOUT, ISNK1, ISNK2 and ISNK3. Every PMOS device of the tree is 476 um2
(two 14/17 strips in series) and every NMOS device 160 um2 (two 4/20
strips), in moderate inversion, and every copy is cascoded. The NMOS
cascodes share VCASN with the trim array. The PMOS cascodes take VCTP from a
replica on a triode stack, fed by four units of the sum diode, which holds
every PMOS master and copy at a V_SD of 0.20 V to 0.23 V. With every gate
counted, MP's node has a pole of 4.0 us to 4.4 us and MN's of 2.3 us to
2.6 us at ss, 0 C and at ss and ff, 70 C, 6.2 us to 7.0 us in all behind
the core's settling (a scratch deck of the two masters with ideal cascode
biases, not a signed-off run). IOUT is the tester's output, so the trim
procedure and every binding row are judged there.

3. Pins
=======

The macro has twelve pins.

==============  ==========  ====================================================
Pin             Direction   Description
==============  ==========  ====================================================
VDD             supply      always-on supply, 1.6 V to 2.0 V
VSS             ground      substrate and source ground
TRIM4..TRIM0    input       static trim code at CMOS levels from VDD, 1 adds
                            that bit's units; mid code 10000; must be driven,
                            never left floating
IOUT            output      sinks I_REF, the tester's output; the next stage is
                            a PMOS diode to VDD
ISNK1..ISNK3    output      sink 100 nA each, like IOUT
ISRC            output      sources 100 nA; the next stage is an NMOS diode to
                            VSS
==============  ==========  ====================================================

The outputs have no enable. An output that a chip does not use is tied to
its far rail (a sink to VDD, ISRC to VSS), where it still carries its
100 nA. An enable was left out on purpose, because a copy switched off
would move its channel charge onto the shared master gate: at ss and 0 C
the other outputs would drop by about 27% and take over 100 us to recover.

4. Operating conditions
=======================

The macro is specified over the conditions below. The corners that sign-off
runs are tt at 27 C and 1.8 V, ss at 0 C and 1.6 V and ff at 70 C and 2.0 V.

=========================  =====  =====  =======  =====
Condition                  Min    Typ    Max      Unit
=========================  =====  =====  =======  =====
Supply VDD                 1.6    1.8    2.0      V
Temperature                0      27     70       C
Sink nodes IOUT, ISNK1..3  0.4    1.0    1.4      V
Source node ISRC           0.2    0.6    VDD-0.4  V
Supply ramp at power-up           10              us
=========================  =====  =====  =======  =====

5. Electrical characteristics
=============================

The table gives each figure over the three corners: tt at 27 C and 1.8 V
(the typical column), ss at 0 C and 1.6 V and ff at 70 C and 2.0 V, each at
its own temperature and supply unless the conditions say otherwise. Min and
max are taken over the corners and conditions listed. Every figure comes from
the release run on the extracted core, from its transistor benches unless the
source says model bench, whose figures are fitted to the same run's
simulations.

=======================================  ======================  ======  ======  ======  ==========  ============
Parameter                                Conditions              Min     Typ     Max     Unit        Source
=======================================  ======================  ======  ======  ======  ==========  ============
I_REF at the mid code, untrimmed         27 C, 1.8 V             98.55   100.98  103.34  nA          trim bench
I_REF at the mid code, untrimmed         own temp. and supply    98.68   101.02  103.63  nA          iref_typical,
                                                                                                     core_iref
Every output at the mid code, untrimmed  tt, 27 C, 1.8 V                 101.00  101.02  nA          tree_typical
Untrimmed spread, 1 sigma                27 C, 1.8 V, 30         4.30    4.32    4.34    % of mean   trim bench
                                         samples a corner
Error after trim, IOUT                   27 C, 1.8 V, 30         -1.07           +1.19   %           trim bench
                                         samples a corner
Error after trim, every sink             27 C, 1.8 V, 30         -2.11           +2.43   %           trim bench
                                         samples a corner
Error after trim, ISRC                   27 C, 1.8 V, 30         -3.26           +3.40   %           trim bench
                                         samples a corner
Error after trim, no mismatch            own temp. and supply    -0.69           +0.98   %           trim bench
Drift after trim, peak to peak           0 C to 70 C, 1.8 V      0.23    0.28    0.34    % of mean   drift bench
Drift after trim, every output           0 C to 70 C, 1.8 V      0.23    0.28    0.34    % of mean   drift bench
Drift after trim over mismatch, mean     0 C to 70 C, 1.8 V,     0.31    0.33    0.35    % of mean   model bench
                                         1000 samples
Drift after trim over mismatch,          0 C to 70 C, 1.8 V,     0.56    0.60    0.65    % of mean   model bench
3 sigma                                  1000 samples
Line, largest minus smallest             1.6 V to 2.0 V, 0 C     0.188   0.218   0.225   %           line bench
                                         and 27 C
Compliance, largest minus smallest       IOUT 0.4 V to 1.4 V     0.065   0.077   0.084   %           compliance
Compliance, every sink                   0.4 V to 1.4 V          0.065   0.077   0.084   %           tree bench
Compliance, ISRC                         0.2 V to VDD - 0.4 V    0.027   0.029   0.030   %           tree bench
Supply current, every output loaded,     0 C, 27 C and 70 C      0.860   0.907   0.955   uA          supply bench
ISRC's delivered current excluded
Start-up's own current after release     0 C and 70 C            0.19            0.56    nA          supply bench
Settling to 1% after a 10 us ramp,       0 C and 70 C            129.0           166.4   us          startup
every output
I_REF at the end of the power-up run     0 C and 70 C            98.65           103.76  nA          startup_final
Peak I_REF at power-up                   0 C and 70 C            139             404     nA          startup
Weaker loop 200 us after the ramp        0 C and 70 C            60.0            76.3    nA          startup
Recovery after a 1 ms supply dip to any  own temp. and supply    134.5   134.9   143.6   us          dip_recovery
level from VDD - 0.1 V to 0 V
Dip reset's margin over the highest      0 C and 70 C            0.2             0.8     V           dip_trigger
level that stops a loop
Trim step                                27 C, 1.8 V             2.074   2.074   2.074   % of mid    model bench
Output noise density at 1 Hz             27 C, 1.8 V             16.5    16.7    16.7    pA/rtHz     model bench
Output noise density at 10 Hz            27 C, 1.8 V             5.57    5.67    5.67    pA/rtHz     model bench
Output noise density at 1 kHz            27 C, 1.8 V             1.22    1.25    1.25    pA/rtHz     model bench
Output noise density at 100 kHz          27 C, 1.8 V             0.214   0.217   0.217   pA/rtHz     model bench
Output noise, 0.1 Hz to 10 Hz            27 C, 1.8 V             35.5    36.1    36.1    pA rms      model bench
Supply rejection at 1 Hz                 27 C, 1.8 V             0.472   0.482   0.482   nA/V        model bench
Supply rejection at 1 kHz                27 C, 1.8 V             5.84    6.45    6.52    nA/V        model bench
Supply rejection at 10 kHz               27 C, 1.8 V             27.8    30.3    30.3    nA/V        model bench
Supply rejection at 100 kHz              27 C, 1.8 V             29.0    29.0    30.5    nA/V        model bench
=======================================  ======================  ======  ======  ======  ==========  ============

The untrimmed current at 27 C and 1.8 V is the mid-code reading
(reading_na) that the trim bench takes before it chooses the code, in its
run without mismatch for the row iref_corners of signoff/tumref.toml at each
corner. At each corner's own temperature and supply, the typical figure is
the row iref_typical of signoff/tumref.toml, whose iref bench runs at tt
only. The minimum (ss) and maximum (ff) are the row core_iref of
signoff/core.toml, which runs the iref bench on the extracted core at every
corner (``signoff run signoff/core.toml --release``). The untrimmed spread
is the standard deviation of the 30 mid-code readings of a corner over their
mean. The rows of every output take IOUT, ISNK1 to ISNK3 and ISRC in the same
runs as IOUT's own rows (tree_trimmed_sinks and tree_trimmed_source in the
trim bench's samples, tree_drift, tree_compliance from the tree bench and
tree_startup), and the last table of this section gives each output's
worst figure. The supply
current is judged with every output on its next stage. Of the delivered
currents only ISRC passes the macro's VDD pin, because the sinks draw theirs
from their loads' supply, so the supply bench subtracts ISRC alone. With
each output's load removed in turn the supply current read 0.907 uA at tt,
27 C and 1.8 V each time (supply bench, same run), because the tree's
masters carry the full current whatever the outputs do. The drift over mismatch comes
from the model's 1000 fixed-seed samples, each trimmed by the procedure, and
is given beside the corners because the corners carry no mismatch. The
settling time, the peak and the weaker loop are taken at 0 C and at 70 C at
each corner, and the start-up's own current is summed over its devices tied
to VDD. The shot noise of 100 nA, 0.18 pA per root hertz, lies below the
macro's output noise at every frequency up to 100 kHz, where the two
approach each other (0.21 pA to 0.22 pA per root hertz). Noise and supply rejection are estimates from
ngspice's .noise and .ac with the supply source as the input, through the
benches' 100 ohm source and 10 pF of decoupling. The supply rejection is
the change of I_REF for each volt of supply ripple: 0.47 nA/V to 0.48 nA/V
at low frequency, which is the line sensitivity lambda of the model, rising
to 28 nA/V to 30 nA/V at 10 kHz and staying near 30 nA/V up to 100 kHz.

The table gives each output's worst figure over the three corners, and for
the trimmed error over the 30 mismatch samples of each corner, with the
corner or sample where it occurs. Every figure comes from the release run of
signoff/tumref.toml on the extracted core. Without mismatch the sinks are
alike to four digits, so their drift, compliance and settling are equal.

=======  ===================  ====================  ==============  ==================  =================
Output   Mid code, tt (nA)    Error after trim (%)  Drift (%)       Compliance (%)      Settling (us)
=======  ===================  ====================  ==============  ==================  =================
IOUT     101.02               -1.07 to +1.19,       0.34, ff        0.084, ss           166.4, ss, 70 C
                              ff 3 and ss 24
ISNK1    101.02               -1.54 to +1.72,       0.34, ff        0.084, ss           166.4, ss, 70 C
                              ss 22 and ff 13
ISNK2    101.02               -1.81 to +2.43,       0.34, ff        0.084, ss           166.4, ss, 70 C
                              ff 3 and tt 8
ISNK3    101.02               -2.11 to +2.17,       0.34, ff        0.084, ss           166.4, ss, 70 C
                              ff 3 and tt 8
ISRC     101.00               -3.26 to +3.40,       0.34, ff        0.030, ff           163.4, ss, 70 C
                              ff 3 and tt 8
Limit    95 to 105            ±3, ISRC ±4           4               1                   200
=======  ===================  ====================  ==============  ==================  =================

ISRC has a wider limit than the sinks. A sink differs from IOUT only by its
own NMOS copy against IOUT's. ISRC passes through four devices that IOUT
does not share (its PMOS copy, the PMOS copy that feeds MN, MN and IOUT's
copy), about 0.7% sigma with PMOS devices of 476 um2. Added to IOUT's own
trimmed error, that fails ±3% in some samples, and holding ISRC to ±3% would
need about 3,200 um2 a PMOS device, whose gate would slow the tree's start-up
past its budget.

6. Trim procedure
=================

The part is trimmed once at test. The tester measures I_REF at 27 C and
1.8 V with the mid code 10000 and passes the reading in nA to the procedure:

.. code-block:: text

   python3 -m tumref.trim READING_NA

The procedure predicts I(code) = reading (32 + code) / 48 and returns the
code from 0 to 31 whose prediction lies nearest 100 nA. A tie goes to the
lower code. A reading that is missing, not a number, not finite or outside
30 nA to 300 nA stops the procedure with an error (exit status 1), which
catches a reading given in amperes. The code is printed in decimal and as
the levels of TRIM4 to TRIM0 (code 16 is 10000). A part whose best
prediction still lies more than 3% from 100 nA is flagged, and the command
then ends with a line that rejects the part and exit status 3, so that a
tester script cannot bin it as trimmed. The trim range covers mid-code readings from 76 nA
(code 31) to 150 nA (code 0), and the step is 2.07% of the mid-code current
(model bench, extracted core, every corner).

The error after trim is bounded by half a step at the chosen code plus the
step error. Half a step is 100/(32 + code)/2 % of the target, from 0.79% at
code 31 to 1.56% at code 0. The step error is the part of the toggled units'
mismatch and of the switch drops that the procedure's prediction does not
hold. It is largest where the code crosses from 10000 to 01111 and 31 units
change, about 0.6% at 3 sigma for the trim units' sigma of 1.7% (model
bench).

The table gives the procedure's choice for a part without mismatch at each
corner (trim bench in the runs of the row iref_corners of
signoff/tumref.toml, release run, extracted). At tt the reading lies nearest
100 nA at the mid code itself, so the trimmed part reads 100.98 nA.

=========  ============  ====  ===============
Corner     Reading (nA)  Code  Predicted (nA)
=========  ============  ====  ===============
tt         100.98        16    100.98
ss         98.55         17    100.61
ff         103.34        14    99.04
=========  ============  ====  ===============

Every one of the 90 mismatch samples of the release run (30 a corner) was
trimmed to within -1.07% and +1.19% of 100 nA at IOUT, and none was
flagged. The same samples put every sink within -2.11% and +2.43% and ISRC
within -3.26% and +3.40%.

7. Integration notes
====================

7.1 Next stage
--------------

Each sink (IOUT, ISNK1 to ISNK3) takes its current from a PMOS diode to
VDD, and ISRC feeds an NMOS diode to VSS. Every bench loads each sink with
four pfet_01v8 units of 8 um by 8 um in parallel as a diode and ISRC with
two nfet_01v8 units of 8 um by 8 um, the mirror inputs of the next stages
(bench/loads.spice and bench/harness.spice). The compliance bench forces
IOUT with a voltage source from 0.4 V to 1.4 V in place of its diode, and
the tree bench forces the four sinks together over the same range and then
ISRC from 0.2 V to VDD - 0.4 V. Each output's cascode holds it within 0.1%
over its range, so at 1.6 V a sink's next stage may take up to 1.2 V of
V_SG, which leaves the sink at the 0.4 V end of its compliance. Below about
0.3 V a sink leaves saturation. The consumers each get their own current,
carried to them, so a ground drop between the macro and a consumer stays
out of that consumer's bias. An output that is not used is tied to its far
rail, a sink to VDD and ISRC to VSS.

7.2 Supply and trim inputs
--------------------------

Every bench feeds VDD from its source through 100 ohm with 10 pF of
decoupling at the macro, and ramps the source from 0 V to VDD in 10 us. The
trim inputs are driven by two-inverter buffers from the same supply, the
outputs of the fuse register, so they rise with VDD at power-up. The macro
has no reset and no latch on its trim inputs: I_REF = I_SUM (32 + code)/16
follows the code that the pins carry at any time. A fuse register that reads
00000 until it is loaded gives 32/48 of the mid-code current, about 67 nA,
and I_REF moves to its trimmed value once the code arrives. The benches hold
the mid code 10000 from power-up.

The trim pins must be driven at all times and never left floating, because
a floating pin leaves its bit undefined and its switch possibly half on.
Each pin drives only the gate of its trim switch (XSWITCH4 to XSWITCH0 of
tumref_trim), an nfet_01v8 of 1 um by 1 um. That gate presents 7.6 fF at
1.8 V and 2.0 fF at 0 V, the kit's cgg at tt and 27 C with both of its ends
at 0.3 V (one ngspice operating point of the device alone). The top level's
netlist adds 10 fF of wire load on each pin.

7.3 Power-up
------------

After a 10 us supply ramp I_REF overshoots before it settles, because the
start-up pulls both loops hard until each carries current of its own. The
table gives the peak and the time until I_REF stays within 1% of its final
value (startup bench, release run, extracted).

================  =========  ==========  ============  =============
Corner            Peak, 0 C  Peak, 70 C  Settled, 0 C  Settled, 70 C
================  =========  ==========  ============  =============
tt, 1.8 V         217 nA     238 nA      143.8 us      153.2 us
ss, 1.6 V         139 nA     146 nA      162.0 us      166.4 us
ff, 2.0 V         376 nA     404 nA      131.5 us      144.2 us
================  =========  ==========  ============  =============

The tree's two masters filter the core's overshoot, which reached 571 nA
at tt and 930 nA at ff in the fourth release, whose output came straight
from the trim array, and add 7 us to 9 us to the settling.

The consumer must tolerate the peak for a few tens of microseconds, or be
enabled after 200 us.

7.4 Supply dips
---------------

A dip that stops a loop leaves its detector node high, because the node
holds its charge, clamped by the sense copy's drain junction to about 0.5 V
above the dipped supply. The start-up therefore carries a dip reset. A held
node H follows VDD upward through a PMOS diode and holds on 1.6 pF when VDD
falls. While VDD lies well below H, an lvt PMOS from H sets a flag D, and D
pulls both detectors to VSS through an NMOS each. A clear, an NMOS gated by
VDD with two lvt diodes under it, holds D near VSS whenever the supply is
up, so the reset acts only while the supply is down and the supply's return
is a fresh power-up. No device connects a detector to VDD. At rest the
reset draws only leakage, which the start-up's own current counts.

The dip bench ramps the supply, and 1 ms after the ramp dips it for 1 ms to
0.1 V below its value, then to every level 0.1 V lower down to 0 V, each
with 10 us edges and followed by 2 ms at the supply. The table gives the
worst time after the supply's return until I_REF stays within 1% of its
value before the dip with both loops above 5 nA, the highest level at which
a loop fell to 5 nA, the highest level from which every dip started the
injection again, and the margin between the two (release run, extracted
core, schematic start-up and tree).

=================  ==============  ================  =================  ==========
Corner             Worst recovery  Loops stop from   Reset arms from    Margin
=================  ==============  ================  =================  ==========
tt, 0 C, 1.8 V     131.7 us        0.8 V             1.3 V              0.5 V
tt, 27 C, 1.8 V    134.9 us        0.7 V             1.3 V              0.6 V
tt, 70 C, 1.8 V    138.7 us        0.7 V             0.9 V              0.2 V
ss, 0 C, 1.6 V     143.6 us        0.8 V             1.0 V              0.2 V
ss, 70 C, 1.6 V    147.4 us        0.7 V             0.9 V              0.2 V
ff, 0 C, 2.0 V     118.5 us        0.8 V             1.6 V              0.8 V
ff, 70 C, 2.0 V    134.5 us        0.6 V             1.1 V              0.5 V
Limit              1000 us                                              0.1 V
=================  ==============  ================  =================  ==========

.. image:: dip.png

The curve (make plots, extracted core) gives the recovery against the dip's
level at the three corners. Dips above the reset's level are ridden through
by the loops and are over within 42 us to 111 us, the longest just above
that level, where the reset pulls a detector only partly down. Every dip
from which the reset arms takes 90 us to 147 us, about as long as a
power-up. Before the reset was added, dips to 0.5 V or 0.6 V were not
recovered within 2 ms at tt, 27 C and at ss, 0 C (doc/failures.rst).

H lags VDD by about 0.4 V 1 ms after the ramp at ss, 0 C and rises toward
VDD as it settles, and the dips that stop a loop come 22 ms to 40 ms after
the ramp in the sweep. The trigger bench of ``make corners`` therefore gives
every level its own power-up and one dip 1 ms after the ramp, once with H as
it is then and once with H started at VDD, its limit, from 0.1 V below the
supply down to the first level that stops a loop, and 0 V. The table gives
the margins that it found.

=================  ================  =================  =================
Corner             Loops stop from   Margin, H early    Margin, H at VDD
=================  ================  =================  =================
tt, 0 C, 1.8 V     0.8 V             0.5 V              0.7 V
tt, 70 C, 1.8 V    0.7 V             0.2 V              0.3 V
ss, 0 C, 1.6 V     0.8 V             0.2 V              0.4 V
ss, 70 C, 1.6 V    0.7 V             0.2 V              0.3 V
ff, 0 C, 2.0 V     0.8 V             0.8 V              0.9 V
ff, 70 C, 2.0 V    0.6 V             0.5 V              0.5 V
=================  ================  =================  =================

The levels between 0 V and the highest stopping level are not run one by
one there, because a deeper dip only sets the flag harder. Every 0 V dip
armed the reset.

The held node must carry D through a long dip. Through a 10 ms dip to 0 V
at 70 C it drooped by 0.022 V at ss, 0.030 V at tt and 0.078 V at ff
(deadstate bench, release run, row dip_hold, limit 0.1 V).

While the supply is down, I_REF falls with it: to 7 nA to 58 nA in a dip
to 1.0 V, and to zero once the loops stop. On each falling edge the bench's
meter reads up to 140 nA flowing the other way, which is the next stage's
own gate charge following its supply, not the macro's. After a dip that
arms the reset, I_REF overshoots as at power-up, and more when the loops
were still running at the dip's level, because the injection then adds to
their own current: the peak after the return reached 356 nA at ss, 0 C,
573 nA at tt, 27 C, 755 nA at ff, 70 C and 1.05 uA at ff, 0 C, after dips
to 0.9 V to 1.1 V (dip bench, release run). The other outputs are copies
of the same masters, and the bench records IOUT. A consumer that must not
see the overshoot can hold off for 200 us after its own supply monitor
reports the supply back.

A loop that stops with the supply held is not a dip, and the reset does not
act on it. The dead-start bench starts with both loops dead and both
detectors high while the supply stands at its value from the first instant,
and only the off leakers re-arm the start-up (make corners, extracted).

=================  ==========
Corner             Dead start
=================  ==========
tt, 27 C, 1.8 V    34.0 ms
ss, 0 C, 1.6 V     382 ms
ff, 70 C, 2.0 V    1.84 ms
=================  ==========

The leakers carry well under 1 pA at 0 C, so this re-arm is slow when cold.
The bench runs for 600 ms, which holds the slowest case.

The dip, trigger and dead-start benches set ngspice's gmin to 1e-15, below
the leakers' current, and every run above converged there.

8. Layout
=========

The core (both loops and the trim mirror) is drawn by the klayout.db scripts
under layout/ from the block netlists, and measures 166.2 um by 346.2 um
(57,531 um2). It is clean in KLayout's and Magic's DRC decks and matches its
schematic in netgen (``signoff run signoff/core.toml --release``). Each loop's
M1 sits at the centre of its eight M3 units in a ring of dummies, the PMOS
mirror units are interdigitated with the bias feeds and the ISUM copy units
in the same row, and the trim array is a 9 by 9 common-centroid array in a
ring of dummies. Every array has a tap between each pair of columns and one
pitch in both axes. A contacted p+ ring at VSS surrounds the NMOS rows and an
n+ ring at VDD each PMOS well. Only the ports reach the top edge as pins on
met1, and the probes XPTC_bias, XNTC_VB2 and XNTC_VB3 are text labels.

Every device of a ratioed group is its own contacted strip with 0.36 um of
diffusion beyond its gate on both sides and lies the same distance from the
n-well edge, so that the kit's length-of-diffusion stress term moves every
unit of a ratio alike. The signed-off netlist is Magic's extraction with each
device's drawn SA and SB added (``make extracted``). The start-up and the tree
are simulated from their schematics, whose devices carry the SA and SB of a
contacted strip, and are not drawn yet.

.. image:: layout.png
   :width: 40%

9. Model
========

The error model (tumref/model.py) writes I_REF as the sum of the two loop
currents:

.. code-block:: text

   I_PTC(T)          = I_P0 (T/T0)^(2 - m_P)
   I_NTC(T)          = I_N0 (T/T0)^(1 - m_N) (V_TH0 - kappa T) / (V_TH0 - kappa T0)
   a(T)              = a0 (1 + alpha_a (T - T0)),  b(T) = b0 (1 + alpha_b (T - T0))
   I_SUM(T)          = a(T) I_PTC(T) + b(T) I_NTC(T)
   I_REF(T, V, code) = G (32 + sum of w_k bit_k)/16 I_SUM(T) (1 + lambda (V - 1.8))

The model bench fits it at each corner to simulations of the whole macro on
the annotated extraction, and each parameter comes from its own block
quantity, never from the figure that it is later compared with. m_P comes
from the PTC loop's current against temperature, V_TH0 and kappa from the
gate voltage of MB3, and m_N from the NTC loop's current. a0 and alpha_a
come from the PTC copy's current over its loop's current against
temperature, b0 and alpha_b likewise from the NTC copy. The unit counts
(32 fixed, a diode of 16, bits of 16, 8, 4, 2 and 1) are read from the trim
netlist. The trim gain G and each bit's weight w_k come from the 16 codes of
even bit parity, and each weight may move at most 1% from its unit count, so
that a wrong unit count cannot be absorbed. lambda comes from the supply
sweep. The fitted values follow (make model-corners, annotated extraction).
Each corner's parameters are written to build/model/, and
``python3 -m tumref.model --corner tt TEMP VDD CODE`` evaluates I_REF from
them without a transistor run.

MB3 runs in moderate inversion, at a VGS - VTH of -28 mV at tt and 27 C
(doc/operating_point.rst), not in weak inversion. The fitted V_TH0 of about
0.67 V is therefore an effective parameter of the moderately inverted
diode, the intercept of its gate voltage's straight line at 0 K, and not
the device's threshold, which lies near 0.43 V for nfet_01v8_lvt.

=====================  ==========  ==========  ==========
Parameter              tt          ss          ff
=====================  ==========  ==========  ==========
I_P0 (nA)              76.25       73.90       78.61
m_P                    1.638       1.632       1.644
I_N0 (nA)              72.12       72.38       71.56
m_N                    1.538       1.534       1.541
V_TH0 (V)              0.671       0.688       0.655
kappa (uV/K)           905         897         914
a0                     0.3599      0.3600      0.3598
alpha_a (ppm/K)        -159        -162        -156
b0                     0.08580     0.08584     0.08577
alpha_b (ppm/K)        -748        -734        -765
G                      1.0033      1.0034      1.0032
w0 .. w4               0.994 ..    0.994 ..    0.994 ..
                       15.897      15.899      15.895
lambda (%/V)           0.479       0.469       0.492
=====================  ==========  ==========  ==========

Every weight lies about 0.6% below its unit count at every corner. The NTC
copy, four units in series, falls by about 5% against its loop from 0 C to
70 C, and the PTC copy by about 1%, so each weight carries its own
temperature coefficient.

The fits are checked on points that they did not see, and the bench fails
when one misses its bound. The table gives the worst held-out error at each
corner (make model-corners). The codes of odd parity are bounded at 0.5%, a
quarter of the trim step. The loops and I_REF at 70 C, predicted by a
second fit without 70 C, are bounded at 1%, the share of the drift budget
that is given to curvature.

====================================  =========  =========  =========  =======
Held-out point                        tt         ss         ff         Bound
====================================  =========  =========  =========  =======
worst code of odd parity              +0.022%    +0.021%    +0.022%    0.5%
PTC loop at 70 C                      -0.38%     -0.36%     -0.40%     1%
NTC loop at 70 C                      -0.64%     -0.60%     -0.68%     1%
I_REF at 70 C                         -0.21%     -0.18%     -0.23%     1%
====================================  =========  =========  =========  =======

The published figures come from the fit to every temperature. For its
mismatch samples the model gives every matched loop group (M1, M3, the two
mirror sides, the ISUM copy, the bias feed, MR and its bias diodes) a
threshold shift drawn from the kit's coefficient over the group's gate
area, read from the netlist, and each trim unit one over its own area. The
bench shifts each group by one sigma each way on the annotated extraction
and takes the group's effect on both loop currents and both copies from the
shifted operating points. A trim unit carries exp(gm/Id dV_TH) of its
current, with gm/Id from a replica of the sum diode. 1000 fixed-seed
samples are then trimmed by the production procedure. The table sets the
model beside the transistors (model figures from make model-corners,
transistor figures from the trim and drift benches of the release run of
signoff/tumref.toml, the mid-code current being the trim bench's reading
in the run of the row iref_corners at each corner).

=====================================  =======  =======  =======  =======  =======  =======
Figure                                 tt       tt       ss       ss       ff       ff
                                       model    trans.   model    trans.   model    trans.
=====================================  =======  =======  =======  =======  =======  =======
I_REF at the mid code, 27 C (nA)       101.01   100.98   98.57    98.55    103.38   103.34
Drift after trim at the same code (%)  0.18     0.28     0.14     0.23     0.23     0.34
Untrimmed spread, 1 sigma (%)          4.37     4.32     4.34     4.30     4.39     4.34
Worst error after trim (%)             -1.38    +0.95    -1.54    +1.19    +1.44    +1.15
Trim yield within 3% (%)               100      100      100      100      100      100
Samples                                1000     30       1000     30       1000     30
=====================================  =======  =======  =======  =======  =======  =======

The model's mismatch sigmas come from the kit's coefficients, so ``make
corners`` checks them against the transistors at each corner. It sets the
model's untrimmed sigma beside the sigma of the 30 mid-code readings of the
trim bench's mismatch samples, and the model's trim-unit sigma beside a
unit sigma estimated from the same samples' five bit weights, each taken
in units of the sample's own fixed part and pooled over the samples (145
degrees of freedom). Each sample sigma gets a 95% chi-square interval, and
the command fails when a model sigma lies outside it. The table gives the
``make corners`` run of the release commit (annotated extraction, 27 C,
1.8 V). Every model sigma lies inside its interval.

=========  ===================  ======  =======  ==============
Corner     Sigma (%)            Model   Samples  95% interval
=========  ===================  ======  =======  ==============
tt         untrimmed I_REF      4.365   4.316    3.437 to 5.805
tt         trim unit            1.673   1.819    1.631 to 2.055
ss         untrimmed I_REF      4.343   4.299    3.424 to 5.782
ss         trim unit            1.673   1.817    1.630 to 2.053
ff         untrimmed I_REF      4.389   4.335    3.453 to 5.830
ff         trim unit            1.674   1.820    1.633 to 2.057
=========  ===================  ======  =======  ==============

The model's drift agrees with the transistors' within 0.10 pp at tt
(model_drift_agreement, limit 0.5 pp), 0.10 pp at ss and 0.11 pp at ff.
Over the same 1000 samples the drift after trim is 0.33% on average with a
3 sigma of 0.60% at tt (0.31% and 0.56% at ss, 0.35% and 0.65% at ff). The
model does not hold the mismatch of the cascodes, the cascode bias branches
or the tree, nor any mismatch of the current factor, and it takes the trim
units' gm/Id from the sum diode alone.

``make model-corners`` also predicts the mid-code current at ss and ff from
the tt fit, moving each group's current by its tt sensitivity times the
group's threshold shift at that corner (about +15 mV on the NMOS units,
+16 mV to +23 mV on the MR and MB groups and -10 mV on the PMOS units at
ss, the opposite at ff). The prediction reads 101.47 nA at ss against the
corner's own 98.55 nA (+2.96%) and 100.55 nA at ff against 103.34 nA
(-2.70%). Each corner's own figure is the trim bench's mid-code reading at
27 C and 1.8 V in the run of the row iref_corners of signoff/tumref.toml.
The shifts of paired groups largely cancel, so the prediction
moves little from tt. The corners also change parameters other than the
threshold, such as mobility and the drawn edges, which the prediction does
not hold; no run has yet split the miss among them. The prediction is
recorded here and bounds no row.

A planted fault (trim_units_minimum) redraws the trim units at 0.42 um by
1 um. The model then reads a unit sigma of 12.5% in place of 1.7%, and its
trim yield falls to 97.0% at tt and 95.8% at ff, and reads 99.1% at ss
(release run), which fails trim_yield.

10. Typical curves
==================

Every curve below comes from ``make plots`` on the extracted core, with its
drawn SA and SB, and the schematic start-up and tree. At each corner the code is the procedure's
choice from that corner's mid-code reading at 27 C and 1.8 V.

.. image:: drift.png

.. image:: iref_vdd.png

.. image:: iref_output.png

.. image:: startup.png

.. image:: iref_code.png

.. image:: noise.png

.. image:: psrr.png

.. image:: trim_error.png
