* Load step measurement with no step time
* expect failure
vout vo 0 pwl(0 0 500u 1.2 3m 1.2)
vready rdy 0 pwl(0 0 1200u 0 1201u 1.8 3m 1.8)

.control
tran 1u 3m 0 1u
let out = v(vo)
let ready = v(rdy)
let vsupply = 1.8
.endc
.include ../../benches/measure/startup.inc
.include ../../benches/measure/hold.inc
.end
