* Shares of the settled output: fb settles 2 mV below ref, and ref steps before the window
* expect vref_mv 650.0 0.01
* expect offset_mv -2.0 0.001
* expect ratio 2.0 0.0001
vo o 0 pwl(0 0 1.5m 1.296 2m 1.296)
vr r 0 pwl(0 0 1.0m 0.900 1.5m 0.650 2m 0.650)
vf f 0 pwl(0 0 1.5m 0.648 2m 0.648)

.control
tran 1u 2m 0 1u
let out = v(o)
let ref = v(r)
let fb = v(f)
.endc
.include ../../benches/measure/settled.inc
.include ../../benches/measure/split.inc
.end
