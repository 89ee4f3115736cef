* ----------------------------------------------------------------------------
* code.spice    trim inputs held at one code
* ----------------------------------------------------------------------------
* Needs .param vdd, tramp and the code bits b4 to b0. The fuse register's
* outputs ramp up with the supply.

Vin4     IN4 0   DC {b4*vdd} PWL(0 0 {tramp} {b4*vdd})
Vin3     IN3 0   DC {b3*vdd} PWL(0 0 {tramp} {b3*vdd})
Vin2     IN2 0   DC {b2*vdd} PWL(0 0 {tramp} {b2*vdd})
Vin1     IN1 0   DC {b1*vdd} PWL(0 0 {tramp} {b1*vdd})
Vin0     IN0 0   DC {b0*vdd} PWL(0 0 {tramp} {b0*vdd})
