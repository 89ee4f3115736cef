tumref compliance bench: output node swept from 0.4 V to 1.4 V at the mid code
* ----------------------------------------------------------------------------
* compliance.spice    output node sweep at the mid code
* ----------------------------------------------------------------------------
.include bench/harness.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 tramp=10u
Vsupply  SRC 0   DC {vdd} PWL(0 0 {tramp} {vdd})
.include bench/dut.spice
.include bench/loads.spice
.include bench/code.spice

* The sweep source takes the place of the next stage's diode
VOUT     IOUT 0 DC 1.0

.control
save i(vout) $ptc_device $ntc_device
dc vout 0.4 1.4 0.02
let iref = -i(vout)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
wrdata compliance.dat iref iptc intc
.endc
.end
