* Step measurement with no boost waveform
* expect failure
vsup sup 0 dc 1.8
vout vo 0 pwl(0 1.2 1.5m 1.2 1.52m 1.17 1.7m 1.2 3.5m 1.2)
vboost bst 0 pwl(0 0 3.5m 0)
vjunc jn 0 pwl(0 1.3 1.5m 1.3 1.6m 1.05 3.5m 1.05)

.control
tran 0.5u 3.5m 0 0.5u
let out = v(vo)
* boost is left undefined
let supply = v(sup)
let junc = v(jn)
let tstep = 1.5e-3
let trelease = 2.5e-3
set label = ""
.endc
.include ../../benches/measure/step.inc
.include ../../benches/measure/boost.inc
.end
