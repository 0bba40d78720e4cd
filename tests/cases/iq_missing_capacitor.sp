* Quiescent current measurement with no capacitor current
* expect failure
vcurrent ua 0 dc 0.5
vout vo 0 pwl(0 1.2 4m 1.2)

.control
tran 1u 4m 0 1u
let isup = v(ua)*1e-6
let out = v(vo)
let boost = v(vo)*0
.endc
.include ../../benches/measure/iq.inc
.end
