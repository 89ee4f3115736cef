* ----------------------------------------------------------------------------
* tumref_ntc.spice    negative-TC beta-multiplier loop
* ----------------------------------------------------------------------------

.subckt tumref_ntc VDD VSS VGP VGN VCP ISUM

* ----------------------------------------------------------------------------
* NMOS pair
* ----------------------------------------------------------------------------

* diode side, wide-swing
XM1      D1     VGN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ weak inversion, V_T ln 8
XM1C     VGN    VCN    D1     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ wide and short, low VGS

* ratio side, K = 8
XM3_1    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_2    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_3    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_4    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_5    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_6    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_7    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit
XM3_8    D3     VGN    S3     VSS    sky130_fd_pr__nfet_01v8      w=8     l=8     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ M1 unit

* M3's source sits about 65 mV above M1's. M3C is eight M1C units, so its VGS
* drops by about n V_T ln 8 and M3 keeps the drain headroom of M1.
XM3C_1   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_2   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_3   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_4   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_5   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_6   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_7   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit
XM3C_8   VGP    VCN    D3     VSS    sky130_fd_pr__nfet_01v8      w=20    l=2     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ M1C unit

* ----------------------------------------------------------------------------
* MOS resistor MR2
* ----------------------------------------------------------------------------

* MR2 is lvt like MB2 and MB3, so the three thresholds share one corner and
* MR2 keeps about 0.6 V of overdrive. An nfet_01v8 MR2 would sit on a
* threshold corner of its own and about double the spread over corners.
* Its 5.4 pF of gate loads VB2 and sets the slew of VB2 at start-up, so the
* loop runs at 72 nA and its bias copy carries twice that.
XMR2_1   S3     VB2    R2_1   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 16 x 20 um sets 72 nA
XMR2_2   R2_1   VB2    R2_2   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_3   R2_2   VB2    R2_3   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_4   R2_3   VB2    R2_4   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_5   R2_4   VB2    R2_5   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_6   R2_5   VB2    R2_6   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_7   R2_6   VB2    R2_7   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_8   R2_7   VB2    R2_8   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_9   R2_8   VB2    R2_9   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_10  R2_9   VB2    R2_10  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_11  R2_10  VB2    R2_11  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_12  R2_11  VB2    R2_12  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_13  R2_12  VB2    R2_13  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_14  R2_13  VB2    R2_14  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_15  R2_14  VB2    R2_15  VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMR2_16  R2_15  VB2    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------

* diode side, wide-swing
XP1_1    P1D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP1_2    P1D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP1_3    P1D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP1_4    P1D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP1C     VGP    VCP    P1D    VDD    sky130_fd_pr__pfet_01v8      w=32    l=2     ad=9.28  as=9.28  pd=64.58  ps=64.58   $ short, VSG under VCP

* feed of M1
XP2_1    P2D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP2_2    P2D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP2_3    P2D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP2_4    P2D    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XP2C     VGN    VCP    P2D    VDD    sky130_fd_pr__pfet_01v8      w=32    l=2     ad=9.28  as=9.28  pd=64.58  ps=64.58   $ short, VSG under VCP

* ----------------------------------------------------------------------------
* Bias stack MB2 on MB3
* ----------------------------------------------------------------------------

* The copy carries twice the loop current, so VB2 charges twice as fast at
* start-up.
XPB_1    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_2    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_3    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_4    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_5    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_6    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_7    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPB_8    PBD    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XPBC     VB2    VCP    PBD    VDD    sky130_fd_pr__pfet_01v8      w=64    l=2     ad=18.56 as=18.56 pd=128.58 ps=128.58  $ short, VSG under VCP

* MB2, strong inversion
XMB2_1   VB2    VB2    B2_1   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 2 x 80 um, 160 um2 group
XMB2_2   B2_1   VB2    B2_2   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMB2_3   B2_2   VB2    B2_3   VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMB2_4   B2_3   VB2    VB3    VSS    sky130_fd_pr__nfet_01v8_lvt  w=2     l=20    ad=0.58  as=0.58  pd=4.58   ps=4.58

* MB3, subthreshold
XMB3     VB3    VB3    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=10    l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 100 um2, below V_TH

* ----------------------------------------------------------------------------
* Cascode biases
* ----------------------------------------------------------------------------

* VCN, fed straight from VGP
XPN      VCN    VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ PMOS unit
XMN_1    VCN    VCN    CN_1   VSS    sky130_fd_pr__nfet_01v8      w=1     l=20    ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 1 x 60 um sets M1 VDS
XMN_2    CN_1   VCN    CN_2   VSS    sky130_fd_pr__nfet_01v8      w=1     l=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMN_3    CN_2   VCN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1     l=20    ad=0.29  as=0.29  pd=2.58   ps=2.58

* VCP, sink copied from VGN
XNP      VCP    VGN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58  as=0.58  pd=4.58   ps=4.58    $ quarter of M1, 18 nA
XPD_1    CP_1   VCP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=20    ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 8 x 80 um sets unit VSD
XPD_2    CP_2   VCP    CP_1   VDD    sky130_fd_pr__pfet_01v8      w=8     l=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XPD_3    CP_3   VCP    CP_2   VDD    sky130_fd_pr__pfet_01v8      w=8     l=20    ad=2.32  as=2.32  pd=16.58  ps=16.58
XPD_4    VCP    VCP    CP_3   VDD    sky130_fd_pr__pfet_01v8      w=8     l=20    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* ISUM copy
* ----------------------------------------------------------------------------

XPS_1    PSD    VGP    PS_1   VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ four units in series, b = 1/4
XPS_2    PS_1   VGP    PS_2   VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58
XPS_3    PS_2   VGP    PS_3   VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58
XPS_4    PS_3   VGP    VDD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=4     ad=2.32  as=2.32  pd=16.58  ps=16.58
XPSC     ISUM   VCP    PSD    VDD    sky130_fd_pr__pfet_01v8      w=8     l=2     ad=2.32  as=2.32  pd=16.58  ps=16.58   $ short, VSG under VCP

.ends tumref_ntc
