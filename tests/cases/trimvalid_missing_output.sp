* Trim change measurement with no output waveform
* expect failure
vout vo 0 pwl(0 1.2 2m 1.2 2.2m 1.256 4m 1.256)

.control
tran 1u 4m 0 1u
let tvalid = 2e-3
.endc
.include ../../benches/measure/trimvalid.inc
.end
