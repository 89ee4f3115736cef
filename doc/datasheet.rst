.. ----------------------------------------------------------------------------
.. datasheet.rst    tumref 100 nA trimmed current reference
.. ----------------------------------------------------------------------------

=======================================
tumref trimmed 100 nA current reference
=======================================

1. Description
==============

tumref is a trimmed 100 nA current sink for the always-on domain of an
application processor on SKY130. It adds the currents of two beta-multiplier
loops with opposite temperature coefficients, trims their sum with a 5-bit
binary-weighted mirror and delivers it through a cascoded NMOS sink. It uses
no resistor and needs no enable, because the always-on domain never turns it
off. A ratioed start-up pulls both loops on at power-up and then draws only
leakage.

Features:

- 100 nA sink, trimmed at test to within 3% at 27 C and 1.8 V
- drift after trim under 0.4% from 0 C to 70 C at every corner
- 0.70 uA of supply current besides I_REF at 1.8 V (about 1.3 uW)
- 1.6 V to 2.0 V supply, 0.4 V to 1.4 V output compliance
- settled within 1% by 160 us after a 10 us supply ramp
- no resistor, no clock, no enable
- drawn core of 159.7 um by 303.6 um

Figures in this datasheet come from one of four sources, each named beside
the figure: the release sign-off run (``signoff run signoff/tumref.toml
--release``), ``make corners``, ``make plots`` and the model bench. Unless a
figure says otherwise, it is simulated on the extracted core (Magic,
capacitance only) with the schematic start-up and sink, which this datasheet
calls extracted.

2. Block diagram
================

The diagram shows the signal flow between the blocks.

.. code-block:: text

   VDD ─┬──────────────────┬───────────────────────┬─────────────────────┬──
        │                  │ VGP_PTC, VCP_PTC      │ VGP_NTC, VCP_NTC    │
    tumref_startup ◄──── sense copy ───────────── sense copy             │
        │  pull ──────────►│               pull ──►│                     │
        │             tumref_ptc              tumref_ntc           tumref_sink
        │             K = 8, MR1 on MB1       K = 8, MR2 on MB2+MB3  cascode
        │                  │ a I_PTC               │ b I_NTC             │
        │  pre-charge ────►└────────► ISUM ◄───────┘                     │
        │       tumref_trim: diode 16 u ─► 32 u + TRIM[4:0] x (16,8,4,2,1) u
        │                            │ NCAS                              │
        │                            └──────────────► cascode ─────────► IOUT
   VSS ─┴──────────────────────────────────────────────────────────────────
                tumref_core = tumref_ptc + tumref_ntc + tumref_trim

In the PTC loop the gate of the MOS resistor MR1 sits on a strong-inversion
diode MB1, which gives a current rising with temperature. In the NTC loop the
gate of MR2 sits on a strong-inversion diode MB2 stacked on a subthreshold
diode MB3, all nfet_01v8_lvt, which gives a falling current. Cascoded PMOS
copies of the two loop currents are added in the sum diode, and
I_REF = I_SUM (32 + code) / 16.

3. Pins
=======

The macro has eight pins.

==============  ==========  ====================================================
Pin             Direction   Description
==============  ==========  ====================================================
VDD             supply      always-on supply, 1.6 V to 2.0 V
VSS             ground      substrate and source ground
TRIM4..TRIM0    input       static trim code at CMOS levels from VDD, 1 adds
                            that bit's units; mid code 10000
IOUT            output      sinks I_REF; the next stage is a PMOS diode to VDD
==============  ==========  ====================================================

4. Operating conditions
=======================

The macro is specified over the conditions below. The corners that sign-off
runs are tt at 27 C and 1.8 V, ss at 0 C and 1.6 V and ff at 70 C and 2.0 V.

=========================  =====  =====  =====  =====
Condition                  Min    Typ    Max    Unit
=========================  =====  =====  =====  =====
Supply VDD                 1.6    1.8    2.0    V
Temperature                0      27     70     C
Output node IOUT           0.4    1.0    1.4    V
Supply ramp at power-up           10            us
=========================  =====  =====  =====  =====

5. Electrical characteristics
=============================

The table gives each figure over the three corners: tt at 27 C and 1.8 V
(the typical column), ss at 0 C and 1.6 V and ff at 70 C and 2.0 V, each at
its own temperature and supply unless the conditions say otherwise. Min and
max are taken over the corners and conditions listed. Every figure comes from
the release run on the extracted core, from its transistor benches unless the
source says model bench, whose figures are fitted to the same run's
simulations. Noise is an estimate from ngspice's .noise.

=======================================  ======================  ======  ======  ======  ==========  ============
Parameter                                Conditions              Min     Typ     Max     Unit        Source
=======================================  ======================  ======  ======  ======  ==========  ============
I_REF at the mid code, untrimmed         27 C, 1.8 V             98.67   101.08  103.43  nA          trim bench
I_REF at the mid code, untrimmed         own temp. and supply    98.84   101.11  103.69  nA          iref bench
Untrimmed spread, 1 sigma                27 C, 1.8 V, 30         4.37    4.39    4.42    %           trim bench
                                         samples a corner
Error after trim                         27 C, 1.8 V, 30         -1.09           +1.26   %           trim bench
                                         samples a corner
Error after trim, no mismatch            own temp. and supply    -1.01           +0.84   %           trim bench
Drift after trim, peak to peak           0 C to 70 C, 1.8 V      0.24    0.31    0.36    % of mean   drift bench
Line, largest minus smallest             1.6 V to 2.0 V, 0 C     0.147   0.148   0.165   %           line bench
                                         and 27 C
Compliance, largest minus smallest       IOUT 0.4 V to 1.4 V     0.072   0.083   0.090   %           compliance
Supply current besides I_REF             0 C, 27 C and 70 C      0.654   0.696   0.738   uA          supply bench
Start-up's own current after release     0 C and 70 C            0.03            0.44    nA          supply bench
Settling to 1% after a 10 us ramp        0 C and 70 C            122.9           155.8   us          startup
Peak I_REF at power-up                   0 C and 70 C            284             923     nA          startup
Weaker loop 200 us after the ramp        0 C and 70 C            59.9            76.4    nA          startup
Trim step                                27 C, 1.8 V             2.074   2.074   2.075   % of mid    model bench
Output noise density at 1 Hz             27 C, 1.8 V             16.0    16.0    16.3    pA/rtHz     model bench
Output noise density at 10 Hz            27 C, 1.8 V             5.41    5.41    5.49    pA/rtHz     model bench
Output noise density at 1 kHz            27 C, 1.8 V             1.17    1.18    1.20    pA/rtHz     model bench
Output noise density at 100 kHz          27 C, 1.8 V             0.244   0.245   0.247   pA/rtHz     model bench
Output noise, 0.1 Hz to 10 Hz            27 C, 1.8 V             34.6    34.6    35.1    pA rms      model bench
=======================================  ======================  ======  ======  ======  ==========  ============

The mid-code current at each corner's own temperature and supply is the row
core_iref of the core's release run (``signoff run signoff/core.toml
--release``). The settling time, the peak and the weaker loop are taken at
0 C and at 70 C at each corner, and the start-up's own current is summed
over its devices tied to VDD. The shot noise of 100 nA, 0.18 pA per root hertz, lies below
the macro's output noise at every frequency up to 100 kHz, where the two
approach each other.

6. Trim procedure
=================

The part is trimmed once at test. The tester measures I_REF at 27 C and
1.8 V with the mid code 10000 and passes the reading in nA to the procedure:

.. code-block:: text

   python3 -m tumref.trim READING_NA

The procedure predicts I(code) = reading (32 + code) / 48 and returns the
code from 0 to 31 whose prediction lies nearest 100 nA. A tie goes to the
lower code. A reading that is missing, not a number, not finite or outside
30 nA to 300 nA stops the procedure with an error, which catches a reading
given in amperes. A part whose best prediction still lies more than 3% from
100 nA is flagged. The trim range covers mid-code readings from 76 nA
(code 31) to 150 nA (code 0), and the step is 2.07% of the mid-code current
(model bench, extracted core, every corner).

The table gives the procedure's choice for a part without mismatch at each
corner (release run, trim bench, extracted). At tt the trimmed part reads
98.99 nA at 27 C and 1.8 V.

=========  ============  ====  ===============
Corner     Reading (nA)  Code  Predicted (nA)
=========  ============  ====  ===============
tt         101.08        15    98.97
ss         98.67         17    100.72
ff         103.43        14    99.12
=========  ============  ====  ===============

Every one of the 90 mismatch samples of the release run (30 a corner) was
trimmed to within -1.09% and +1.26% of 100 nA, and none was flagged.

7. Integration notes
====================

7.1 Next stage
--------------

IOUT sinks I_REF from a PMOS diode to VDD. Every bench except the
compliance bench loads it with four pfet_01v8 units of 8 um by 8 um in
parallel as a diode, the mirror input of the next stage. The compliance
bench forces the output node with a voltage source from 0.4 V to 1.4 V in
place of that diode. The output cascode holds the sink within 0.1% over that
range, so at 1.6 V the next stage's diode may take up to 1.2 V of VSG, which
leaves IOUT at the 0.4 V end of its compliance. Below about 0.3 V the sink
leaves saturation.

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

7.3 Power-up
------------

After a 10 us supply ramp I_REF overshoots before it settles, because the
start-up pulls both loops hard until each carries current of its own. The
table gives the peak and the time until I_REF stays within 1% of its final
value (startup bench, release run, extracted).

================  =========  ==========  ============  =============
Corner            Peak, 0 C  Peak, 70 C  Settled, 0 C  Settled, 70 C
================  =========  ==========  ============  =============
tt, 1.8 V         566 nA     514 nA      134.7 us      143.4 us
ss, 1.6 V         308 nA     284 nA      154.4 us      155.8 us
ff, 2.0 V         923 nA     822 nA      122.9 us      134.5 us
================  =========  ==========  ============  =============

The consumer must tolerate the peak for a few tens of microseconds, or be
enabled after 200 us.

7.4 Supply dips
---------------

A loop that stops in a supply dip is restarted by an off NMOS leaker on its
detector node, with no standing current. The dip bench of ``make corners``
drops the supply to 0.9 V and to 0.5 V for 1 ms each, and the table gives the
time until I_REF is back within 1% of its value before the dip, counted from
the supply's return (extracted).

=================  ==========  ==========
Corner             From 0.9 V  From 0.5 V
=================  ==========  ==========
tt, 27 C, 1.8 V    48 us       3.62 ms
ss, 0 C, 1.6 V     111 us      25.6 ms
ff, 70 C, 2.0 V    80 us       0.114 ms
=================  ==========  ==========

Recovery from a deep dip is slow when cold, because the loops restart from
leakage-level currents. At 0 C the leakers' current (0.5 pA at ss) lies below
ngspice's default gmin, so the figures at 0 C partly rest on gmin. While a
detector is still falling after a 0.5 V dip, the ISUM pre-charge drives I_REF
above its value for a few ms, up to 775 nA at ff and 70 C in this run.

8. Layout
=========

The core (both loops and the trim mirror) is drawn by the klayout.db scripts
under layout/ from the block netlists, and measures 159.7 um by 303.6 um
(48,362 um2). It is clean in KLayout's and Magic's DRC decks and matches its
schematic in netgen (``signoff run signoff/core.toml --release``). Each loop's
M1 sits at the centre of its eight M3 units in a ring of dummies, the PMOS
mirror units are interdigitated, and the trim array is a 9 by 9
common-centroid array in a ring of dummies. The start-up and the sink are
simulated from their schematics and are not drawn yet.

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
w0 .. w4               0.994 ..    0.994 ..    0.993 ..
                       15.895      15.898      15.892
lambda (%/V)           0.380       0.378       0.384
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
worst code of odd parity              +0.023%    +0.022%    +0.024%    0.5%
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
transistor figures from the release run).

=====================================  =======  =======  =======  =======  =======  =======
Figure                                 tt       tt       ss       ss       ff       ff
                                       model    trans.   model    trans.   model    trans.
=====================================  =======  =======  =======  =======  =======  =======
I_REF at the mid code, 27 C (nA)       101.00   100.97   98.57    98.55    103.36   103.33
Drift after trim at the same code (%)  0.18     0.28     0.14     0.23     0.23     0.34
Untrimmed spread, 1 sigma (%)          4.37     TS_TT    4.34     TS_SS    4.39     TS_FF
Worst error after trim (%)             -1.39    TW_TT    -1.54    TW_SS    +1.43    TW_FF
Trim yield within 3% (%)               100      100      100      100      100      100
Samples                                1000     30       1000     30       1000     30
=====================================  =======  =======  =======  =======  =======  =======

The model's drift agrees with the transistors' within 0.10 pp at tt
(model_drift_agreement, limit 0.5 pp), 0.09 pp at ss and 0.12 pp at ff.
Over the same 1000 samples the drift after trim is 0.33% on average with a
3 sigma of 0.60% at tt (0.31% and 0.56% at ss, 0.35% and 0.65% at ff). The
model does not hold the mismatch of the cascodes, the cascode bias branches
or the sink, nor any mismatch of the current factor, and it takes the trim
units' gm/Id from the sum diode alone.

``make model-corners`` also predicts the mid-code current at ss and ff from
the tt fit, moving each group's current by its tt sensitivity times the
group's threshold shift at that corner (about +15 mV on the NMOS units,
+16 mV to +23 mV on the MR and MB groups and -10 mV on the PMOS units at
ss, the opposite at ff). The prediction reads 101.38 nA at ss against the
corner's own 98.55 nA (+2.88%) and 100.61 nA at ff against 103.33 nA
(-2.63%). The shifts of paired groups cancel, so the prediction moves little
from tt, while the corners also change mobility and the drawn edges, which
it leaves out. It is recorded here and bounds no row.

A planted fault (trim_units_minimum) redraws the trim units at 0.42 um by
1 um. The model then reads a unit sigma of 12.5% in place of 1.7%, and its
trim yield falls to FY_LO to FY_HI at the three corners (release run), which
fails trim_yield.

10. Typical curves
==================

Every curve below comes from ``make plots`` on the extracted core with the
schematic start-up and sink. At each corner the code is the procedure's
choice from that corner's mid-code reading at 27 C and 1.8 V.

.. image:: drift.png

.. image:: iref_vdd.png

.. image:: iref_output.png

.. image:: startup.png

.. image:: iref_code.png

.. image:: noise.png

.. image:: trim_error.png
