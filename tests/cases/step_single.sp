* Step measurement, one dip, one peak, one boost pulse
* expect undershoot_mv 30 0.2
* expect overshoot_mv 10 0.2
* expect boost_pulses 1 0
* expect detect_us 5 0.2
* expect detect_drop_mv 7.5 0.2
* expect junc_100us_v 1.05 0.001
* expect vout_100us_mv 1183.33 0.1
* expect vout_500us_mv 1200 0.1
* expect vout_1ms_mv 1200 0.1
vsup sup 0 dc 1.8
vout vo 0 pwl(0 1.2 1.5m 1.2 1.52m 1.17 1.7m 1.2 2.5m 1.2 2.53m 1.21 2.8m 1.2 3.5m 1.2)
vboost bst 0 pwl(0 0 1.504m 0 1.506m 1.8 1.56m 1.8 1.58m 0 3.5m 0)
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
