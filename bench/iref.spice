tumref iref bench: power-up and settled outputs at the mid code
* ----------------------------------------------------------------------------
* iref.spice    settled output current after power-up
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
tran 0.1u 400u 0 1u
let iref = i(vmeter)
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
meas tran iref_avg avg iref from=350u to=400u
meas tran isnk1_avg avg i(vmeter1) from=350u to=400u
meas tran isnk2_avg avg i(vmeter2) from=350u to=400u
meas tran isnk3_avg avg i(vmeter3) from=350u to=400u
meas tran isrc_avg avg i(vmeters) from=350u to=400u
meas tran iptc_end find iptc at=400u
meas tran intc_end find intc at=400u
let iref_na = iref_avg*1e9
let isnk1_na = isnk1_avg*1e9
let isnk2_na = isnk2_avg*1e9
let isnk3_na = isnk3_avg*1e9
let isrc_na = isrc_avg*1e9
let iptc_na = iptc_end*1e9
let intc_na = intc_end*1e9
print iref_na isnk1_na isnk2_na isnk3_na isrc_na iptc_na intc_na
.endc
.end
