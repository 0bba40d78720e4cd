* Quiescent current measurement, output falling and current ramping
* expect iq_ua 0.5 0.001
* expect slope_mv_per_ms -2 0.01
* expect vout_mv 1200 0.01
vcurrent ua 0 pwl(0 0.4 3.5m 0.4 4m 0.6)
vout vo 0 pwl(0 1.201 3.5m 1.201 4m 1.2)

.control
tran 1u 4m 0 1u
let isup = v(ua)*1e-6
let out = v(vo)
.endc
.include ../../benches/measure/iq.inc
.end
