* Supply dip measurement, output held through the dip
* expect dip_min_mv 1195 0.5
* expect recover_us 0 0.01
vsupply vs 0 pwl(0 1.8 3m 1.8 3.01m 1.5 3.11m 1.5 3.12m 1.8 8m 1.8)
vout vo 0 pwl(0 1.2 3m 1.2 3.05m 1.195 3.2m 1.2 8m 1.2)

.control
tran 1u 8m 0 1u
let out = v(vo)
let supply = v(vs)
.endc
.include ../../benches/measure/dip.inc
.end
