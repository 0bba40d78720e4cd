* Step measurement, the deeper dip and the higher peak come first
* expect undershoot_mv 25 0.2
* expect overshoot_mv 12 0.2
* expect boost_pulses 3 0
* expect detect_us 8 0.2
vsup sup 0 dc 1.8
vout vo 0 pwl(0 1.2 1.5m 1.2 1.52m 1.175 1.6m 1.2 1.88m 1.2 1.9m 1.19 1.95m 1.2 2.5m 1.2 2.53m 1.212 2.6m 1.2 2.78m 1.2 2.8m 1.204 2.9m 1.2 3.5m 1.2)
vboost bst 0 pwl(0 0 1.507m 0 1.509m 1.8 1.56m 1.8 1.58m 0 1.884m 0 1.886m 1.8 1.92m 1.8 1.93m 0 2.1m 0 2.11m 1.8 2.2m 1.8 2.21m 0 3.5m 0)
vjunc jn 0 pwl(0 1.3 1.5m 1.3 1.6m 1.05 3.5m 1.05)

.control
tran 0.5u 3.5m 0 0.5u
let out = v(vo)
let boost = v(bst)
let supply = v(sup)
let junc = v(jn)
let tstep = 1.5e-3
let trelease = 2.5e-3
set label = ""
.endc
.include ../../benches/measure/step.inc
.include ../../benches/measure/boost.inc
.end
