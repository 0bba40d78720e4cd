* Slow supply ramps at a chosen maximum step

.include ../ip/ldo.spice
.include board.spice

.param tramp=30m tmax=5u
.param cout=0.8u esr=10m

* supply and output
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout={cout} esr={esr}
rload vout 0 120k

* Start from zero with uic, as the ramp bench does, and end 2.5 ms after the ramp. The 5 us runs are the reference.
* On the 100 ms ramp at ss_cold, steps of 10, 20, 50 and 100 us gave the same end values (1209.2 mV out, 701.35 mV
* vref) as 5 us.
.tran 2u {tramp + 2.5m} 0 {tmax} uic

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xloop.vref) v(xdut.xloop.ready) v(xdut.xloop.vamp) v(xdut.xloop.junc)
run
let out = v(vout)
let supply = v(vin)
let vamp = v(xdut.xloop.vamp)
let junc = v(xdut.xloop.junc)

* reference and hold at the end
let count = length(time)
let vref_mv = v(xdut.xloop.vref)[count-1]*1e3
let ready_mv = v(xdut.xloop.ready)[count-1]*1e3
echo "vref_mv = $&vref_mv"
echo "ready_mv = $&ready_mv"
let steps = count
echo "steps = $&steps"
wrdata ramps.dat out supply v(xdut.xloop.vref) v(xdut.xloop.ready) vamp junc
.endc
.include measure/rails.inc
.end
