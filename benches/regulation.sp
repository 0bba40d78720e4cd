* Load and line regulation in one run

.include ../ip/ldo.spice
.include board.spice

* 1.62 V at 10 uA, a step to 1 mA, the supply up to 1.98 V, then back to 10 uA
vsup sup 0 pwl(0 0 10u 1.62 2.7m 1.62 2.75m 1.98)
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 pwl(0 0 10u 10u 2m 10u 2.001m 1m 3.4m 1m 3.401m 10u)

.control
tran 1u 6.5m 0 2u
let out = v(vout)
let ends = vector(4)
let ends[0] = 2e-3
let ends[1] = 2.7e-3
let ends[2] = 3.4e-3
let ends[3] = 6.5e-3
.endc
.include measure/regulation.inc
.end
