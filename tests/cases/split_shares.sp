* Shares of the settled output: fb settles 1.5 mV above ref, and out is 1.714 times fb
* expect vref_mv 700.0 0.01
* expect offset_mv 1.5 0.001
* expect ratio 1.714 0.0001
vo o 0 pwl(0 0 1.5m 1.202371 2m 1.202371)
vr r 0 pwl(0 0 1.5m 0.700 2m 0.700)
vf f 0 pwl(0 0 1.5m 0.7015 2m 0.7015)

.control
tran 1u 2m 0 1u
let out = v(o)
let ref = v(r)
let fb = v(f)
.endc
.include ../../benches/measure/settled.inc
.include ../../benches/measure/split.inc
.end
