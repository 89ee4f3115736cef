* ----------------------------------------------------------------------------
* tumref_startup.spice    ratioed start-up of both loops
* ----------------------------------------------------------------------------
* Each loop has its own injection, detector and release. The injection is
* drawn out of VGP and VCP, because pulling VGN alone cannot start a loop
* whose MOS resistor is off at zero current. A detector node rises only when
* its loop's copy carries more than a pull-down copied from the injection
* reference. A loop that carries nothing but its injection stays below that
* pull-down, so the injection alone can never release it. A keep-alive
* pull-down stays on after release, so a loop that dies later, for example in
* a supply dip, pulls its detector low and is started again.

.subckt tumref_startup VDD VSS VGP_PTC VCP_PTC VGP_NTC VCP_NTC ISUM

* ----------------------------------------------------------------------------
* PTC injection reference
* ----------------------------------------------------------------------------

* on until the PTC detector is high
XPSW_P   NK1_P    SENSE_P  VDD      VDD sky130_fd_pr__pfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* leaker, gate on VSS: I_K of 57 nA at ss 0 C 1.6 V to 173 nA at ff 70 C 2.0 V
XPL1_P   NK2_P    VSS      NK1_P    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL2_P   NK3_P    VSS      NK2_P    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL3_P   NK4_P    VSS      NK3_P    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL4_P   NK5_P    VSS      NK4_P    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL5_P   VINJ_P   VSS      NK5_P    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* reference diode, eight units of I_K/8
XNK1_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK2_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK3_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK4_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK5_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK6_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK7_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK8_P   VINJ_P   VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

* collapses VINJ_P once the detector is high, which also turns off the
* pull-down and so latches the release
XNKILL_P VINJ_P   SENSE_P  VSS      VSS sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* PTC injectors and detector
* ----------------------------------------------------------------------------

* VGP, eight units, I_K
XNG1_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG2_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG3_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG4_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG5_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG6_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG7_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG8_P   VGP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

* VCP, 2 I_K, turns the cascodes fully on. Not matched, because this pull
* does not enter the release ratio.
XNC_P    VCP_PTC  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58

* The copy of one loop unit carries a quarter of P1, the loop's own current
* plus the injection. The pull-down of 2.25 units and the keep-alive take
* 5/16 I_K, 1.25 times a dead loop's copy, so the loop releases once it
* carries I_K/4 of its own.
XPS_P    SENSE_P  VGP_PTC  VDD      VDD sky130_fd_pr__pfet_01v8  w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
XNPD_P   SENSE_P  VINJ_P   VSS      VSS sky130_fd_pr__nfet_01v8  w=6.75  l=4    ad=1.9575 as=1.9575 pd=14.08  ps=14.08
XNKA_P   SENSE_P  VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

* MOS capacitor. It holds the detector down while the supply ramps; without
* it the node follows VDD through junctions and gates and latches the
* start-up off.
XCS_P    VSS      SENSE_P  VSS      VSS sky130_fd_pr__nfet_01v8  w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* ISUM pre-charge
* ----------------------------------------------------------------------------

* A second leaker lifts the sum diode's 2000 um2 of gate until the PTC loop
* is released. Left to the loop copies alone, ISUM took 60 us to reach its
* threshold at ss 0 C, and I_REF stayed at zero meanwhile.
XPSW_I   NI1      SENSE_P  VDD      VDD sky130_fd_pr__pfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPLI1    NI2      VSS      NI1      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPLI2    NI3      VSS      NI2      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPLI3    NI4      VSS      NI3      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPLI4    NI5      VSS      NI4      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPLI5    ISUM     VSS      NI5      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* NTC injection reference
* ----------------------------------------------------------------------------

XPSW_N   NK1_N    SENSE_N  VDD      VDD sky130_fd_pr__pfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

XPL1_N   NK2_N    VSS      NK1_N    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL2_N   NK3_N    VSS      NK2_N    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL3_N   NK4_N    VSS      NK3_N    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL4_N   NK5_N    VSS      NK4_N    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL5_N   VINJ_N   VSS      NK5_N    VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XNK1_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK2_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK3_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK4_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK5_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK6_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK7_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK8_N   VINJ_N   VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

XNKILL_N VINJ_N   SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* NTC injectors and detector
* ----------------------------------------------------------------------------

XNG1_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG2_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG3_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG4_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG5_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG6_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG7_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNG8_N   VGP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

XNC_N    VCP_NTC  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58

XPS_N    SENSE_N  VGP_NTC  VDD      VDD sky130_fd_pr__pfet_01v8  w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
XNPD_N   SENSE_N  VINJ_N   VSS      VSS sky130_fd_pr__nfet_01v8  w=6.75  l=4    ad=1.9575 as=1.9575 pd=14.08  ps=14.08
XNKA_N   SENSE_N  VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XCS_N    VSS      SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8  w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Keep-alive reference
* ----------------------------------------------------------------------------

* A leaker eight times as long as the injection's gives about I_K/8 into
* four units, so each keep-alive takes about I_K/32 (2 nA at ss, 0 C, 1.6 V
* and 4 nA at tt). A live loop's copy of 15 nA to 21 nA holds its detector
* high against it. The reference and both keep-alives stay on, 21 nA at tt.

XPKA1    KA1      VSS      VDD      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 40 x 20 um
XPKA2    KA2      VSS      KA1      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA3    KA3      VSS      KA2      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA4    KA4      VSS      KA3      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA5    KA5      VSS      KA4      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA6    KA6      VSS      KA5      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA7    KA7      VSS      KA6      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA8    KA8      VSS      KA7      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA9    KA9      VSS      KA8      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA10   KA10     VSS      KA9      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA11   KA11     VSS      KA10     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA12   KA12     VSS      KA11     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA13   KA13     VSS      KA12     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA14   KA14     VSS      KA13     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA15   KA15     VSS      KA14     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA16   KA16     VSS      KA15     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA17   KA17     VSS      KA16     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA18   KA18     VSS      KA17     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA19   KA19     VSS      KA18     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA20   KA20     VSS      KA19     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA21   KA21     VSS      KA20     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA22   KA22     VSS      KA21     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA23   KA23     VSS      KA22     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA24   KA24     VSS      KA23     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA25   KA25     VSS      KA24     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA26   KA26     VSS      KA25     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA27   KA27     VSS      KA26     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA28   KA28     VSS      KA27     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA29   KA29     VSS      KA28     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA30   KA30     VSS      KA29     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA31   KA31     VSS      KA30     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA32   KA32     VSS      KA31     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA33   KA33     VSS      KA32     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA34   KA34     VSS      KA33     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA35   KA35     VSS      KA34     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA36   KA36     VSS      KA35     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA37   KA37     VSS      KA36     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA38   KA38     VSS      KA37     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA39   KA39     VSS      KA38     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPKA40   VKA      VSS      KA39     VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XNKAD1   VKA      VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNKAD2   VKA      VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNKAD3   VKA      VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNKAD4   VKA      VKA      VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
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
Cw_vka      VKA      VSS 5f
Cw_ka1       KA1      VSS 1f
Cw_ka2       KA2      VSS 1f
Cw_ka3       KA3      VSS 1f
Cw_ka4       KA4      VSS 1f
Cw_ka5       KA5      VSS 1f
Cw_ka6       KA6      VSS 1f
Cw_ka7       KA7      VSS 1f
Cw_ka8       KA8      VSS 1f
Cw_ka9       KA9      VSS 1f
Cw_ka10      KA10     VSS 1f
Cw_ka11      KA11     VSS 1f
Cw_ka12      KA12     VSS 1f
Cw_ka13      KA13     VSS 1f
Cw_ka14      KA14     VSS 1f
Cw_ka15      KA15     VSS 1f
Cw_ka16      KA16     VSS 1f
Cw_ka17      KA17     VSS 1f
Cw_ka18      KA18     VSS 1f
Cw_ka19      KA19     VSS 1f
Cw_ka20      KA20     VSS 1f
Cw_ka21      KA21     VSS 1f
Cw_ka22      KA22     VSS 1f
Cw_ka23      KA23     VSS 1f
Cw_ka24      KA24     VSS 1f
Cw_ka25      KA25     VSS 1f
Cw_ka26      KA26     VSS 1f
Cw_ka27      KA27     VSS 1f
Cw_ka28      KA28     VSS 1f
Cw_ka29      KA29     VSS 1f
Cw_ka30      KA30     VSS 1f
Cw_ka31      KA31     VSS 1f
Cw_ka32      KA32     VSS 1f
Cw_ka33      KA33     VSS 1f
Cw_ka34      KA34     VSS 1f
Cw_ka35      KA35     VSS 1f
Cw_ka36      KA36     VSS 1f
Cw_ka37      KA37     VSS 1f
Cw_ka38      KA38     VSS 1f
Cw_ka39      KA39     VSS 1f

* ports
Cw_vgp_ptc  VGP_PTC  VSS 5f
Cw_vcp_ptc  VCP_PTC  VSS 5f
Cw_vgp_ntc  VGP_NTC  VSS 5f
Cw_vcp_ntc  VCP_NTC  VSS 5f
Cw_isum     ISUM     VSS 5f

.ends tumref_startup
