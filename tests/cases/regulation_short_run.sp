* Regulation measurement, last window after the end of the run
* absent shift_mv
* absent line_mv
* absent drift_mv
vout vo 0 pwl(0 1.2 2m 1.2 2.01m 1.195 4m 1.195 4.01m 1.19 4.5m 1.19 4.8m 1.198 6m 1.198 6.01m 1.203 8m 1.203)

.control
tran 2u 7m 0 2u
let out = v(vo)
let ends = vector(4)
let ends[0] = 2e-3
let ends[1] = 4e-3
let ends[2] = 6e-3
let ends[3] = 8e-3
let early = 4.5e-3
.endc
.include ../../benches/measure/regulation.inc
.end
