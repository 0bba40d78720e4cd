* Regulation measurement, highest state last
* expect shift_mv 8 0.01
* expect load_mv 5 0.01
* expect line_mv 3 0.01
vout vo 0 pwl(0 1.2 1.5m 1.2 1.51m 1.195 2.2m 1.195 2.21m 1.198 2.9m 1.198 2.91m 1.203 6m 1.203)

.control
tran 2u 6m 0 2u
let out = v(vo)
let ends = vector(4)
let ends[0] = 1.5e-3
let ends[1] = 2.2e-3
let ends[2] = 2.9e-3
let ends[3] = 6e-3
.endc
.include ../../benches/measure/regulation.inc
.end
