* Step measurement with boost asserted before the step, falling, then firing once for the step
* The one edge after the step counts as one pulse, and the level reached in the 50 us before the step shows the fault.
* expect boost_pulses 1 0
* expect boost_rest_mv 1800 0.1
* expect detect_us 5 0.2
vsup sup 0 dc 1.8
vout vo 0 pwl(0 1.2 1.5m 1.2 1.52m 1.17 1.7m 1.2 3.5m 1.2)
vboost bst 0 pwl(0 1.8 1.475m 1.8 1.476m 0 1.504m 0 1.506m 1.8 1.56m 1.8 1.58m 0 3.5m 0)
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
