* Shares of the settled output with no feedback vector
* expect failure
vo o 0 pwl(0 0 2m 1.2)
vr r 0 pwl(0 0 2m 0.7)

.control
tran 1u 2m 0 1u
let out = v(o)
let ref = v(r)
.endc
.include ../../benches/measure/settled.inc
.include ../../benches/measure/split.inc
.end
