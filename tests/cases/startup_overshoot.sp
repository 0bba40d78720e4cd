* Start-up measurement, overshoot then settling from above
* expect vfinal_mv 1200 0.1
* expect settle_us 352 1.5
* expect peak_pct 4.1667 0.01
* expect ready_us 300.5 0.1
vout vo 0 pwl(0 0 100u 1.1 200u 1.25 400u 1.2 3m 1.2)
vready rdy 0 pwl(0 0 300u 0 301u 1.8 3m 1.8)

.control
tran 1u 3m 0 1u
let out = v(vo)
let ready = v(rdy)
let vsupply = 1.8
.endc
.include ../../benches/measure/startup.inc
.end
