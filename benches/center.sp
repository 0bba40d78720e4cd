* Untrimmed output at 100 uA, with the reference, the amplifier offset and the divider ratio behind it

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 pwl(0 0 10u 100u)

.control
* Start from zero with uic, because the operating point at zero supply diverged in the poly resistors of a few
* mismatch samples.
tran 1u 2m 0 2u uic
let out = v(vout)
let ref = v(xdut.xloop.vref)
let fb = v(xdut.vfb)
.endc
.include measure/settled.inc
.include measure/split.inc
.end
