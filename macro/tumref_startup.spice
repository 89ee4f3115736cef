* ----------------------------------------------------------------------------
* tumref_startup.spice    ratioed start-up of both loops
* ----------------------------------------------------------------------------
* Injection is drawn out of VGP and VCP of each loop, because pulling VGN
* alone cannot start a loop whose MOS resistor is off at zero current.
* SENSE rises only when the series sense copies carry more than the
* pull-down, which copies the injection, so the injection alone can never
* release the block.

.subckt tumref_startup VDD VSS VGP_PTC VCP_PTC VGP_NTC VCP_NTC

* ----------------------------------------------------------------------------
* Injection reference
* ----------------------------------------------------------------------------
* Switch off once SENSE is high
XPSW    NK1   SENSE VDD   VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* Leaker, gate on VSS: a few nA to tens of nA over the corners
XPL1    NK2   VSS   NK1   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPL2    NK3   VSS   NK2   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPL3    NK4   VSS   NK3   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPL4    NK5   VSS   NK4   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
XPL5    VINJ  VSS   NK5   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42

* Reference diode, four units
XNK1    VINJ  VINJ  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNK2    VINJ  VINJ  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNK3    VINJ  VINJ  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNK4    VINJ  VINJ  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* Collapse VINJ at release
XNKILL  VINJ  SENSE VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Injectors
* ----------------------------------------------------------------------------
* VGP: two units, half the reference
XNIP1   VGP_PTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNIP2   VGP_PTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNIN1   VGP_NTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNIN2   VGP_NTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* VCP: one unit
XNCP1   VCP_PTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XNCN1   VCP_NTC VINJ VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* Series copies of both loops: one loop unit each
XPS1    SMID  VGP_PTC VDD VDD sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58
XPS2    SENSE VGP_NTC SMID VDD sky130_fd_pr__pfet_01v8    w=8    l=8    ad=2.32  as=2.32  pd=16.58 ps=16.58

* Pull-down: one unit, a quarter of the reference
XNPD1   SENSE VINJ  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* SENSE would follow the supply ramp through the junctions and gates that
* tie it to VDD and latch the start-up off, so it is held down by a MOS
* capacitor about ten times larger.
XCSENSE VSS   SENSE VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Local nets
Cw_nk1   NK1   VSS 1f
Cw_nk2   NK2   VSS 1f
Cw_nk3   NK3   VSS 1f
Cw_nk4   NK4   VSS 1f
Cw_nk5   NK5   VSS 1f
Cw_smid  SMID  VSS 1f
Cw_vinj  VINJ  VSS 5f
Cw_sense SENSE VSS 5f

* Ports
Cw_vgpp  VGP_PTC VSS 5f
Cw_vcpp  VCP_PTC VSS 5f
Cw_vgpn  VGP_NTC VSS 5f
Cw_vcpn  VCP_NTC VSS 5f

.ends tumref_startup
