* Output switching 2 % each way, so no sample lies in the band and the whole run counts
* expect enter_us 1e9 1e6
* expect deviation_pct 2 0.05
vready rdy 0 pwl(0 0 1200u 0 1201u 1.8 3m 1.8)

.control
tran 1u 3m 0 1u
let out = 1.176 + 0.048*(sin(2*pi*time/10e-6 + 0.1) gt 0)
let ready = v(rdy)
let vsupply = 1.8
let tstep = 800e-6
.endc
.include ../../benches/measure/startup.inc
.include ../../benches/measure/hold.inc
.end
