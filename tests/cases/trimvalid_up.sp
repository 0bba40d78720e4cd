* Trim change measurement, 56 mV up with an 8 mV peak
* expect vbefore_mv 1200 0.01
* expect vfinal_mv 1256 0.01
* expect change_mv 56 0.02
* expect settle_us 300 2
* expect overshoot_mv 8 0.05
* absent fall_mv_per_ms
vout vo 0 pwl(0 1.2 2m 1.2 2.2m 1.264 2.4m 1.256 4m 1.256)

.control
tran 1u 4m 0 1u
let out = v(vo)
let tvalid = 2e-3
.endc
.include ../../benches/measure/trimvalid.inc
.end
