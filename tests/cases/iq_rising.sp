* Quiescent current measurement, output still rising
* expect iq_ua 0.5 0.001
* expect slope_mv_per_ms 2 0.01
* expect vout_mv 1201 0.01
* expect charge_na 50 0.1
* expect boost_idle_mv 20 0.1
vcurrent ua 0 dc 0.5
vout vo 0 pwl(0 1.2 3.5m 1.2 4m 1.201)
vcap ic 0 pwl(0 0.05 4m 0.05)
vboost bst 0 dc 0.02

.control
tran 1u 4m 0 1u
let isup = v(ua)*1e-6
let out = v(vo)
let icap = v(ic)*1e-6
let boost = v(bst)
.endc
.include ../../benches/measure/iq.inc
.end
