tumref dip bench: two supply dips of 1 ms, to 0.9 V and to 0.5 V
* ----------------------------------------------------------------------------
* dip.spice    recovery of I_REF after supply dips at the mid code
* ----------------------------------------------------------------------------
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u

* The dip times are those of tumref/measure.py (DIPS). The run ends 594 ms
* after the 0.5 V dip, twice the dead-start bench's re-arm at ss and 0 C,
* so that a dip that leaves both loops dead still recovers inside it.
Vsupply  SRC 0   DC {vdd} PWL(0 0 {tramp} {vdd}
+                 300u {vdd} 310u 0.9 1310u 0.9 1320u {vdd}
+                 5000u {vdd} 5010u 0.5 6010u 0.5 6020u {vdd})
.include bench/dut.spice
.include bench/loads.spice
.include bench/code.spice

VMETER   LOAD IOUT 0
XLOAD    SUP LOAD bench_load

* Gear integration: the trapezoidal rule rings on the meter current by
* 0.2% from one time step to the next.
.option method=gear

* The leakers carry well under 1 pA at 0 C, below ngspice's default gmin of
* 1 pA/V. The command raises gmin from here only when the run fails to
* converge, and prints the value that it used.
.option gmin=1e-15

.control
save i(vmeter) $ptc_device $ntc_device
tran 0.2u 600m 0 5u uic
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata dip.dat iref iptc intc
.endc
.end
