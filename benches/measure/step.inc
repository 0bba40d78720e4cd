* Step measurements
* Reads the vectors out and junc, the times tstep and trelease, and the variable label, which names the case.

.control
* settled value before the step, extremes after the step and after the release
let tpre = tstep - 50e-6
let count = length(time)
let tend = time[count-1]
meas tran vpre avg out from=$&tpre to=$&tstep
meas tran vlow min out from=$&tstep to=$&trelease
meas tran vhigh max out from=$&trelease to=$&tend
let undershoot_mv = (vpre - vlow)*1e3
let overshoot_mv = (vhigh - vpre)*1e3
echo "undershoot{$label}_mv = $&undershoot_mv"
echo "overshoot{$label}_mv = $&overshoot_mv"

* junction and output after the step
let t100 = tstep + 100e-6
let t500 = tstep + 500e-6
let t1000 = tstep + 1e-3
meas tran junc_100 find junc at=$&t100
meas tran vout_100 find out at=$&t100
meas tran vout_500 find out at=$&t500
meas tran vout_1000 find out at=$&t1000
let junc_100us_v = junc_100
let vout_100us_mv = vout_100*1e3
let vout_500us_mv = vout_500*1e3
let vout_1ms_mv = vout_1000*1e3
echo "junc_100us{$label}_v = $&junc_100us_v"
echo "vout_100us{$label}_mv = $&vout_100us_mv"
echo "vout_500us{$label}_mv = $&vout_500us_mv"
echo "vout_1ms{$label}_mv = $&vout_1ms_mv"
.endc
