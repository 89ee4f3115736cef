tumref line bench: supply swept from 1.6 V to 2.0 V at the mid code
* ----------------------------------------------------------------------------
* line.spice    supply sweep at the mid code
* ----------------------------------------------------------------------------
.include macro/tumref_core.spice
.include macro/tumref.spice
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
Vsupply  SRC 0   DC {vdd} PWL(0 0 {tramp} {vdd})
.include bench/dut.spice

VMETER   LOAD IOUT 0
XLOAD    SUP LOAD bench_load

.control
save i(vmeter) @m.xdut.xcore.xptc.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xntc.xm1.msky130_fd_pr__nfet_01v8[id]
dc vsupply 1.6 2.0 0.02
let iref = i(vmeter)
let iptc = @m.xdut.xcore.xptc.xm1.msky130_fd_pr__nfet_01v8[id]
let intc = @m.xdut.xcore.xntc.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata line.dat iref iptc intc
.endc
.end
