* Supply ramp measurement, supply ending at 1.62 V and output settled before it
* expect cross_ms 0.999 0.002
* expect settle_us 0 0.01
* expect peak_pct 0 0.01
vsupply vs 0 pwl(0 0 1m 1.62 3.5m 1.62)
vout vo 0 pwl(0 0 0.5m 1.2 3.5m 1.2)

.control
tran 1u 3.5m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/ramp.inc
.end
