* Start-up from a slow supply ramp with a 10 uA load

.include ../ip/ldo.spice
.include board.spice

.param tramp=1m
.param cout=0.8u esr=10m

* supply and output
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout={cout} esr={esr}

* A resistor draws the 10 uA load, because a current source would pull the output below
* ground while the supply is still too low for the regulator.
rload vout 0 120k

* The run ends 2.5 ms after the ramp, and the maximum step follows the ramp up to 5 us. It starts from zero with
* uic, because an operating point at zero supply can run away in the divider's poly resistors.
.tran 2u {tramp + 2.5m} 0 {min(tramp/500, 5u)} uic

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xloop.vref) v(xdut.xloop.ready)
run
let out = v(vout)
let supply = v(vin)
.endc
.include measure/ramp.inc

.control
* supply and reference when the start-up hold ends
let half = vsupply/2
meas tran tready when v(xdut.xloop.ready)=half rise=1
meas tran vinready find supply at=tready
meas tran vrefready find v(xdut.xloop.vref) at=tready
meas tran vrefpeak max v(xdut.xloop.vref)
let ready_ms = tready*1e3
let ready_vin_mv = vinready*1e3
let ready_vref_mv = vrefready*1e3
let vref_peak_mv = vrefpeak*1e3
echo "ready_ms = $&ready_ms"
echo "ready_vin_mv = $&ready_vin_mv"
echo "ready_vref_mv = $&ready_vref_mv"
echo "vref_peak_mv = $&vref_peak_mv"
.endc
.end
