* Start-up measurement with no ready waveform
* expect failure
vout vo 0 pwl(0 0 100u 1.2 3m 1.2)

.control
tran 1u 3m 0 1u
let out = v(vo)
let vsupply = 1.8
.endc
.include ../../benches/measure/startup.inc
.end
