* Start-up from a 10 us supply ramp with a 10 uA load

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
.param cout=0.8u esr=10m
xcap vout 0 board_cap cout={cout} esr={esr}
iload vout 0 pwl(0 0 10u 10u)

.control
* Start from zero with uic, as the supply does. The operating point at zero supply can run away
* in the divider's poly resistors and start the run with vfb at -0.7 V and the output at the supply.
tran 1u 3m 0 1u uic
let out = v(vout)
let ready = v(xdut.xloop.ready)
let vsupply = v(vin)[length(time)-1]
wrdata startup.dat out v(vin) v(xdut.xloop.vref) ready
.endc
.include measure/startup.inc
.end
