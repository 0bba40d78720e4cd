* Quiescent current at no load

.include ../ip/ldo.spice
.include board.spice

* start at 10 uA so the output settles from below, then take the load away over 3 ms
* Read at 10 ms, while the pass still conducts and before the sink path acts. The Rc-Cc junction winds up after
* the load is gone, so the output stays above the amplifier's balance until the pass falls to the sink's threshold
* at 11 to 12 ms, and the sink then brings it back (doc/failures.rst).
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
vcap vout capnode 0
xcap capnode 0 board_cap
iload vout 0 pwl(0 0 10u 10u 3m 10u 6m 0)

.control
* Start from zero with uic, because the operating point at zero supply diverged in the poly resistors of a few
* mismatch samples.
tran 2u 10m 0 4u uic
let isup = -i(vsup)
let out = v(vout)
let icap = i(vcap)
let boost = v(xdut.boost)
.endc
.include measure/iq.inc
.end
