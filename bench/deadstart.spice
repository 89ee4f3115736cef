tumref dead-start bench: both loops dead and both start-up detectors released at t = 0
* ----------------------------------------------------------------------------
* deadstart.spice    re-arm from both loops dead at the mid code
* ----------------------------------------------------------------------------
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
Vsupply  SRC 0   DC {vdd}
.include bench/dut.spice
.include bench/loads.spice
.include bench/code.spice

VMETER   LOAD IOUT 0
XLOAD    SUP LOAD bench_load

* Dead state at t = 0
* Both loops' PMOS gates and cascode gates sit at VDD, and both detectors
* are high, so the injection is off. Only the re-arm leakers can start the
* loops again. The supply nodes start at VDD too: uic would otherwise leave
* the decoupling at 0 V, and the detectors would fall with the supply
* within nanoseconds, which is a power-up and not a dead start.
.ic v(sup)={vdd} v(vdd)={vdd}
.ic v(xdut.vgp_ptc)={vdd} v(xdut.vcp_ptc)={vdd} v(xdut.vgp_ntc)={vdd} v(xdut.vcp_ntc)={vdd}
.ic v(xdut.xstartup.sense_p)={vdd} v(xdut.xstartup.sense_n)={vdd}

* The leakers carry well under 1 pA at 0 C, below ngspice's default gmin of
* 1 pA/V. The command raises gmin from here only when the run fails to
* converge, and prints the value that it used.
.option gmin=1e-15
.option method=gear

.control
save i(vmeter) $ptc_device $ntc_device
tran 10u 600m 0 50u uic
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata deadstart.dat iref iptc intc
.endc
.end
