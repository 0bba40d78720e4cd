* Supply dip measurement, output falls 200 mV and recovers on a ramp
* expect vpre_mv 1200 0.1
* expect dip_us 119.4 0.5
* expect dip_min_mv 1000 0.5
* expect recover_us 352.3 2
* expect return_peak_pct 0 0.01
* expect return_late_pct 0 0.01
vsupply vs 0 pwl(0 1.8 3m 1.8 3.01m 1.2 3.11m 1.2 3.12m 1.8 8m 1.8)
vout vo 0 pwl(0 1.2 3m 1.2 3.1m 1.0 3.12m 1.0 3.52m 1.2 8m 1.2)

.control
tran 1u 8m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/dip.inc
.end
