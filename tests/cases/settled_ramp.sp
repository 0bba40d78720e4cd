* Settled output measurement after a ramp
* expect vout_mv 1198.7 0.01
vout vo 0 pwl(0 0 1.5m 1.1987 2m 1.1987)

.control
tran 1u 2m 0 1u
let out = v(vo)
.endc
.include ../../benches/measure/settled.inc
.end
