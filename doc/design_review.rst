.. ----------------------------------------------------------------------------
.. design_review.rst    faults found in the plan and their cover
.. ----------------------------------------------------------------------------

====================
tumref design review
====================

1. Findings
===========

The plan was reviewed against the specification and its locked limits before
any design work, by reading and hand calculation. Every finding below was
checked against the plan and the kit's model files, and the plan was fixed
without easing a limit. The table gives each finding with the case that fails,
the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The model's output equation left out the output gain of 3, so every
       model sample read the sum current (33 nA) and none could be trimmed.
     - I_REF = (32 + code)/16 (1 + e_code)(a I_PTC + b I_NTC)(1 + lambda (V - 1.8)).
     - A known-answer test of the model at the mid code (101.11 nA with the
       fitted tt values); rows trim_yield and model_drift_agreement.
   * - DR2
     - serious
     - The start-up sensed the node that its own injector pulled, so it
       released after about 0.5 us at a supply too low for a loop, and a loop
       left near zero regrew in over 1 ms.
     - The plan put two series PMOS copies on one sense node. The design
       gives each loop its own detector: a copy of one loop unit charges the
       node against a pull-down of 1.25 times a dead loop's copy, taken from
       the injection reference, so release needs loop current of its own.
       Each loop's injection and pull-down stop together at its release,
       and an off NMOS leaker stays on the node (RV5).
     - Rows startup_time and startup_loops at every corner at 0 C and 70 C,
       and the planted fault detector_without_reference, whose detectors
       compare against nothing and which must fail startup_loops.
   * - DR3
     - serious
     - A DC bench could settle in a zero-current or one-loop state, or take
       ngspice's silent transient fallback as its operating point, and still
       print a figure.
     - Every bench prints both loop currents. The DC benches print no figure
       unless both exceed 5 nA at every point and the log shows no transient
       fallback.
     - The guard's tests (loop below the floor in either position, fallback
       in the log, missing log); row iref_corners at every corner.
   * - DR4
     - serious
     - Trim runs as transients would take about 41 minutes on 8 cores, past
       CI's budget.
     - Trim, drift, line and compliance are DC; transients only in iref,
       supply and startup.
     - CI wall time, printed by the CI script and recorded in the README.
   * - DR5
     - serious
     - Uncascoded ISUM copies move 1.3% to 8% over the supply range.
     - Every PMOS copy that enters I_REF linearly is cascoded from its loop's
       cascode bias.
     - Row line at 0 C and 27 C at every corner.
   * - DR6
     - minor
     - The MOS resistor's voltage was taken with the slope factor and the
       loop gain as 0.32; with M3's bulk on VSS it is V_T ln 8 and the loop
       gain is nearer 0.5 to 0.7.
     - V_DS(MR) = V_T ln 8 (54 mV at 27 C), loop gain measured, settling
       budget with the slow mode. The design uses ratio units of 64 um2,
       which keep M1 in weak inversion at the faster loop currents.
     - Operating-point table and the loop gain stated with it; row
       startup_time.
   * - DR7
     - minor
     - A 0.42 um MOS resistor or bias diode changes its beta by 12% at the
       process corners, so the mid-code current could leave the trim range.
     - MR and MB devices at least 2 um wide; corner budget of 8%.
     - Rows iref_trimmed (30 samples at each corner) and iref_corners.
   * - DR8
     - minor
     - The trim yield had no conditions, so at ss it would include drift and
       line.
     - Trim yield and model agreement at 27 C and 1.8 V.
     - Row trim_yield at every corner.
   * - DR9
     - minor
     - A reading given in amperes (1e-7) was taken as nA, gave code 31 and
       was only flagged.
     - A reading outside 30 nA to 300 nA stops the procedure with an error;
       a part is flagged by its best predicted error above 3%.
     - Procedure tests: known answer, ties in both orders, missing, garbled
       and unit-slipped readings.
   * - DR10
     - minor
     - Line and compliance had no definition; an endpoint difference passes
       by its sign and misses a bump mid-sweep.
     - Largest minus smallest current over the whole sweep, over the
       reference point's current.
     - Tests of the spread with unequal values in both orders and a bump
       between equal ends; rows line and compliance.
   * - DR11
     - minor
     - The loop's diode side had less headroom at ss, 0 C, 1.6 V than
       planned, and a cascode bias diode in the narrowest pfet bin would push
       P1 out of saturation at ff, 70 C.
     - VSG of 1.08 V in the budget; bias diodes in the mirrors' width bin.
     - Operating-point table at ss, 0 C, 1.6 V; row line; the crossing runs
       of make corners (ss at 2.0 V, ff at 1.6 V), recorded, not locked.
   * - DR12
     - minor
     - Large matched gates and a loop gain near 0.66 could take settling at
       70 C past 200 us.
     - tau(VGP) + tau(VGN) of at most 7 us at 70 C.
     - Row startup_time at 70 C at every corner.
   * - DR13
     - minor
     - After a supply dip the sense node stayed high through a junction, so
       the start-up never re-armed.
     - The sense node discharges through an off NMOS leaker, so the
       detector of a loop that has stopped falls and the injection starts
       again (RV5). A keep-alive pull-down of the first cut did the same
       with a standing current, which RV1 removed.
     - The dip bench (1 ms at 0.9 V and at 0.5 V), run by make corners and
       recorded, not locked.
   * - DR14
     - note
     - Trim and drift rows bind on extracted transistors, and the core is
       drawn only in the second release.
     - Both rows are judged on the schematic until then, and the figures
       say so.
     - Pending key core_layout.

2. Second review
================

A second reading of the plan found the case below, which held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - serious
     - Injection into VGN cannot start a loop from zero current, because the
       MOS resistor's gate sits on a bias diode that carries nothing, so the
       resistor is off and VGP stays near VDD. The PMOS cascode gate had no
       port, so the start-up could not reach it.
     - The start-up draws its injection out of VGP and out of the PMOS
       cascode gate VCP of each loop, so the mirrors feed M1, the bias diode
       and the NMOS cascode bias. VCP is a port of each loop and of the core.
       The sense copies carry the loop current plus the injection, so each
       pull-down takes 1.25 times a dead loop's copy and a loop is released
       only once it carries a quarter of the reference of its own.
     - Row startup_loops and startup_time at every corner at 0 C and 70 C.

3. Review of the first cut
==========================

The first cut was read as netlists, operating points and waveforms, and was
run again from a clean clone. The findings below were fixed without easing a
limit, or are covered as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - serious
     - After release the start-up drew 21 nA at tt and 27 C, 34 nA at ff
       and 70 C and 11 nA at ss and 0 C, from its keep-alive reference and
       the two keep-alive pull-downs, where it should draw only leakage.
     - The keep-alive reference and pull-downs are removed, and each
       detector is re-armed by leakage alone (RV5). The released start-up
       draws 0.03 nA to 0.44 nA at the three corners at 0 C and 70 C
       (supply bench, schematic).
     - A row of the project's own, startup_idle: the start-up's own supply
       current after release, summed over its devices, at most 1 nA at
       every corner at 0 C and 70 C. The dip bench at every corner,
       recorded.
   * - RV2
     - minor
     - At power-up I_REF peaks near 550 nA, 5.5 times its final value,
       about 37 us after the ramp at tt, so every consumer sees a short bias
       spike.
     - None needed for the rows. The startup bench prints the peak, and
       the README gives it at each corner.
     - The startup bench's figure iref_peak_na, recorded in the README.
   * - RV3
     - minor
     - The PMOS mirror units run in weak inversion, where a unit pair
       mismatches by about 3.4%. Trim removes the spread at 27 C, but the
       weight of the PTC copy against the NTC copy changes from sample to
       sample, and drift is judged only at the corners.
     - None for the rows. The model gives the drift's spread over mismatch
       beside its trim yield. Over its 1000 samples at tt the drift after
       trim is 0.35% on average with a 3 sigma of 0.64% (model bench,
       extracted core, tt).
     - The model bench, which prints drift_mean_pct and drift_3sigma_pct
       at every corner; the datasheet.

4. Review of the second and third releases
==========================================

The plan for the drawn core, the start-up repair and the model was read for
faults at the seams between them. The findings below were fixed as the table
says.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV4
     - serious
     - Without the keep-alive the release threshold fell from 1.25 to 1.125
       times a dead loop's copy, about 3 sigma of the copy's mismatch, so a
       loop could be released dead. The planted fault's patch deleted the
       keep-alive lines and would no longer apply.
     - The pull-down is 2.5 units, 1.25 times a dead loop's copy. The
       patch of detector_without_reference was made again against the new
       start-up; it deletes both pull-downs, and startup_loops fails at
       every corner at 0 C and 70 C under it (worst 0.02 nA at ss, 0 C).
     - Rows startup_loops and startup_time; rows of the project's own,
       startup_loops_mismatch and startup_time_mismatch, 10 fixed-seed
       mismatch samples at ff and 70 C, where the margin is least.
   * - RV5
     - serious
     - A re-arm supplied from the detector node cannot turn on, because in
       a dip that node follows VDD down only to about 0.5 V above it. Without
       another re-arm both loops stay dead after a dip, and a released dead
       loop could be a DC solution held by a leakage balance.
     - An off nfet_01v8_lvt leaker (16/1, gate on VSS) on each detector
       node leaks 0.5 pA at ss and 0 C to 190 pA at ff and 70 C, more than a
       dead loop's sense copy. The sense copy is cascoded from its loop's VCP,
       because an uncascoded copy outran the leaker while the dip left VGP
       low and the cascodes off. After a 0.5 V dip of 1 ms I_REF is back
       within 1% in 3.6 ms at tt, 27 C, 25.6 ms at ss, 0 C and 0.11 ms at
       ff, 70 C (dip bench in make corners, extracted core).
     - The dip bench at every corner, with a window of 94 ms after the
       0.5 V dip, recorded by make corners; DR3's guard in every DC bench;
       row startup_idle.
   * - RV6
     - serious
     - The devices of an extracted core are renumbered, so a probe of each
       loop's M1 by its schematic name finds nothing, and a bench that
       includes the schematic core after the netlist would simulate the
       schematic in place of the drawn core.
     - Every bench is a command that finds each loop's M1 in the netlist
       that it runs, as the one device of M1's model and size whose gate is
       the loop's VGN port and one of whose ends is VSS, and hands it to
       the deck as a variable. The benches include only tumref.spice above
       the core, and fail when a drawn core stands beside a schematic
       tumref_ptc, tumref_ntc or tumref_trim. The PTC bias node and VB2 and
       VB3 of the NTC loop are labelled on metal in the core's top cell.
     - Tests of the probe search (both drain orders, two candidates, none,
       a schematic child beside the drawn core, a garbled netlist); every
       locked row on the extracted core.
   * - RV7
     - serious
     - The model shares one mobility exponent between MR1 (nfet_01v8) and
       MR2 (nfet_01v8_lvt), whose exponents differ by about 0.4, so its
       drift would be about 1.8% off the transistors'. A trim-unit fault that
       patches only the netlist would leave the drawn core unchanged.
     - The layout script takes every W and L from the block netlists, so a
       size changed there reaches the drawn core and its extraction. The
       model fits m_P from the PTC loop's current, kappa and V_TH0 from
       MB3's gate voltage and then m_N from the NTC loop's current (1.64
       and 1.54 at tt, extracted core). The trim units' gate areas are read
       from the netlist, not fitted.
     - Row model_drift_agreement; a test that recovers two different
       exponents; the planted fault trim_units_minimum, whose units of
       0.42 um by 1 um must fail trim_yield.
   * - RV8
     - serious
     - Exchanging M1 and an M3 unit in the layout leaves the extracted
       netlist the same, so a planted fault of that kind is caught by
       nothing, and a fault aimed at a row that makes the benches crash is
       no catch either.
     - The planted layout fault is a slip of connectivity: one bit-2 trim
       unit wired to the bit-1 node.
     - The fault bit2_unit_on_bit1 in signoff/core.toml, which must fail
       LVS.

5. Review of the third release and of the next plan
===================================================

The third release was run again from a clean clone and read as netlists,
drawn geometry, benches, model and datasheet. The length-of-diffusion case
was simulated on a copy of the schematic with each PMOS unit given its drawn
SA and SB. The plan for the fourth and fifth releases was then read against
the netlists and the drawn core. The findings below were fixed without
easing a limit, or are covered as the table says. RV18 and RV19 belong to
the whole drawn macro and stay open until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV9
     - serious
     - The series copies XPI_2 to XPI_4 and XPS_1 to XPS_4 were one
       diffusion with uncontacted inner nodes, while every mirror unit was
       a contacted strip, and Magic's extraction carries no SA or SB, so no
       row saw the kit's stress term. With the drawn SA and SB the
       untrimmed current fell by 9.6% and the drift after trim rose to
       1.72% at tt.
     - Every series unit is its own contacted strip joined in metal, and
       the copies stand in their mirror's row. The layout scripts measure
       every drawn gate's SA, SB and distance to the n-well edge and write
       them beside the GDS. One table (layout/matching.py) names the
       ratioed groups.
     - Tests of the drawn geometry (equal SA, SB and well distance in every
       group, and a stack drawn as one diffusion must fail); rows
       lod_iref_shift and lod_drift at every corner.
   * - RV10
     - serious
     - The model's weights were fitted to I_SUM over the same sweep on
       which its drift was then judged, and its code curve stored every
       code's transistor result, so the agreement held by construction.
     - a and b come from each copy's current over its loop's current with a
       linear temperature coefficient. The trim gain and bounded bit
       corrections come from the codes of even parity and predict the odd
       ones, and a second temperature fit predicts 70 C. The bench prints
       each held-out error and fails beyond its bound. The fitted
       parameters are saved and ``python3 -m tumref.model`` evaluates them.
     - Model tests (a wrong m_P and a wrong fixed-unit count fail);
       row model_drift_agreement; the held-out errors that the model bench
       prints.
   * - RV11
     - serious
     - The re-arm leaker carries 0.5 pA at ss and 0 C, below ngspice's
       default gmin, so the dip recovery at 0 C rested on gmin, and the
       dead-start deck was not kept.
     - The dip bench and the committed dead-start bench set gmin to
       1e-15, or print the lowest value at which they converge.
     - Dip and dead-start benches in make corners, recorded in the
       datasheet.
   * - RV12
     - minor
     - The transient benches printed their figures without the loop guard,
       so supply_current and startup_idle would pass with a loop dead.
     - Every transient bench prints no figure for its rows unless both loops
       carry more than 5 nA at its settled point.
     - Bench tests with a dead loop's printed current.
   * - RV13
     - minor
     - The datasheet allowed 1.4 V of VSG in the next stage, claimed drift
       under 0.4% from the corners alone, said that every bench loads IOUT
       with the diode, and quoted the planted fault's figure two ways.
     - The sentences are corrected, the supply's source impedance, the
       power-up code and the PSRR are stated, and both configurations are
       rerun with --release at the final commit.
     - Release runs at the final commit, recorded in the README.
   * - RV14
     - minor
     - The core had no guard ring, its taps reached the rails through single
       vias on thin tracks, every met1 spine ran to the top edge and the
       model's probes were pins.
     - A contacted p+ ring at VSS around the NMOS region, an n+ ring at VDD
       around each PMOS well, 0.82 um met2 supply rails with via pairs and
       via arrays, inner spines ending at their last track, and the probes
       as text labels.
     - DRC in both decks and LVS of signoff/core.toml; layout tests that
       only port pins reach the edge and that no probe is a pin.
   * - RV15
     - minor
     - Taps inserted for reach put M1 0.41 um off the mean of its M3 units,
       and the array rows stood 9.86 um to 13.86 um apart.
     - A tap between every pair of columns in every array, and one channel
       height for all rows of an array.
     - Layout tests of each array group's centroid from the drawn
       coordinates and of equal pitch, with a one-sided and an uneven tap
       plan that must fail.
   * - RV16
     - minor
     - tumref/benches.py and tumref/model_bench.py imported each other.
     - The netlist probes, deck heads and the ngspice runner are in
       tumref/deck.py, below both.
     - The package's imports.
   * - RV17
     - minor
     - The trim procedure took "1_00" and full-width digits as readings.
     - Readings must be plain ASCII decimal numbers.
     - Procedure tests of both.
   * - RV18
     - serious
     - A netlist-only start-up fault would leave the drawn macro, and so
       the signed-off netlist, unchanged once the start-up is drawn.
     - Each planted fault changes the netlist and the layout script alike
       and rebuilds through make extracted.
     - Open until the whole macro is drawn. Today trim_units_minimum
       rebuilds through make extracted, and detector_without_reference
       acts on the start-up's schematic, which is what the rows simulate.
   * - RV19
     - serious
     - An area goal taken from the core alone would fail the whole macro.
     - The macro is floorplanned first and its goal set from the floorplan.
     - Open until the whole macro is drawn.
   * - RV20
     - serious
     - A cross-corner prediction read from the tt run's file would be
       missing or stale in a clean clone or a fault copy.
     - The model bench prints only its own corner's fit. make model-corners
       runs the three corners in turn and then prints the prediction.
     - make model-corners, recorded in the datasheet.
   * - RV21
     - serious
     - A free gain with five free bit weights absorbs any fixed-unit count.
     - The unit counts are read from the trim netlist's groups, and the
       bit corrections are bounded.
     - A model test with 28 fixed units against data made with 32.
   * - RV22
     - serious
     - The plan held that no row could see the stress term.
     - make extracted adds each device's drawn SA and SB to Magic's
       netlist, matching each device by model, W, L and nets, and both
       configurations sign off on it through the cell's extracted key.
     - Annotation tests (a device with no drawn entry and a parallel set of
       the wrong count stop the build); every locked row and own row.
   * - RV23
     - minor
     - Fitted without 70 C, the loop equations would read I_REF low at
       70 C and inflate the model's drift.
     - The published figures come from the fit to every temperature; the
       fit without 70 C is only the check.
     - The held-out errors that the model bench prints.
   * - RV24
     - minor
     - The layout fault's patch would stop applying once the trim script's
       taps were rewritten.
     - The patch of bit2_unit_on_bit1 was made again against the new trim
       script, and LVS still fails under it.
     - The faults check of signoff/core.toml.
   * - RV25
     - serious
     - With the core annotated and the start-up without SA and SB, a sense
       copy would carry about 1/1.55 of the P1 unit that it copies.
     - Every device of the schematic start-up and sink carries the SA and
       SB of a contacted strip, 0.36 um.
     - Rows startup_time, startup_loops and startup_idle and the start-up
       mismatch rows on the annotated core.

6. Review of the bias tree's plan
=================================

The plan for the bias tree was read against the netlists, the operating
points and the released figures, with one-device runs of the master sizes at
ss. The findings below are fixed in the plan and the design without easing a
limit, and the table gives what covers each one once the fifth release is
built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV26
     - serious
     - The plan gave each output an enable that pulled its cascode gate to
       its rail. At ss and 0 C, switching one sink output off moves the
       channel charge of its four copy units (4 x 58.7 fC) onto the 13.4 pF
       master gate, which falls by 17.5 mV, so every other sink output drops
       by 27% and recovers with a 30 us time constant. The source output's
       enable dips IOUT by about 3.5% in the same way.
     - The outputs have no enables, because their consumers are always on.
       An output that a chip does not use is tied to its far rail.
     - No enable exists; the tree's rows at every corner.
   * - RV27
     - serious
     - An NMOS master fed with 25 nA through a 1:4 copy adds a 30 us pole
       (34 us at 70 C) behind the core's 21 us settling tail at ss and 0 C,
       so IOUT would settle to 1% near 240 us against the 200 us of
       startup_time.
     - The NMOS master is fed the full 100 nA by a 1:1 copy, and the time
       constants of the two master gates add up to at most 8 us at ss and
       at 70 C.
     - Locked rows startup_time and startup_loops, judged at IOUT; row
       tree_startup. The two master poles add 6.2 us to 7.0 us at ss and
       at 70 C (a scratch deck of the two masters), and every output
       settled by 166.3 us in the release run.
   * - RV28
     - serious
     - ISRC differs from IOUT by four devices, about 0.72% sigma with PMOS
       devices of 476 um2 (2.2% at 3 sigma). Added to IOUT's trimmed error
       of up to 1.26%, it fails ±3% in some of the 90 samples, and 0.34%
       sigma would take about 3,200 um2 a device, which the start-up budget
       cannot carry.
     - Each output is budgeted as the root sum of squares of the devices on
       its path that IOUT does not share. The sinks keep ±3%, and ISRC has
       its own limit of ±4% for that reason.
     - Rows tree_trimmed_sinks (±3%) and tree_trimmed_source (±4%) in the
       30 samples a corner.
   * - RV29
     - minor
     - The plan removed the sink's 38 nA bias branch, but VCASN also biases
       the trim array's cascode diode and the output cascode that stays.
       Only ISRC's current passes through the supply meter, so subtracting
       every output reads the supply 0.4 uA low. A DC isolation row could
       not fail, and a planted fault aimed at the trimmed rows would rerun
       the 90 sampled trim runs.
     - VCASN keeps its bias. The supply bench subtracts ISRC alone, no
       isolation row is written, and the tree's planted fault aims at a row
       of the tt corner only.
     - Row supply_current with every output loaded and the supply bench
       subtracting ISRC only; the planted fault isnk2_half_width on row
       tree_typical.

7. Review of the fourth release
===============================

The fourth release was run again from a clean clone and read as drawn
geometry, netlists, benches, model and commands. Held-out runs at the skewed
corners and with more mismatch samples met every row that they exercise. The
findings below are fixed without easing a limit, and the table gives what
covers each one once the fifth release is built. RV30 to RV32 belong to the
drawing of the seventh release and RV35 to the dip reset of the sixth, and
are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV33
     - moderate
     - The loop guard's floor is 5 nA, about 7% of a loop, and the startup
       rows judge I_REF only against its own final value, so a loop that
       settled in a wrong low state would pass at ss and ff.
     - A row that bounds I_REF at the end of the power-up run within 90 nA
       to 110 nA at every corner and both temperature ends (98.7 nA to
       103.7 nA in the fourth release).
     - Row startup_final.
   * - RV34
     - minor
     - MB3 runs at a VGS - VTH of -28 mV at tt and 27 C and -25 mV at ss
       and 0 C, and each M1 at -42 mV to -48 mV, which is moderate
       inversion. The model's fitted V_TH0 of 0.671 V is therefore not the
       lvt threshold of about 0.43 V, although the documents called MB3 a
       subthreshold diode.
     - The operating-point table is simulated on the annotated extraction
       and marks inversion from -70 mV. The datasheet (sections 2 and 9)
       and the model's fit of V_TH0 state that MB3 is moderately inverted
       and that V_TH0 is an effective parameter of that diode.
     - The operating-point table and the datasheet.
   * - RV36
     - serious
     - The dead-start bench ran its transient with uic, which left the
       10 pF decoupling at 0 V, so the supply started from 0 V and the
       detectors fell from VDD to 1.07 V within 2 ns at tt. The run was not
       the dead start that it claimed. With the supply's initial condition
       the re-arm takes 34.0 ms at tt and 382 ms at ss and 0 C, against the
       38.6 ms and 439 ms quoted.
     - An initial condition on the supply nodes, with the deck's comment
       and the datasheet corrected.
     - The dead-start bench's initial condition on the supply nodes, run
       by make corners (34.1 ms at tt, 382 ms at ss and 0 C, 2.19 ms at ff
       and 70 C).
   * - RV37
     - moderate
     - The model's mismatch sigmas are the kit's constants typed into the
       model, and nothing compares the spread that they give with the
       transistors (4.37% untrimmed at tt against 4.00% over 30 transistor
       samples). The trim units' sigma, which mostly sets trim_yield, is
       never checked against the sampled trim runs.
     - make corners prints the model's sigmas beside those of the sampled
       transistor runs with their 95% interval, and stops when a model
       sigma lies outside it. The datasheet records the comparison.
     - make corners' sigma comparison.
   * - RV38
     - minor
     - The README quoted a CI time that this machine's run did not give
       (452 s against 627 s) and called every row extracted, while signoff
       prints "met on the schematic" for a run with schematic blocks. The
       datasheet credited the ss and ff mid-code currents to the iref bench
       of signoff/tumref.toml, which runs at tt only.
     - Each figure names the run and the row that give it, the ss and ff
       mid-code currents being core_iref of signoff/core.toml. The README
       explains signoff's label until every block is drawn.
     - The README and the datasheet.
   * - RV39
     - serious
     - ``python3 -m tumref.model --corner ff nan 1.8 16`` printed
       ``I_REF = nan nA``, a temperature of -300 C gave a complex current
       and a supply of 1e9 V gave 397 mA, each with status 0.
     - Temperatures outside 0 C to 70 C, supplies outside 1.6 V to 2.0 V,
       codes that are not integers from 0 to 31 and values that are not
       plain numbers are refused with a message and a non-zero status.
     - Tests of the model command.
   * - RV40
     - moderate
     - ``python3 -m tumref.trim 40`` printed code 31 with flagged = 1 and
       status 0, so a tester script would bin a part that cannot be trimmed
       as trimmed. The code was printed in decimal only.
     - A flagged part ends with a reject line and a non-zero status of its
       own, and the code is also printed as TRIM4 to TRIM0.
     - Tests of the trim command.
   * - RV41
     - minor
     - The README named only make check, the whole sign-off, for the tests,
       and did not say that commands run from the project's root. A missing
       parameter file did not name the command that writes it, an unknown
       corner did not list the valid ones, and make trim printed the ±9%
       row beside its result.
     - The README and the messages are corrected. make trim and make model
       list tt, ss and ff for an unknown corner and stop with status 2, and
       make trim ends with the chosen code, its pin levels and its error
       against iref_trimmed (±3%).
     - The README and the Makefile's messages.
   * - RV42
     - minor
     - tumref/benches.py imports tumref/lod.py inside a function and lod.py
       imports benches.py, a new import cycle after RV16.
     - No two modules import each other.
     - The package structure, and a test that parses every module of the
       tumref and layout packages and fails on any import cycle.

8. Review of the dip reset's plan
=================================

The dip reset's plan was worked in short transient and DC runs of the
start-up block alone. RV35 comes from the review of the fourth release and
is entered here with the reset that answers it. RV45 belongs to the drawing
of the seventh release and is entered with it. The table gives what covers
each finding in the sixth release.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV35
     - serious
     - The start-up re-armed only through its leakers. At ss and 0 C a
       1 ms dip recovered in 7.7 ms from 0.3 V and 21.5 ms from 0.5 V, and
       with both loops stopped and the supply held in 382 ms. A larger
       leaker would have had to grow about 370 times and would then outpull
       a live loop's sense copy at ff and 70 C.
     - A dip reset in the start-up: a held node H, a flag D set from H
       while VDD lies well below it, and an NMOS from each detector to VSS
       gated by D. The dip bench sweeps the dip's level.
     - Row dip_recovery at every corner, and its planted fault
       dip_flag_unset (the flag device's gate on H).
   * - RV43
     - critical
     - A reset that connects a detector to VDD through a device whose gate
       can rise above the detector lifts a low detector as a source
       follower, kills the injection at power-up, in a dead start and after
       a dip, and makes a released macro with both loops dead a DC solution
       again.
     - The reset pulls each detector to VSS only. No device of the start-up
       connects a detector to VDD.
     - Rows startup_dead_held and startup_dead_op (the start-up alone with
       both loops held dead, through the 10 us ramp and at its operating
       point), with the start-up rows and dip_recovery.
   * - RV44
     - serious
     - A reset that pulls a detector only to the dipped supply cannot
       re-arm from a dip above about 0.55 V. H lags VDD, so the trigger is
       deepest soon after the ramp, and a clear gated by a partly risen
       VINJ fights the flag and drains H.
     - The trigger is judged by arming, the injection running again after
       the return, and lies at least 0.1 V above the highest level at
       which a loop falls to the guard's floor. The flag's clear is gated
       by VDD through two diodes, so it is in weak inversion in every dip
       that stops a loop.
     - Row dip_trigger at every corner and both temperature ends on the
       dip bench's sweep, and the trigger bench of make corners, which
       gives every level its own power-up and one dip 1 ms after the ramp,
       with H as it then is and with H started at VDD.
   * - RV46
     - serious
     - The plan numbered the drawing releases three ways, its dip-reset
       fault patched the netlist alone, and a fault that ties the reset's
       gate to VDD repeats RV43's follower and fails other rows for
       another reason.
     - The planted fault leaves the flag unset by tying its setting
       device's gate to H. While the start-up is a schematic it patches
       the netlist alone; once the start-up is drawn it patches the layout
       script too.
     - Fault dip_flag_unset on row dip_recovery. The drawn case and the
       area goal come with the drawing.
