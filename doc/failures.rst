.. ----------------------------------------------------------------------------
.. failures.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

=======================
tumref design failures
=======================

1. Failures
===========

Each failure below was met in simulation while the first cut was built. The
table gives the cause found and the fix that was made.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - A loop does not start from an injection into VGN (tt, 27 C, 200 nA
       for 30 us: ISUM 5 pA after 300 us).
     - MR's gate sits on a bias diode fed from VGP, so it stays off while
       VGP is near VDD. M1 takes the injection and VGN rises to 1.6 V, but
       M3 carries nothing.
     - The start-up draws its injection out of VGP and out of the PMOS
       cascode gate VCP. The same pulse then gives ISUM 20.5 nA.
   * - The start-up latched itself off at power-up.
     - The detector node followed the supply ramp through the junctions and
       gates that tie it to VDD, turned the kill device on and starved the
       injection reference.
     - A MOS capacitor about ten times the coupling holds each detector node
       down while the supply ramps.
   * - A dead PTC loop looked alive to the detector.
     - The VCP pull was too weak to turn the PMOS cascodes on, so VGP was
       left floating at the level the injection had set, and its sense copy
       conducted after release.
     - VCP is pulled with twice the reference, which turns the cascodes
       fully on while the injection lasts.
   * - Release came late, with both loops driven to several times their
       current.
     - Two sense copies in series carry about half of one copy, so the
       series detector needed the loops far above the pull-down.
     - One detector a loop.
   * - The PTC loop was driven to four times its current and I_REF to 3.4
       times, and start-up took 200 us to 280 us over the corners.
     - The injection of both loops stopped together, when the NTC loop,
       whose VB2 slews slowly onto MR2's gate, was released. Until then the
       PTC loop kept its injection.
     - Each loop has its own injection reference, which its detector
       collapses. The collapse also turns off that loop's pull-down, so the
       release latches.
   * - The trim mirror delivered 2.4% less than its unit ratio, changing by
       1.9% from 0 C to 70 C.
     - The sum diode's drains sat at 0.40 V and the output units' drains at
       NCAS, 0.18 V, and the units' Early effect set the ratio.
     - A cascode under the sum diode, gated from the sink's cascode gate at
       the output cascode's current density, holds the diode's drains at
       NCAS. The ratio error fell to 0.07%.
   * - The sink's level-shift stack did not converge at ss.
     - The ss models of nfet_01v8 in the 0.42 um bin fail once V_DS turns
       negative.
     - The stack devices are 1 um wide.
   * - The first cut of each loop settled too slowly for the start-up row.
       The PTC loop's response to a 1 nA step into VGN took 39 us to reach
       63% (the loop alone on its schematic, tt, 27 C), and I_REF stayed
       1% away from its final value until 416 us at 70 C.
     - The bias node of the PTC loop carries 3.8 pF, mostly the triode gate
       of MR1, charged by 40 nA inside a positive-feedback loop of gain 0.6,
       and VGP and VGN carried 960 um2 and 1390 um2 of gate. In the NTC loop
       the 7.8 pF gate of MR2 slewed VB2 on 86 nA.
     - NMOS ratio units of 8/8, PMOS units of 8/4, the PTC loop at 76 nA with
       MB1 fed 1.5 times the loop current, and the NTC loop at 72 nA with
       MR2 shortened to 16 segments. The same step takes 9 us, and start-up
       settles by 130 us to 137 us at tt (startup bench, schematic).
   * - The PTC loop's TC fell from +1300 ppm/K to +600 ppm/K (the loop alone
       on its schematic, tt) when its ratio units were made 5/10.
     - At 90 nA the units ran near moderate inversion, where the gate
       voltage difference of M1 and M3 falls below V_T ln 8 and loses part
       of its proportionality to temperature.
     - Ratio units of 8/8, which stay in weak inversion.
   * - I_REF stayed at zero for 20 us to 60 us after both loops had
       started.
     - The output cascode's gate bias was fed by one 10 nA copy into about
       1 pF, and the 2000 um2 of the sum diode and trim units on ISUM
       charged from the loop copies alone.
     - The cascode bias takes two PTC units with a shorter level-shift
       stack, and the start-up pre-charges ISUM from a leaker until the PTC
       loop is released.
   * - The start-up bench reported that I_REF still moved at the end of the
       run.
     - The trapezoidal rule rang on the meter current by 0.2% from one time
       step to the next.
     - The transient benches integrate with Gear's method.
   * - The loop current collapsed to a few nA when MB1 was only 1.3 times
       as long as MR1.
     - The strong-inversion solution of the PTC loop disappears there.
     - MB1 to MR1 length ratio kept at 1.5 or more.
   * - The operating-point table listed every pfet as out of saturation.
     - The kit's models report a pfet's vgs, vth, vds and vdsat as positive
       magnitudes, and the table's generator negated them.
     - The generator reads every device in its own sense, and its tests
       hold a pfet case taken from the model.
   * - After a supply dip to 0.5 V for 1 ms at ss, 0 C, both loops stayed
       off and I_REF fell to 0.2 nA, after a swing to 157 nA driven by the
       ISUM pre-charge.
     - The loops stopped during the dip, but the detector nodes, held by
       their MOS capacitors and the sense copies' junctions, stayed high
       enough to keep the injection collapsed. Only junction leakage could
       re-arm them.
     - A keep-alive pull-down of about I_K/32 stayed on each detector after
       release. A live loop's copy held the node high against it, and a
       dead loop's node fell, so the injection started again, and the same
       dip recovered in 115 us. The keep-alive drew 11 nA to 34 nA for good,
       so it was later replaced by a leakage re-arm (next rows).
   * - With the keep-alive removed, a 0.5 V dip of 1 ms left the detectors
       high at tt, 27 C and at ss, 0 C, and from both loops dead at ss, 0 C
       the loops were still dead after 300 ms (schematic).
     - The dip left VGP low while VCP held the loop's PMOS cascodes off. The
       uncascoded sense copy then conducted for a loop carrying 0.01 nA to
       0.1 nA and outran the off NMOS leaker on the detector node.
     - Each sense copy is cascoded from its loop's VCP at P1C's current
       density, so it carries only what P1 can. From the same dead state
       I_REF is back within 1% after 87 ms at ss, 0 C.
   * - The dip bench failed with "not recovered by 0.0037 s" at tt and ss.
     - With a leakage re-arm the loops take 6.5 ms (tt, 27 C) and 42 ms
       (ss, 0 C) to restart after the 0.5 V dip, longer than the window of
       0.68 ms that the bench left.
     - The 0.5 V dip starts at 5 ms and the run ends 94 ms after it.
   * - Magic's full rules flagged LU.2 and LU.3 in the first drawn loops
       (37 and 5 places in the PTC loop) and LU.2 in 174 places in the
       trim array. KLayout's deck flagged nothing.
     - Every row had a substrate tap or n-well tie only at its two ends,
       so diffusion more than 15 um from a tap was left in every row wider
       than about 30 um, and every inner trim unit.
     - Rows place taps between strips wherever the end taps cannot reach,
       the trim array has a tap after every run of at most two units,
       placed symmetrically about its centre, and the implants are drawn
       for each run of devices between taps.
   * - The first drawn core was 533 um by 351 um, two thirds of it empty.
     - Each segment of the interleaved MR and MB rows was drawn with its
       channel along the row, so the NTC loop's row of 21 segments 20 um
       long took 517 um while every other row was under 150 um.
     - The segments are drawn upright, with the gate across a tall
       diffusion and every terminal brought up beside it, and the two loops
       share rows wherever kind and threshold agree. The core is 160 um by
       304 um.
   * - Two implant boxes 0.35 um apart (nsdm.1, psdm.1) where the two loops
       first shared a row.
     - A tap placed by hand between the two loops stood next to one that
       the row placed itself.
     - Taps are left to the row's own placement.
   * - The model's spread of the untrimmed current was 1.6% sigma at tt,
       against 4.4% over the 30 transistor samples of each corner in the
       trim bench.
     - Each loop's sensitivity was written from its ideal weak-inversion
       equation (I_PTC as V_DS squared, V_DS = U_T ln 8). On the extracted
       core at tt, a threshold shift of the PTC mirror's P2 units moves
       I_PTC by 4.1% per mV against 1.7% from the equation, and one of the
       MB1 feed, which the equation left out, by 4.4% per mV. The kit's mismatch itself agreed with
       the coefficients: a scratch deck, not kept in the project, with 60
       pairs of each unit in one fixed-seed sample gave a threshold sigma of
       1.36 mV against 1.46 mV for the pfet pair and 0.61 mV against
       0.59 mV for the nfet pair.
     - The model bench shifts the threshold of every matched loop group in
       turn by 2 mV and takes each group's sensitivity from the shifted
       operating points. The model's untrimmed spread is then 4.2% sigma.
   * - With a and b read as each copy's current over its loop current at
       27 C, the model's drift was 1.66% against the transistors' 0.31%
       (tt, procedure's code 15), a drift error of 1.35 pp.
     - Each copy's ratio moves with temperature, the NTC copy's series
       stack by 5% from 0 C to 70 C and the PTC copy by 1%, which constant
       weights in the model cannot follow.
     - a and b are fitted by least squares to I_SUM (the two copies'
       currents) against both loop currents over temperature. The drift
       error is then 0.12 pp. The copies' own ratios at 27 C are printed
       beside the fitted weights.
   * - At ss and ff the model's trim yield fell to 60.7% and 87.8%, with
       an untrimmed spread of 49% sigma, while tt gave 100%.
     - The bench set each shifted group's delvto to 2 mV and back to 0.
       The kit's ss and ff corners carry their own delvto (15 mV on
       nfet_01v8 and -10 mV on pfet_01v8 at ss), so the shift wiped out the
       corner, and a restore that read a vector from an earlier analysis's
       plot failed and left the previous group shifted.
     - Each device's delvto is read and held in a variable, the shift is
       added to it, and the held value is put back. The bench checks that
       each group moved by 2 mV. At ss the yield is 100% and the untrimmed
       spread 4.2% sigma.
   * - On Magic's extraction with each device's drawn SA and SB added, the
       untrimmed mid-code current fell by 9.56% (91.42 nA against 101.08 nA
       without SA and SB) and the drift after trim rose to 1.72% at tt, by
       9.66% and 1.80% at ss and 9.44% and 1.66% at ff (lod bench, one run a
       corner before the repair). iref_typical read 91.45 nA, below its
       95 nA limit, in the same drawing.
     - The series copies XPI_2 to XPI_4 and XPS_1 to XPS_4 were drawn as one
       diffusion with uncontacted inner nodes, so their SA and SB ran from
       0.36 um to 13.26 um, while every mirror unit had 0.36 um on both
       sides. The kit's stress term then weighted the copies less than the
       mirror. The copies also lay in a row of their own, 27 um farther from
       the n-well edge than the mirror units.
     - Every series unit is its own contacted strip, joined in metal, and
       the copies stand in their mirror's row, so all 44 PMOS 8/4 units of
       the loops read SA = SB = 0.36 um and lie 1.33 um from the n-well edge.
       The lod bench then reads -0.11% and 0.28% at tt.
   * - signoff extract stopped with "there is no file
       build/lod/tumref_core.spice" once the core's configuration pointed its
       extracted key at the annotated netlist, which is built from that
       extraction.
     - The configuration is read whole before the extraction, and the
       annotated netlist does not exist on a clean clone.
     - The key reads a variable, and make extracted sets it empty for
       Magic's own extraction (signoff extract -D annotated=), then writes
       the annotated netlist.
   * - KLayout's and Magic's decks found nsdm.1 and psdm.1 (0.38 um implant
       spacing) at the new guard rings.
     - The ring was placed at the row gap of 0.6 um, which left the ring's
       implant 0.35 um from the implant of each row's end tap.
     - The ring stands 0.65 um from the rows.
   * - psdm.1 where the two loops' M1 and M3 array rows join.
     - Each loop's tap plan ends in a tap, so the PTC row's closing tap and
       the NTC row's opening tap stood 0.6 um apart.
     - Adjacent taps in a joined row are drawn as one.
   * - The tap-reach check of the rows failed on the NTC loop's XPBC, a
       strip of eight fingers, although every point of it lay within 14 um
       of a tap.
     - The first check asked one tap to cover the whole strip.
     - The check measures the farthest point of each diffusion from its
       nearest tap.
   * - The cross-corner prediction of the model moved every PMOS group the
       wrong way.
     - ngspice reports a pfet's vth as a magnitude, while a positive delvto
       lowers that magnitude, so the recorded PMOS shifts had the opposite
       sign to their sensitivities (a one-device deck: delvto +10 mV took
       the magnitude from 1.0537 V to 1.0437 V).
     - A pfet's vth is negated so that it reads in delvto's sense.
   * - Under the planted detector fault at ss and 0 C, the supply bench
       printed 0.026 uA of supply current and 0.085 nA of start-up current
       with the NTC loop at 0.14 nA, so both maximum-only rows would have
       passed.
     - The transient benches printed their figures without the loop guard,
       and a dead loop draws less supply.
     - Every transient bench prints no figure for its rows unless both
       loops exceed 5 nA at its settled point (tests/cases/supply_ntc_dead).
   * - The dead-start recovery at ss and 0 C read 87 ms at ngspice's default
       gmin in a scratch schematic deck of the third release. The dead-start
       bench at gmin 1e-15 read 290.5 ms on the third release's extracted
       core and 439 ms on the annotated extraction (make corners). The 100 ms
       window of the dip bench could not hold a dip that leaves both loops
       dead.
     - The re-arm leakers carry well under 1 pA at 0 C, less than the
       current that the default gmin of 1 pA/V lets through.
     - The dip and dead-start benches set gmin to 1e-15, or the lowest value
       at which they converge, which they print, and run for 600 ms.
   * - The dead-start bench quoted 38.6 ms at tt and 439 ms at ss and 0 C,
       but its detectors fell from VDD to 1.07 V within 2 ns at tt.
     - ``tran ... uic`` started the 10 pF decoupling at 0 V, so the supply
       itself began at 0 V and the run was a power-up, not a dead start.
     - The bench gives the supply nodes their initial condition. The re-arm
       then reads 34.1 ms at tt, 382 ms at ss and 0 C and 2.19 ms at ff and
       70 C (dead-start bench, one run a corner, extracted core).
   * - The bias tree's PMOS master of 14 um by 34 um did not simulate
       ("could not find a valid modelname").
     - The kit's continuous models for pfet_01v8 and nfet_01v8 end at an L
       of 20.2 um.
     - Each 476 um2 PMOS device of the tree is two 14/17 strips in series,
       and each 160 um2 NMOS device two 4/20 strips.
   * - The first PMOS cascode bias, one pfet diode of 0.42 um by 20 um at
       8 nA, left the master only 19 mV of V_SD at tt (scratch deck of the
       master and the bias alone).
     - The cascode's source sits 0.2 V below VDD, so its body effect raises
       its threshold, and in weak inversion a 0.2 V offset needs a current
       density about 250 times the cascode's.
     - A replica at the cascode's density stands on a triode stack of four
       pfet 1/20 with their gates on VCTP, which holds every PMOS master and
       copy at a V_SD of 0.20 V to 0.23 V over the corners.
   * - The start-up did not restart the loops after a 1 ms supply dip to
       0.5 V or 0.6 V within 2 ms at tt, 27 C and at ss, 0 C: row
       dip_recovery read 2000 us, a lower bound, at both, and 261.4 us at
       ff, 70 C (dip bench on the fifth release's start-up, signoff sim at
       each corner). At 0 C and 70 C the worst were 2000 us (tt and ff,
       0 C), 311.8 us (tt, 70 C) and 930.2 us (ss, 70 C). A loop fell to
       the guard's floor of 5 nA in every dip to 0.8 V or below at 0 C, to
       0.7 V or below at tt and ss, 70 C and to 0.6 V or below at ff,
       70 C, and the injection ran again only after dips to 0.2 V to 0.5 V
       and below, so row dip_trigger read -0.6 V to -0.1 V.
     - A dip that stops a loop leaves its detector at 0.6 V to 1.0 V,
       clamped by the sense copy's drain junction to the dipped supply.
       XNKILL then holds the injection off, and only the leaker XNRA
       discharges the detector.
     - A dip reset pulls both detectors to VSS while VDD lies well below a
       held node H (RV35), and row dip_recovery guards it with the planted
       fault dip_flag_unset.
   * - The dip reset's first cut, with an off NMOS leaker on the flag D and
       a clear gated by both VINJ, left the flag half set at ff, 0 C: D
       crept from 0.13 V to 0.37 V at rest within 20 ms and reached 0.53 V
       in a dip to 1.2 V. Both detectors then sat at 0.95 V to 1.24 V after
       the supply's return, I_REF rose to 636 nA and the dip was not
       recovered within 2 ms (dip bench outside signoff, same decks and
       kit headers).
     - The flag device's channel and junction currents into D exceed the
       few femtoamperes of an off leaker at 0 C. A half-set flag pulls the
       detectors only halfway, so XNKILL still holds the injection off,
       VINJ never rises and the VINJ-gated clear never runs, while the
       half-open XPSW_I pre-charges ISUM.
     - D is cleared by an NMOS gated by VDD with two diodes under it, which
       holds D near VSS whenever the supply is up and is in weak inversion
       in every dip that stops a loop. The reset then acts only while the
       supply is down, and the return is a fresh power-up.
   * - With a pfet_01v8 flag the reset did not arm after a dip to 0.9 V at
       ss, 0 C, although loops stop from 0.8 V there.
     - H lags VDD by 0.42 V 1 ms after the ramp at ss, 0 C, so the flag
       sees only 0.28 V of VSG in a dip to 0.9 V and carries about 3 pA.
     - The flag is a pfet_01v8_lvt of 1 um by 1 um, whose off current at
       rest stays far below the clear's.
   * - With two pfet_01v8 diodes under the clear, the start-up drew 16.3 nA
       at rest at ff, 0 C (supply bench outside signoff).
     - The diodes carry only femtoamperes at rest, so they kept D at two
       diode drops, 0.46 V, and the detector resets conducted.
     - The diodes are nfet_01v8_lvt, which leave D at about 0.4 V at ss,
       0 C and lower elsewhere. With one diode instead of two the clear
       fought the flag and the reset armed only down from the level at
       which loops stop.
   * - With the detector resets 0.5 um long, the start-up drew 0.76 nA at
       rest at ss, 0 C, 1.6 V and 0.90 nA at 2.0 V, against 0.03 nA before
       the reset (a CI run and make corners of that cut); at 2 um it drew
       1.87 nA (supply bench outside signoff).
     - D rests at about 0.4 V at ss, 0 C, and the kit's nfet_01v8 has its
       highest threshold at its shortest length, so the longer resets
       conducted more. An lvt diode under the resets kept them off at rest
       but left the detectors at 0.3 V to 0.8 V after a dip, and the reset
       no longer armed 0.1 V above the stopping level.
     - The resets are 0.15 um long. The start-up then draws 0.19 nA to
       0.56 nA at rest over the corners and both temperature ends (release
       run, row startup_idle).
   * - The held node drooped by 0.115 V through a 10 ms dip to 0 V at ff,
       70 C with 1.06 pF on it (deadstate bench outside signoff).
     - Setting D takes charge from H for D's own capacitance and for the
       clear while VDD falls through about 1.5 V.
     - H carries three MOS capacitors of 8 um by 8 um, 1.6 pF, and droops
       by 0.079 V.
