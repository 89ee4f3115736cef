tumref line bench: supply swept from 1.6 V to 2.0 V at the mid code
* ----------------------------------------------------------------------------
* line.spice    supply sweep at the mid code
* ----------------------------------------------------------------------------
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
Vsupply  SRC 0   DC {vdd} PWL(0 0 {tramp} {vdd})
.include bench/dut.spice
.include bench/loads.spice
.include bench/code.spice

VMETER   LOAD IOUT 0
XLOAD    SUP LOAD bench_load

.control
save i(vmeter) $ptc_device $ntc_device
dc vsupply 1.6 2.0 0.02
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata line.dat iref iptc intc
.endc
.end
