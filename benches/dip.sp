* Supply dip on a settled regulator

.include ../ip/ldo.spice
.include board.spice

.param iload=10u vdip=1.2 tdip=100u
.param cout=0.8u esr=10m

* Settle for 3 ms, then dip the supply with 10 us edges and run 5 ms on.
vsup sup 0 pwl(0 0 10u {vdd} 3m {vdd} {3m + 10u} {vdip} {3m + 10u + tdip} {vdip} {3m + 20u + tdip} {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout={cout} esr={esr}
rload vout 0 {1.2/iload}
* Start from zero with uic, because an operating point at zero supply can run away in the divider's poly resistors.
* The return at 10 uA needs a fine step. At ff_hot, maximum steps of 5, 2.5, 1.25, 0.5 and 0.25 us gave a peak
* of 0.87, 1.06, 1.02, 0.98 and 0.95 % after the supply returns and -0.48, -0.66, -0.63, -0.59 and -0.56 %
* 2.9 ms later, so the figures of this step are good to about 0.03 %.
.tran 0.2u {8m + tdip} 0 0.5u uic

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xloop.vref) v(xdut.xloop.junc) v(xdut.xloop.vgate)
run
let out = v(vout)
let supply = v(vin)
.endc
.include measure/dip.inc

.control
* reference and junction through the dip
meas tran vrefmin min v(xdut.xloop.vref) from=3m to=4m
meas tran juncmax max v(xdut.xloop.junc) from=3m to=4m
let vref_min_mv = vrefmin*1e3
let junc_max_mv = juncmax*1e3
echo "vref_min_mv = $&vref_min_mv"
echo "junc_max_mv = $&junc_max_mv"
.endc
.end
