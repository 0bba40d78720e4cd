* Both ends of Rc 0.1 V inside the rails throughout
* expect outside_mv -100 1
vsupply vs 0 pwl(0 0.2 1m 1.62 3m 1.62)
vamp va 0 pwl(0 0.1 1m 1.52 3m 1.52)
vjunc vj 0 pwl(0 0.1 1m 1.5 3m 1.5)
vout vo 0 pwl(0 0 1m 1.2 3m 1.2)

.control
tran 1u 3m 0 1u
let out = v(vo)
let supply = v(vs)
let vamp = v(va)
let junc = v(vj)
.endc
.include ../../benches/measure/rails.inc
.end
