* Supply dip measurement on a supply that never dips
* expect failure
vsupply vs 0 pwl(0 1.8 8m 1.8)
vout vo 0 pwl(0 1.2 8m 1.2)

.control
tran 1u 8m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/dip.inc
.end
