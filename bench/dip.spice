tumref dip bench: a 1 ms supply dip to every level from 0.1 V below the supply down to 0 V
* ----------------------------------------------------------------------------
* dip.spice    recovery of I_REF after supply dips at the mid code
* ----------------------------------------------------------------------------
* One transient a corner. The supply ramps up in 10 us, and 1 ms after the
* ramp it dips to 0.1 V below its value, then to every level 0.1 V lower
* down to 0 V. Each dip falls in 10 us, stays 1 ms at its level, returns in
* 10 us and is followed by 2 ms at the supply. The supply source Vsupply and
* the run's length dip_stop come from the corner's supply: the bench writes
* them from the schedule of tumref/measure.py (dip_schedule) ahead of this
* deck, so that the deck and the figures read one schedule.
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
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
save v(xdut.xstartup.sense_p) v(xdut.xstartup.sense_n) v(xdut.xstartup.vinj_p) v(xdut.xstartup.vinj_n)
tran 0.2u $dip_stop 0 5u uic
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata dip.dat iref iptc intc
wrdata detectors.dat v(xdut.xstartup.sense_p) v(xdut.xstartup.sense_n) v(xdut.xstartup.vinj_p) v(xdut.xstartup.vinj_n)
.endc
.end
