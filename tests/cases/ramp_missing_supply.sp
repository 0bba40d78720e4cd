* Supply ramp measurement with no supply waveform
* expect failure
vout vo 0 pwl(0 0 0.5m 1.2 3.5m 1.2)

.control
tran 1u 3.5m 0 1u
let out = v(vo)
.endc
.include ../../benches/measure/ramp.inc
.end
