* ----------------------------------------------------------------------------
* tumref_startup.spice    ratioed start-up of both loops
* ----------------------------------------------------------------------------
* Each loop has its own injection, detector and release. The injection is
* drawn out of VGP and VCP, because pulling VGN alone cannot start a loop
* whose MOS resistor is off at zero current. A detector node rises only when
* its loop's copy carries more than a pull-down copied from the injection
* reference. A loop that carries nothing but its injection stays below that
* pull-down, so the injection alone can never release it. After release the
* block draws only leakage. A dip reset pulls both detectors low while the
* supply lies well below its value before the dip, so that a loop stopped
* by the dip starts again when the supply returns. An off NMOS on each
* detector node leaks more than a dead loop's copy, so a loop that stops
* with the supply held starts again too, but slowly. From both loops dead
* with VGP and VCP at VDD and the supply held at its value, I_REF was back
* within 1% after 1.8 ms at ff, 70 C, 34 ms at tt, 27 C and 382 ms at ss,
* 0 C (dead-start bench, gmin 1e-15).
*
* Every device carries the SA and SB of a contacted strip in the core's
* style (0.36 um), because the kit's stress term moves a pfet 8/4 by about
* 1.5 times in weak inversion and each copy here must keep its ratio against
* the drawn unit that it copies.

.subckt tumref_startup VDD VSS VGP_PTC VCP_PTC VGP_NTC VCP_NTC ISUM

* ----------------------------------------------------------------------------
* PTC injection reference
* ----------------------------------------------------------------------------

* on until the PTC detector is high
XPSW_P   NK1_P    SENSE_P  VDD      VDD sky130_fd_pr__pfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36

* leaker, gate on VSS: I_K of 57 nA at ss 0 C 1.6 V to 173 nA at ff 70 C 2.0 V
XPL1_P   NK2_P    VSS      NK1_P    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL2_P   NK3_P    VSS      NK2_P    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL3_P   NK4_P    VSS      NK3_P    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL4_P   NK5_P    VSS      NK4_P    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL5_P   VINJ_P   VSS      NK5_P    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36

* reference diode, eight units of I_K/8
XNK1_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK2_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK3_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK4_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK5_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK6_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK7_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK8_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36

* collapses VINJ_P once the detector is high, which also turns off the
* pull-down and so latches the release
XNKILL_P VINJ_P   SENSE_P  VSS      VSS sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* PTC injectors and detector
* ----------------------------------------------------------------------------

* VGP, eight units, I_K
XNG1_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG2_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG3_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG4_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG5_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG6_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG7_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG8_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36

* VCP, 2 I_K, turns the cascodes fully on. Not matched, because this pull
* does not enter the release ratio.
XNC_P    VCP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58  sa=0.36 sb=0.36

* The copy of one loop unit carries a quarter of P1, the loop's own current
* plus the injection. The pull-down of 2.5 units takes 5/16 I_K, 1.25 times
* a dead loop's copy, so the loop releases once it carries I_K/4 of its own.
* The copy is cascoded from VCP at P1C's current density, like P1. A dip can
* leave VGP low while VCP holds the loop's cascodes off, and an uncascoded
* copy then conducted for a dead loop and held its detector high.
XPS_P    NSC_P    VGP_PTC  VDD      VDD sky130_fd_pr__pfet_01v8      w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36
XPSC_P   SENSE_P  VCP_PTC  NSC_P    VDD sky130_fd_pr__pfet_01v8      w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   sa=0.36 sb=0.36
XNPD_P   SENSE_P  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8      w=7.5   l=4    ad=2.175  as=2.175  pd=15.58  ps=15.58  sa=0.36 sb=0.36

* re-arm leaker, gate on VSS: 56 pA at ss, 70 C against at most 0.6 pA from
* the copy's drain junction, and 0.19 nA through the live copy at ff, 70 C
XNRA_P   SENSE_P  VSS      VSS      VSS sky130_fd_pr__nfet_01v8_lvt  w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  sa=0.36 sb=0.36

* MOS capacitor. It holds the detector down while the supply ramps; without
* it the node follows VDD through junctions and gates and latches the
* start-up off.
XCS_P    VSS      SENSE_P  VSS      VSS sky130_fd_pr__nfet_01v8      w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* ISUM pre-charge
* ----------------------------------------------------------------------------

* A second leaker lifts the sum diode's 2000 um2 of gate until the PTC loop
* is released. Left to the loop copies alone, ISUM took 60 us to reach its
* threshold at ss 0 C, and I_REF stayed at zero meanwhile.
XPSW_I   NI1      SENSE_P  VDD      VDD sky130_fd_pr__pfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36
XPLI1    NI2      VSS      NI1      VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPLI2    NI3      VSS      NI2      VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPLI3    NI4      VSS      NI3      VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPLI4    NI5      VSS      NI4      VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPLI5    ISUM     VSS      NI5      VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* NTC injection reference
* ----------------------------------------------------------------------------

XPSW_N   NK1_N    SENSE_N  VDD      VDD sky130_fd_pr__pfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36

XPL1_N   NK2_N    VSS      NK1_N    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL2_N   NK3_N    VSS      NK2_N    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL3_N   NK4_N    VSS      NK3_N    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL4_N   NK5_N    VSS      NK4_N    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XPL5_N   VINJ_N   VSS      NK5_N    VDD sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36

XNK1_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK2_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK3_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK4_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK5_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK6_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK7_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNK8_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36

XNKILL_N VINJ_N   SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* NTC injectors and detector
* ----------------------------------------------------------------------------

XNG1_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG2_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG3_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG4_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG5_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG6_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG7_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36
XNG8_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58   sa=0.36 sb=0.36

XNC_N    VCP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58  sa=0.36 sb=0.36

XPS_N    NSC_N    VGP_NTC  VDD      VDD sky130_fd_pr__pfet_01v8      w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36
XPSC_N   SENSE_N  VCP_NTC  NSC_N    VDD sky130_fd_pr__pfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36
XNPD_N   SENSE_N  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8      w=7.5   l=4    ad=2.175  as=2.175  pd=15.58  ps=15.58  sa=0.36 sb=0.36
XNRA_N   SENSE_N  VSS      VSS      VSS sky130_fd_pr__nfet_01v8_lvt  w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  sa=0.36 sb=0.36
XCS_N    VSS      SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8      w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* Dip reset
* ----------------------------------------------------------------------------
* A dip that stops a loop leaves its detector high, and the injection then
* stays off until XNRA has discharged it. While VDD lies well below the
* held node H, the flag D pulls both detectors to VSS, so that the supply's
* return is a fresh power-up. No device here connects a detector to VDD.

* held node H, 1.6 pF: follows VDD upward, holds when it falls. The n-well
* on H keeps the diode's junctions off while VDD lies below H. The charge
* that D and the clear take as D is set sizes the capacitor: H must hold
* within 0.1 V through a 10 ms dip at 70 C.
XHD      H        H        VDD      H   sky130_fd_pr__pfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36
XHC1     VSS      H        VSS      VSS sky130_fd_pr__nfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36
XHC2     VSS      H        VSS      VSS sky130_fd_pr__nfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36
XHC3     VSS      H        VSS      VSS sky130_fd_pr__nfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58  sa=0.36 sb=0.36

* flag D, set from H. H lags VDD by about 0.4 V 1 ms after the ramp at ss,
* 0 C, so an lvt device is needed to set D in a dip to 0.9 V. At rest H
* lies below VDD, so the flag is held off with its VSG negative.
XFLAG    D        VDD      H        H   sky130_fd_pr__pfet_01v8_lvt  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   sa=0.36 sb=0.36

* clear: holds D low while VDD is up. The two diodes under it leave it in
* weak inversion once VDD falls below about 1.2 V, so the flag wins every
* dip that stops a loop. They are lvt so that D rests no higher than about
* 0.4 V (ss, 0 C).
XCLR     D        VDD      NCL1     VSS sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XCLD1    NCL1     NCL1     NCL2     VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XCLD2    NCL2     NCL2     VSS      VSS sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36

* detector resets, small gates so that setting D takes little of H's charge.
* At the kit's shortest length their threshold sits highest, so they stay
* off while D rests near 0.4 V, where the clear leaves it at ss, 0 C.
XRST_P   SENSE_P  D        VSS      VSS sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36
XRST_N   SENSE_N  D        VSS      VSS sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* local nets
Cw_nk1_p    NK1_P    VSS 1f
Cw_nk2_p    NK2_P    VSS 1f
Cw_nk3_p    NK3_P    VSS 1f
Cw_nk4_p    NK4_P    VSS 1f
Cw_nk5_p    NK5_P    VSS 1f
Cw_vinj_p   VINJ_P   VSS 5f
Cw_sense_p  SENSE_P  VSS 5f
Cw_nsc_p    NSC_P    VSS 1f
Cw_ni1      NI1      VSS 1f
Cw_ni2      NI2      VSS 1f
Cw_ni3      NI3      VSS 1f
Cw_ni4      NI4      VSS 1f
Cw_ni5      NI5      VSS 1f
Cw_nk1_n    NK1_N    VSS 1f
Cw_nk2_n    NK2_N    VSS 1f
Cw_nk3_n    NK3_N    VSS 1f
Cw_nk4_n    NK4_N    VSS 1f
Cw_nk5_n    NK5_N    VSS 1f
Cw_vinj_n   VINJ_N   VSS 5f
Cw_sense_n  SENSE_N  VSS 5f
Cw_nsc_n    NSC_N    VSS 1f
Cw_h        H        VSS 2f
Cw_d        D        VSS 1f
Cw_ncl1     NCL1     VSS 1f
Cw_ncl2     NCL2     VSS 1f

* ports
Cw_vgp_ptc  VGP_PTC  VSS 5f
Cw_vcp_ptc  VCP_PTC  VSS 5f
Cw_vgp_ntc  VGP_NTC  VSS 5f
Cw_vcp_ntc  VCP_NTC  VSS 5f
Cw_isum     ISUM     VSS 5f

.ends tumref_startup
