tumref supply bench: settled supply current with every output loaded at the mid code
* ----------------------------------------------------------------------------
* supply.spice    settled supply current after power-up
* ----------------------------------------------------------------------------
* VQ meters the macro's own supply. The sinks draw their currents from
* their loads' supply, so of the delivered currents only ISRC passes the
* meter, and iq_ua subtracts it.
* startup_na sums the start-up's own currents from VDD over its devices,
* because no meter may sit inside the macro.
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
* Start-up devices tied to VDD, PMOS with the source on VDD and PMOS with
* only the n-well on VDD. The dip reset's diode XHD has its source on VDD
* and its n-well on the held node, so its source junction carries current
* from VDD into that node. No start-up NMOS drains VDD: the gates of XFLAG
* and XCLR draw none.
set startup_source = ( xpsw_p xpsw_i xpsw_n xps_p xps_n )
set startup_well   = ( xpsc_p xpsc_n xpl1_p xpl2_p xpl3_p xpl4_p xpl5_p xpli1 xpli2 xpli3 xpli4 xpli5
+                      xpl1_n xpl2_n xpl3_n xpl4_n xpl5_n )
set startup_diode  = ( xhd )

save i(vq) i(vmeter) i(vmeters) $ptc_device $ntc_device
foreach device $startup_source $startup_well $startup_diode
  save @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[ibd]
  save @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[ibs]
end

tran 0.1u 400u 0 1u

* The kit reports a pfet's channel current as a positive magnitude, and its
* junction currents as negative while the n-well feeds them.
let istartup = 0
foreach device $startup_source
  let istartup = istartup + @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[id]
end
foreach device $startup_source $startup_well
  let istartup = istartup - @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[ibd]
  let istartup = istartup - @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[ibs]
end
foreach device $startup_diode
  let istartup = istartup + @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[id]
  let istartup = istartup + @m.xdut.xstartup.{$device}.msky130_fd_pr__pfet_01v8[ibs]
end

meas tran iq_avg avg i(vq) from=350u to=400u
meas tran iref_avg avg i(vmeter) from=350u to=400u
meas tran isrc_avg avg i(vmeters) from=350u to=400u
meas tran startup_avg avg istartup from=350u to=400u
let iptc = $ptc_sign*$ptc_device
let intc = $ntc_sign*$ntc_device
meas tran iptc_end find iptc at=400u
meas tran intc_end find intc at=400u
let iq_ua = (iq_avg - isrc_avg)*1e6
let isrc_na = isrc_avg*1e9
let iref_na = iref_avg*1e9
let startup_na = startup_avg*1e9
let iptc_na = iptc_end*1e9
let intc_na = intc_end*1e9
print iq_ua iref_na isrc_na startup_na iptc_na intc_na
.endc
.end
