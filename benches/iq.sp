* Quiescent current at no load

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap

.control
tran 2u 10m 0 4u
let isup = -i(vsup)
let out = v(vout)
.endc
.include measure/iq.inc
.end
