* ----------------------------------------------------------------------------
* tumref_sink.spice    output cascode and its gate bias
* ----------------------------------------------------------------------------

* Every device carries the SA and SB of a contacted strip in the core's
* style (0.36 um), because the kit's stress term moves a pfet 8/4 by about
* 1.5 times in weak inversion and each copy here must keep its ratio against
* the drawn unit that it copies.

.subckt tumref_sink VDD VSS VGP NCAS IOUT VCASN

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------

* bias copy
* Two units charge the cascode gates within about 10 us at power-up. One
* 10 nA unit took 60 us, during which the output carried nothing.
XBIAS1    VCASN   VGP     VDD     VDD sky130_fd_pr__pfet_01v8 w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58  sa=0.36 sb=0.36  $ two PTC units, 38 nA at 27 C
XBIAS2    VCASN   VGP     VDD     VDD sky130_fd_pr__pfet_01v8 w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58  sa=0.36 sb=0.36

* cascode replica
XREPLICA  VCASN   VCASN   REPLICA VSS sky130_fd_pr__nfet_01v8 w=8  l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58  sa=0.36 sb=0.36  $ cascode / 2.5, same density

* level shift stack
* The stack works in triode with its gate on VCASN. It holds REPLICA, and so
* NCAS, at 6 to 8 U_T at every corner. Its devices are 1 um wide because the
* ss models of the 0.42 um bin fail to converge once V_DS turns negative.
XSTACK0   REPLICA VCASN   STACK1  VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36  $ 6 x 6.5 um sets NCAS
XSTACK1   STACK1  VCASN   STACK2  VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36
XSTACK2   STACK2  VCASN   STACK3  VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36
XSTACK3   STACK3  VCASN   STACK4  VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36
XSTACK4   STACK4  VCASN   STACK5  VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36
XSTACK5   STACK5  VCASN   VSS     VSS sky130_fd_pr__nfet_01v8 w=1  l=6.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* Output cascode
* ----------------------------------------------------------------------------

XCASCODE  IOUT    VCASN   NCAS    VSS sky130_fd_pr__nfet_01v8 w=20 l=2  ad=5.8  as=5.8  pd=40.58 ps=40.58  sa=0.36 sb=0.36  $ weak inversion up to 150 nA

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* tight bias group
Cw_VCASN    VCASN   VSS 2f
Cw_REPLICA  REPLICA VSS 2f
Cw_STACK1   STACK1  VSS 2f
Cw_STACK2   STACK2  VSS 2f
Cw_STACK3   STACK3  VSS 2f
Cw_STACK4   STACK4  VSS 2f
Cw_STACK5   STACK5  VSS 2f

* ports spanning the block
Cw_VDD      VDD     VSS 10f
Cw_VGP      VGP     VSS 5f
Cw_NCAS     NCAS    VSS 5f
Cw_IOUT     IOUT    VSS 5f

.ends tumref_sink
