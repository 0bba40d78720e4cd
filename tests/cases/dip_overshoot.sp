* Supply dip measurement, output 2 % high after the return and 1 % low 2.9 ms later
* expect vpre_mv 1200 0.1
* expect return_peak_pct 2 0.02
* expect return_late_pct -1 0.02
* expect recover_us 0 0.5
vsupply vs 0 pwl(0 1.8 3m 1.8 3.01m 1.2 3.11m 1.2 3.12m 1.8 8m 1.8)
vout vo 0 pwl(0 1.2 3m 1.2 3.1m 1.19 3.12m 1.19 3.13m 1.224 3.5m 1.2 6.0194m 1.188 8m 1.2)

.control
tran 1u 8m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/dip.inc
.end
