* ----------------------------------------------------------------------------
* tumref_ptc.spice    positive-TC beta-multiplier loop
* ----------------------------------------------------------------------------

.subckt tumref_ptc VDD VSS VGP VGN VCP ISUM

* ----------------------------------------------------------------------------
* NMOS pair, K = 8
* ----------------------------------------------------------------------------

* unit 8/8, deep in weak inversion at 76 nA so that V_DS(MR1) stays n V_T ln 8
XM1       m1_drain    VGN   VSS         VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58

* eight units
XM3_1     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_2     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_3     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_4     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_5     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_6     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_7     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58
XM3_8     m3_drain    VGN   m3_source   VSS  sky130_fd_pr__nfet_01v8  w=8     l=8     ad=2.32   as=2.32   pd=16.58  ps=16.58

* M1C, holds M1's drain near 0.15 V
XM1C      VGN         VCN   m1_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58

* M3C runs at an eighth of the current density of M1C. Its lower VGS lifts
* M3's drain by about the drop across MR1, so M3 keeps the V_DS of M1.
XM3C_1    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_2    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_3    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_4    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_5    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_6    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_7    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58
XM3C_8    VGP         VCN   m3_drain    VSS  sky130_fd_pr__nfet_01v8  w=5     l=2     ad=1.45   as=1.45   pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* MOS resistor MR1 and bias diode MB1
* ----------------------------------------------------------------------------

* MR1 and MB1 are built from one 2/10.4 segment so that their thresholds
* track. The count ratio 8/7 and the 1.5x feed set MB1's overdrive near
* 0.19 V, and the segment length sets the loop current. VGP and the bias
* node, whose triode gate MR1 loads, set the slow mode of the loop, so the
* loop runs at 76 nA and MB1 is fed 1.5x to settle the start-up in time.

* MR1, triode, 2/72.8
XMR1_1    m3_source   bias  mr1_1       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_2    mr1_1       bias  mr1_2       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_3    mr1_2       bias  mr1_3       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_4    mr1_3       bias  mr1_4       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_5    mr1_4       bias  mr1_5       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_6    mr1_5       bias  mr1_6       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR1_7    mr1_6       bias  VSS         VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* MB1, 2/83.2
XMB1_1    bias        bias  mb1_1       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_2    mb1_1       bias  mb1_2       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_3    mb1_2       bias  mb1_3       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_4    mb1_3       bias  mb1_4       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_5    mb1_4       bias  mb1_5       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_6    mb1_5       bias  mb1_6       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_7    mb1_6       bias  mb1_7       VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1_8    mb1_7       bias  VSS         VSS  sky130_fd_pr__nfet_01v8  w=2     l=10.4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* PMOS mirror and copies, 19 nA units
* ----------------------------------------------------------------------------

* P1, four units, diode through P1C
XP1_1     p1_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP1_2     p1_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP1_3     p1_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP1_4     p1_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* P2, four units
XP2_1     p2_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP2_2     p2_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP2_3     p2_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XP2_4     p2_drain    VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* MB1 feed, six units
XPB_1     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPB_2     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPB_3     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPB_4     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPB_5     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPB_6     feed_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* ISUM copy, one unit beside three in series, a = 4/3
XPI_1     copy_drain  VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPI_2     copy_drain  VGP   pi_1        VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPI_3     pi_1        VGP   pi_2        VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58
XPI_4     pi_2        VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* cascodes at one current density, equal V_SD on every unit
XP1C      VGP         VCP   p1_drain    VDD  sky130_fd_pr__pfet_01v8  w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XP2C      VGN         VCP   p2_drain    VDD  sky130_fd_pr__pfet_01v8  w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XPBC      bias        VCP   feed_drain  VDD  sky130_fd_pr__pfet_01v8  w=24    l=2     ad=6.96   as=6.96   pd=48.58  ps=48.58
XPIC      ISUM        VCP   copy_drain  VDD  sky130_fd_pr__pfet_01v8  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Cascode biases
* ----------------------------------------------------------------------------

* VCP diode, 8/120 in the mirror width bin
XPD_1     vcp_1       VCP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58
XPD_2     vcp_2       VCP   vcp_1       VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58
XPD_3     vcp_3       VCP   vcp_2       VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58
XPD_4     vcp_4       VCP   vcp_3       VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58
XPD_5     vcp_5       VCP   vcp_4       VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58
XPD_6     VCP         VCP   vcp_5       VDD  sky130_fd_pr__pfet_01v8  w=8     l=20    ad=2.32   as=2.32   pd=16.58  ps=16.58

* VCP sink, quarter of the M1 unit
XMS       VCP         VGN   VSS         VSS  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

* The VCN feed is left uncascoded so that a pull on VGP alone can bring
* up VCN at start-up.
XPN       VCN         VGP   VDD         VDD  sky130_fd_pr__pfet_01v8  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* VCN diode, 1/100
XMN_1     VCN         VCN   vcn_1       VSS  sky130_fd_pr__nfet_01v8  w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN_2     vcn_1       VCN   vcn_2       VSS  sky130_fd_pr__nfet_01v8  w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN_3     vcn_2       VCN   vcn_3       VSS  sky130_fd_pr__nfet_01v8  w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN_4     vcn_3       VCN   vcn_4       VSS  sky130_fd_pr__nfet_01v8  w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN_5     vcn_4       VCN   VSS         VSS  sky130_fd_pr__nfet_01v8  w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends tumref_ptc
