* Load step, 10 uA to 1 mA in 1 us, and release

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 pwl(0 0 10u 10u 1.5m 10u 1.501m 1m 2.5m 1m 2.501m 10u)

.control
tran 0.2u 3.5m 0 0.25u
let out = v(vout)
let boost = v(xdut.boost)
let supply = v(vin)
let junc = v(xdut.xloop.junc)
let tstep = 1.5e-3
let trelease = 2.5e-3
.endc
.include measure/step.inc
.end
