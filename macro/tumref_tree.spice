* ----------------------------------------------------------------------------
* tumref_tree.spice    output cascode and bias tree of five outputs
* ----------------------------------------------------------------------------
* The trimmed current leaves the trim array through the output cascode and
* enters a cascoded PMOS master MP. A 1:1 copy of MP sources ISRC, a second
* one feeds the cascoded NMOS master MN with the full current, and four 1:1
* copies of MN sink IOUT, ISNK1, ISNK2 and ISNK3. The outputs have no enable,
* because a copy switched off dumps its channel charge onto the shared master
* gate and upsets every other output for about 100 us.
*
* Every device carries the SA and SB of a contacted strip in the core's
* style (0.36 um), so that each copy keeps its ratio once it is drawn.

.subckt tumref_tree VDD VSS VGP NCAS ISUM IOUT ISNK1 ISNK2 ISNK3 ISRC VCASN

* ----------------------------------------------------------------------------
* NMOS cascode bias VCASN
* ----------------------------------------------------------------------------

* bias copy
* Two units charge the cascode gates within about 10 us at power-up. One
* 10 nA unit took 60 us, during which the output carried nothing.
XBIAS1    VCASN   VGP     VDD     VDD sky130_fd_pr__pfet_01v8 w=8   l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58  sa=0.36 sb=0.36  $ two PTC units, 38 nA at 27 C
XBIAS2    VCASN   VGP     VDD     VDD sky130_fd_pr__pfet_01v8 w=8   l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58  sa=0.36 sb=0.36

* cascode replica
XREPLICA  VCASN   VCASN   REPLICA VSS sky130_fd_pr__nfet_01v8 w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58  sa=0.36 sb=0.36  $ cascode / 2.5, same density

* level shift stack
* The stack works in triode with its gate on VCASN. It holds REPLICA, and so
* NCAS and every NMOS copy's drain, at 6 to 8 U_T at every corner. Its
* devices are 1 um wide because the ss models of the 0.42 um bin fail to
* converge once V_DS turns negative.
XSTACK0   REPLICA VCASN   STACK1  VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36  $ 6 x 6.5 um sets NCAS
XSTACK1   STACK1  VCASN   STACK2  VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XSTACK2   STACK2  VCASN   STACK3  VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XSTACK3   STACK3  VCASN   STACK4  VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XSTACK4   STACK4  VCASN   STACK5  VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XSTACK5   STACK5  VCASN   VSS     VSS sky130_fd_pr__nfet_01v8 w=1   l=6.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* Trim output cascode
* ----------------------------------------------------------------------------

XCASCODE  NT      VCASN   NCAS    VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36  $ weak inversion up to 150 nA

* ----------------------------------------------------------------------------
* PMOS cascode bias VCTP
* ----------------------------------------------------------------------------

* Four sum-diode units draw 8 nA from a replica of the PMOS cascodes. The
* triode stack above it holds every PMOS master and copy at a V_SD of about
* 0.21 V (0.20 V to 0.23 V over the corners). The bias comes from the core's
* sum diode, never from the tree, so that a dead tree is no DC solution.
XPB1      VCTP    ISUM    VSS     VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10  ad=0.725 as=0.725 pd=5.58  ps=5.58   sa=0.36 sb=0.36  $ sum-diode unit, 2.1 nA
XPB2      VCTP    ISUM    VSS     VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10  ad=0.725 as=0.725 pd=5.58  ps=5.58   sa=0.36 sb=0.36
XPB3      VCTP    ISUM    VSS     VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10  ad=0.725 as=0.725 pd=5.58  ps=5.58   sa=0.36 sb=0.36
XPB4      VCTP    ISUM    VSS     VSS sky130_fd_pr__nfet_01v8 w=2.5 l=10  ad=0.725 as=0.725 pd=5.58  ps=5.58   sa=0.36 sb=0.36
XPREPLICA VCTP    VCTP    PREP    VDD sky130_fd_pr__pfet_01v8 w=1.2 l=2   ad=0.348 as=0.348 pd=2.98  ps=2.98   sa=0.36 sb=0.36  $ PMOS cascode density at 8 nA
XPSTACK0  PREP    VCTP    PSTACK1 VDD sky130_fd_pr__pfet_01v8 w=1   l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36  $ 4 x 20 um sets V_SD of MP
XPSTACK1  PSTACK1 VCTP    PSTACK2 VDD sky130_fd_pr__pfet_01v8 w=1   l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XPSTACK2  PSTACK2 VCTP    PSTACK3 VDD sky130_fd_pr__pfet_01v8 w=1   l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36
XPSTACK3  PSTACK3 VCTP    VDD     VDD sky130_fd_pr__pfet_01v8 w=1   l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* PMOS master and its copies
* ----------------------------------------------------------------------------

* MP is a wide-swing diode: its gate is the input NT below the cascode, one
* V_SG under VDD (0.45 V at ss, 0 C, 1.6 V), which leaves the trim output
* cascode in saturation. Each device is two 14/17 strips in series, 476 um2,
* for 0.7% sigma on ISRC in moderate inversion, because the kit's bins end
* at an L of 20 um. NT's pole with every gate on it is 4.0 us at ss, 0 C
* and 4.4 us at ss and ff, 70 C, and NN's 2.3 us and 2.6 us, so the two
* add 6.2 us to 7.0 us behind the core's settling.
XMP_1     MPM     NT      VDD     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36  $ 14/34 in all, IC about 2
XMP_2     DP      NT      MPM     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36
XMPC      NT      VCTP    DP      VDD sky130_fd_pr__pfet_01v8 w=14  l=2   ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36  $ cascode, 14 nA a square

* ISRC copy
XMS_1     MSM     NT      VDD     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36
XMS_2     DS      NT      MSM     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36
XMSC      ISRC    VCTP    DS      VDD sky130_fd_pr__pfet_01v8 w=14  l=2   ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36

* MN feed, the full current so that MN's pole stays under 3 us
XMF_1     MFM     NT      VDD     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36
XMF_2     DF      NT      MFM     VDD sky130_fd_pr__pfet_01v8 w=14  l=17  ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36
XMFC      NN      VCTP    DF      VDD sky130_fd_pr__pfet_01v8 w=14  l=2   ad=4.06  as=4.06  pd=28.58 ps=28.58  sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* NMOS master and its copies
* ----------------------------------------------------------------------------

* MN is a wide-swing diode under a cascode at the trim output cascode's
* density, so its drain sits on NCAS's level from VCASN. Each device is two
* 4/20 strips in series, 160 um2.
XMN_1     MNM     NN      VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36  $ 4/40 in all, IC about 2
XMN_2     DN      NN      MNM     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XMNC      NN      VCASN   DN      VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36

* IOUT, the tester's output
XMO_1     MOM     NN      VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XMO_2     DO      NN      MOM     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XMOC      IOUT    VCASN   DO      VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36

* ISNK1
XM1_1     M1M     NN      VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM1_2     D1      NN      M1M     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM1C      ISNK1   VCASN   D1      VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36

* ISNK2
XM2_1     M2M     NN      VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM2_2     D2      NN      M2M     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM2C      ISNK2   VCASN   D2      VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36

* ISNK3
XM3_1     M3M     NN      VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM3_2     D3      NN      M3M     VSS sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16  as=1.16  pd=8.58  ps=8.58   sa=0.36 sb=0.36
XM3C      ISNK3   VCASN   D3      VSS sky130_fd_pr__nfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  sa=0.36 sb=0.36

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* bias groups
Cw_VCASN    VCASN   VSS 10f
Cw_REPLICA  REPLICA VSS 2f
Cw_STACK1   STACK1  VSS 2f
Cw_STACK2   STACK2  VSS 2f
Cw_STACK3   STACK3  VSS 2f
Cw_STACK4   STACK4  VSS 2f
Cw_STACK5   STACK5  VSS 2f
Cw_VCTP     VCTP    VSS 10f
Cw_PREP     PREP    VSS 2f
Cw_PSTACK1  PSTACK1 VSS 2f
Cw_PSTACK2  PSTACK2 VSS 2f
Cw_PSTACK3  PSTACK3 VSS 2f

* master gates spanning both mirrors
Cw_NT       NT      VSS 20f
Cw_NN       NN      VSS 20f

* series midpoints and cascode sources
Cw_MPM      MPM     VSS 2f
Cw_MSM      MSM     VSS 2f
Cw_MFM      MFM     VSS 2f
Cw_DP       DP      VSS 2f
Cw_DS       DS      VSS 2f
Cw_DF       DF      VSS 2f
Cw_MNM      MNM     VSS 2f
Cw_MOM      MOM     VSS 2f
Cw_M1M      M1M     VSS 2f
Cw_M2M      M2M     VSS 2f
Cw_M3M      M3M     VSS 2f
Cw_DN       DN      VSS 2f
Cw_DO       DO      VSS 2f
Cw_D1       D1      VSS 2f
Cw_D2       D2      VSS 2f
Cw_D3       D3      VSS 2f

* ports
Cw_VDD      VDD     VSS 20f
Cw_VGP      VGP     VSS 5f
Cw_NCAS     NCAS    VSS 5f
Cw_ISUM     ISUM    VSS 5f
Cw_IOUT     IOUT    VSS 5f
Cw_ISNK1    ISNK1   VSS 5f
Cw_ISNK2    ISNK2   VSS 5f
Cw_ISNK3    ISNK3   VSS 5f
Cw_ISRC     ISRC    VSS 5f

.ends tumref_tree
