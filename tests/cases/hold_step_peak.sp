* Load step before ready, a 30 mV peak after a smaller dip
* expect deviation_pct 2.5 0.01
* expect dip_mv 12 0.1
* expect lead_us 400.5 0.6
vout vo 0 pwl(0 0 500u 1.2 800u 1.2 810u 1.188 850u 1.2 900u 1.23 950u 1.2 3m 1.2)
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
