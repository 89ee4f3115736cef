* ----------------------------------------------------------------------------
* tumref_startup.spice    ratioed start-up of both loops
* ----------------------------------------------------------------------------
* The injection is drawn out of VGP and VCP of each loop, because pulling
* VGN alone cannot start a loop whose MOS resistor is off at zero current.
* Each loop has its own detector node, which rises only when that loop's
* copy carries more than a pull-down copied from the reference. A loop that
* carries nothing but its injection stays below that pull-down, so the
* injection alone can never release the block.

.subckt tumref_startup VDD VSS VGP_PTC VCP_PTC VGP_NTC VCP_NTC

* ----------------------------------------------------------------------------
* Injection reference
* ----------------------------------------------------------------------------
* on while either detector is low
XPSWP    NK1      SENSE_P  VDD      VDD sky130_fd_pr__pfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XPSWN    NK1      SENSE_N  VDD      VDD sky130_fd_pr__pfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* leaker, gate on VSS: 57 nA at ss 0 C 1.6 V to 173 nA at ff 70 C 2.0 V
XPL1     NK2      VSS      NK1      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL2     NK3      VSS      NK2      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL3     NK4      VSS      NK3      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL4     NK5      VSS      NK4      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPL5     VINJ     VSS      NK5      VDD sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* reference diode, eight units
XNK1     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK2     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK3     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK4     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK5     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK6     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK7     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNK8     VINJ     VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

* collapse VINJ once both detectors are high
XNKILLP  VINJ     SENSE_P  NKILL    VSS sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XNKILLN  NKILL    SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Injectors
* ----------------------------------------------------------------------------
* VGP: four units each, half the reference
XNGP1    VGP_PTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGP2    VGP_PTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGP3    VGP_PTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGP4    VGP_PTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGN1    VGP_NTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGN2    VGP_NTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGN3    VGP_NTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58
XNGN4    VGP_NTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=3     l=4    ad=0.87   as=0.87   pd=6.58   ps=6.58

* VCP: twice the reference turns the cascodes fully on. Not matched,
* because this pull does not enter the release ratio.
XNCP     VCP_PTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58
XNCN     VCP_NTC  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58

* ----------------------------------------------------------------------------
* Detectors
* ----------------------------------------------------------------------------
* A copy of one loop unit carries a quarter of P1's current, that is the
* loop's own current plus its injection. The pull-down of 1.5 units takes
* 3/16 of the reference, 1.5 times a dead loop's copy, so a loop releases
* once it carries a quarter of the reference of its own.
* PTC
XPSP     SENSE_P  VGP_PTC  VDD      VDD sky130_fd_pr__pfet_01v8  w=8     l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58
XNPDP    SENSE_P  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=4.5   l=4    ad=1.305  as=1.305  pd=9.58   ps=9.58
XCSP     VSS      SENSE_P  VSS      VSS sky130_fd_pr__nfet_01v8  w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* NTC
XPSN     SENSE_N  VGP_NTC  VDD      VDD sky130_fd_pr__pfet_01v8  w=8     l=8    ad=2.32   as=2.32   pd=16.58  ps=16.58
XNPDN    SENSE_N  VINJ     VSS      VSS sky130_fd_pr__nfet_01v8  w=4.5   l=4    ad=1.305  as=1.305  pd=9.58   ps=9.58
XCSN     VSS      SENSE_N  VSS      VSS sky130_fd_pr__nfet_01v8  w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* The MOS capacitors hold each detector node down while the supply ramps;
* without them the nodes follow VDD through junctions and gates and latch
* the start-up off.

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* local nets
Cw_nk1      NK1      VSS 1f
Cw_nk2      NK2      VSS 1f
Cw_nk3      NK3      VSS 1f
Cw_nk4      NK4      VSS 1f
Cw_nk5      NK5      VSS 1f
Cw_nkill    NKILL    VSS 1f
Cw_vinj     VINJ     VSS 5f
Cw_sense_p  SENSE_P  VSS 5f
Cw_sense_n  SENSE_N  VSS 5f

* ports
Cw_vgp_ptc  VGP_PTC  VSS 5f
Cw_vcp_ptc  VCP_PTC  VSS 5f
Cw_vgp_ntc  VGP_NTC  VSS 5f
Cw_vcp_ntc  VCP_NTC  VSS 5f

.ends tumref_startup
