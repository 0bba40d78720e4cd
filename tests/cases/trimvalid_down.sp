* Trim change measurement, 64 mV down at 12.6 mV/ms with a 6 mV dip below
* expect vbefore_mv 1200 0.01
* expect vfinal_mv 1136 0.01
* expect change_mv -64 0.02
* expect settle_us 5622.1 2
* expect overshoot_mv 6 0.05
* expect fall_mv_per_ms 12.6 0.05
vout vo 0 pwl(0 1.2 2m 1.2 7.5556m 1.130 7.7556m 1.136 9m 1.136)

.control
tran 1u 9m 0 1u
let out = v(vo)
let tvalid = 2e-3
.endc
.include ../../benches/measure/trimvalid.inc
.end
