* Rc ends 0.5 V above the supply for a while and 0.2 V below ground earlier
* expect vout_mv 1200 0.5
* expect outside_mv 500 1
vsupply vs 0 pwl(0 0 1m 1.62 3m 1.62)
vamp va 0 pwl(0 0 0.5m -0.2 0.6m 0.3 2m 1.2 2.1m 2.12 2.5m 2.12 2.6m 1.1 3m 1.1)
vjunc vj 0 pwl(0 0 3m 1.1)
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
