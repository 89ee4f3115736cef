* ----------------------------------------------------------------------------
* dut.spice    macro with its supply and trim drivers
* ----------------------------------------------------------------------------
* Needs .param vdd, tramp and the code bits b4 to b0, and the supply source
* Vsupply into SRC, from the deck. SUP feeds the trim drivers and the output
* load; VQ meters the macro's own supply current.

XSUPPLY  SRC SUP 0 bench_supply
VQ       SUP VDD 0

* Trim bits, held by the fuse register
Vin4     IN4 0   DC {b4*vdd} PWL(0 0 {tramp} {b4*vdd})
Vin3     IN3 0   DC {b3*vdd} PWL(0 0 {tramp} {b3*vdd})
Vin2     IN2 0   DC {b2*vdd} PWL(0 0 {tramp} {b2*vdd})
Vin1     IN1 0   DC {b1*vdd} PWL(0 0 {tramp} {b1*vdd})
Vin0     IN0 0   DC {b0*vdd} PWL(0 0 {tramp} {b0*vdd})
XDRV4    SUP 0 IN4 TRIM4 bench_trim_driver
XDRV3    SUP 0 IN3 TRIM3 bench_trim_driver
XDRV2    SUP 0 IN2 TRIM2 bench_trim_driver
XDRV1    SUP 0 IN1 TRIM1 bench_trim_driver
XDRV0    SUP 0 IN0 TRIM0 bench_trim_driver

XDUT     VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT tumref
