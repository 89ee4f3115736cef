tumref startup bench: 10 us supply ramp through the source impedance
* ----------------------------------------------------------------------------
* startup.spice    power-up from zero at the mid code
* ----------------------------------------------------------------------------
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
Vsupply  SRC 0   DC {vdd} PWL(0 0 {tramp} {vdd})
.include bench/dut.spice
.include bench/loads.spice
.include bench/code.spice

VMETER   LOAD IOUT 0
XLOAD    SUP LOAD bench_load

* Gear integration: the trapezoidal rule rings on the meter current by
* 0.2% from one time step to the next.
.option method=gear

.control
save i(vmeter) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeters) $ptc_device $ntc_device
tran 0.1u 600u 0 0.5u uic
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata startup.dat iref iptc intc
wrdata outputs.dat i(vmeter1) i(vmeter2) i(vmeter3) i(vmeters)
.endc
.end
