* Quiescent current measurement, output falling and current ramping
* expect iq_ua 0.5 0.001
* expect slope_mv_per_ms -2 0.01
* expect vout_mv 1200 0.01
* expect charge_na -25 0.1
* expect boost_idle_mv 300 0.1
vcurrent ua 0 pwl(0 0.4 3.5m 0.4 4m 0.6)
vout vo 0 pwl(0 1.201 3.5m 1.201 4m 1.2)
vcap ic 0 pwl(0 -0.02 3.5m -0.02 4m -0.03)
vboost bst 0 pwl(0 1.8 3m 1.8 3.1m 0 3.8m 0 3.9m 0.3 4m 0.3)

.control
tran 1u 4m 0 1u
let isup = v(ua)*1e-6
let out = v(vo)
let icap = v(ic)*1e-6
let boost = v(bst)
.endc
.include ../../benches/measure/iq.inc
.end
