* Load and line regulation in one run

.include ../ip/ldo.spice
.include board.spice

* 1.62 V at 10 uA, a step to 1 mA, the supply up to 1.98 V, then back to 10 uA
* Hold each load state 4 to 5 ms before it is read, because the Rc-Cc junction settles with a time constant near
* 1.8 ms after the start-up hold and after each load step. The supply step is read about 1 ms after it.
vsup sup 0 pwl(0 0 10u 1.62 9m 1.62 9.05m 1.98)
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 pwl(0 0 10u 10u 4m 10u 4.001m 1m 10m 1m 10.001m 10u)

.control
* Start from zero with uic, because an operating point at zero supply can run away in the divider's poly resistors.
tran 1u 14m 0 4u uic
let out = v(vout)
let ends = vector(4)
let ends[0] = 4e-3
let ends[1] = 9e-3
let ends[2] = 10e-3
let ends[3] = 14e-3
.endc
.include measure/regulation.inc
.end
