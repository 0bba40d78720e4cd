* Supply ramp measurement, overshoot then settling from above
* expect cross_ms 0.9 0.002
* expect cross_out_mv 600 1
* expect vfinal_mv 1200 0.1
* expect settle_us 480 2
* expect peak_pct 2.5 0.01
vsupply vs 0 pwl(0 0 1m 1.8 3.5m 1.8)
vout vo 0 pwl(0 0 0.9m 0.6 1.2m 1.23 1.5m 1.2 3.5m 1.2)

.control
tran 1u 3.5m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/ramp.inc
.end
