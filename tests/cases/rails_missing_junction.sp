* Rail measurement with no junction waveform
* expect failure
vsupply vs 0 pwl(0 0 1m 1.62 3m 1.62)
vamp va 0 pwl(0 0 1m 1.52 3m 1.52)
vout vo 0 pwl(0 0 1m 1.2 3m 1.2)

.control
tran 1u 3m 0 1u
let out = v(vo)
let supply = v(vs)
let vamp = v(va)
.endc
.include ../../benches/measure/rails.inc
.end
