* Quiescent current measurement, output coasting down with the pass off
* The board capacitor alone feeds the 100 nA divider, so the output falls at 0.125 mV/ms into 0.8 uF.
* expect iq_ua 0.47 0.001
* expect slope_mv_per_ms -0.125 0.002
* expect charge_na -100 0.1
* expect boost_idle_mv 0 0.1
vcurrent ua 0 dc 0.47
vout vo 0 pwl(0 1.206 10m 1.20475)
vcap ic 0 dc -0.1
vboost bst 0 dc 0

.control
tran 2u 10m 0 4u
let isup = v(ua)*1e-6
let out = v(vo)
let icap = v(ic)*1e-6
let boost = v(bst)
.endc
.include ../../benches/measure/iq.inc
.end
