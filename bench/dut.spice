* ----------------------------------------------------------------------------
* dut.spice    macro with its supply and trim drivers
* ----------------------------------------------------------------------------
* Needs .param vdd, the supply source Vsupply into SRC and the trim inputs
* IN4 to IN0 from the deck. SUP feeds the trim drivers and the output load;
* VQ meters the macro's own supply current.

XSUPPLY  SRC SUP 0 bench_supply
VQ       SUP VDD 0

* Trim drivers, inputs IN4 to IN0 from the deck
XDRV4    SUP 0 IN4 TRIM4 bench_trim_driver
XDRV3    SUP 0 IN3 TRIM3 bench_trim_driver
XDRV2    SUP 0 IN2 TRIM2 bench_trim_driver
XDRV1    SUP 0 IN1 TRIM1 bench_trim_driver
XDRV0    SUP 0 IN0 TRIM0 bench_trim_driver

XDUT     VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT ISNK1 ISNK2 ISNK3 ISRC tumref
