* Rc junction 0.9 V below ground, the amplifier end 0.3 V above the supply
* expect outside_mv 900 1
vsupply vs 0 pwl(0 0 1m 1.62 3m 1.62)
vamp va 0 pwl(0 0 1m 1.62 1.5m 1.92 1.6m 1.5 3m 1.5)
vjunc vj 0 pwl(0 0 1m 1.0 1.5m -0.9 1.6m 1.0 3m 1.0)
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
