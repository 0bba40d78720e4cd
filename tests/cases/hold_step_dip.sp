* Load step before ready, a 30 mV dip and a smaller peak after it
* expect enter_us 495 1.5
* expect deviation_pct 2.5 0.01
* expect dip_mv 30 0.1
* expect recover_us 34 1.5
* expect lead_us 400.5 0.6
vout vo 0 pwl(0 0 500u 1.2 800u 1.2 810u 1.17 850u 1.2 900u 1.21 950u 1.2 3m 1.2)
vready rdy 0 pwl(0 0 1200u 0 1201u 1.8 3m 1.8)

.control
tran 1u 3m 0 1u
let out = v(vo)
let ready = v(rdy)
let vsupply = 1.8
let tstep = 800e-6
.endc
.include ../../benches/measure/startup.inc
.include ../../benches/measure/hold.inc
.end
