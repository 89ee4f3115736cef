* ----------------------------------------------------------------------------
* harness.spice    bench supply, trim drivers and output load
* ----------------------------------------------------------------------------
* The macro sits between a ramped supply with its source impedance, CMOS
* buffers for the five trim bits (the fuse register's outputs) and the next
* stages of the outputs: a PMOS diode for each sink, an NMOS diode for ISRC.

* ----------------------------------------------------------------------------
* Supply through its source impedance
* ----------------------------------------------------------------------------
.subckt bench_supply SRC VDD VSS
Rsource  SRC VDD 100
Cdecap   VDD VSS 10p
.ends bench_supply

* ----------------------------------------------------------------------------
* Trim bit driver, two inverters
* ----------------------------------------------------------------------------
.subckt bench_trim_driver VDRV VSS IN OUT
XP1  MID IN  VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1  MID IN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2  OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2  OUT MID VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_out OUT VSS 20f
.ends bench_trim_driver

* ----------------------------------------------------------------------------
* Next stage: PMOS mirror input, four loop units
* ----------------------------------------------------------------------------
.subckt bench_load VDD IN
XL1  IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2  IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3  IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4  IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_in IN VDD 50f
.ends bench_load

* ----------------------------------------------------------------------------
* Next stage of ISRC: NMOS mirror input, two 8/8 units
* ----------------------------------------------------------------------------
.subckt bench_source_load IN VSS
XL1  IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2  IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_in IN VSS 50f
.ends bench_source_load
