* Load step, 10 uA to 1 mA in 1 us, and release

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
.param cout=0.8u esr=10m
xcap vout 0 board_cap cout={cout} esr={esr}
iload vout 0 pwl(0 0 10u 10u 2m 10u 2.001m 1m 3m 1m 3.001m 10u)

.control
tran 0.2u 4m 0 0.25u
let out = v(vout)
let boost = v(xdut.boost)
let supply = v(vin)
let junc = v(xdut.xloop.junc)
let tstep = 2e-3
let trelease = 3e-3
.endc
.include measure/step.inc
.end
