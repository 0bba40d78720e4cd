* Regulation measurement, highest state last
* expect shift_mv 8 0.01
* expect load_mv 5 0.01
* expect line_settled_mv 3 0.01
* expect line_mv -5 0.01
* expect drift_mv 0 0.01
vout vo 0 pwl(0 1.2 2m 1.2 2.01m 1.195 4m 1.195 4.01m 1.19 4.5m 1.19 4.8m 1.198 6m 1.198 6.01m 1.203 8m 1.203)

.control
tran 2u 8m 0 2u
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
