* Step measurement of a plain loop's run, printed under its label
* expect undershoot_plain_mv 40 0.2
* expect overshoot_plain_mv 5 0.2
* absent undershoot_mv
* absent boost_pulses
vsup sup 0 dc 1.8
vout vo 0 pwl(0 1.2 1.5m 1.2 1.52m 1.16 1.7m 1.2 2.5m 1.2 2.53m 1.205 2.8m 1.2 3.5m 1.2)
vjunc jn 0 pwl(0 1.3 1.5m 1.3 1.6m 1.05 3.5m 1.05)

.control
tran 0.5u 3.5m 0 0.5u
let out = v(vo)
let junc = v(jn)
let tstep = 1.5e-3
let trelease = 2.5e-3
set label = _plain
.endc
.include ../../benches/measure/step.inc
.end
