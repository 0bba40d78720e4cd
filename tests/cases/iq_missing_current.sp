* Quiescent current measurement with no current waveform
* expect failure
vout vo 0 pwl(0 1.2 4m 1.2)

.control
tran 1u 4m 0 1u
let out = v(vo)
let boost = v(vo)*0
.endc
.include ../../benches/measure/iq.inc
.end
