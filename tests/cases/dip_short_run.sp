* Supply dip measurement, run ending 2 ms after the return
* expect return_peak_pct 0 0.01
* absent return_late_pct
vsupply vs 0 pwl(0 1.8 3m 1.8 3.01m 1.2 3.11m 1.2 3.12m 1.8 5.2m 1.8)
vout vo 0 pwl(0 1.2 3m 1.2 3.1m 1.0 3.12m 1.0 3.52m 1.2 5.2m 1.2)

.control
tran 1u 5.2m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/dip.inc
.end
