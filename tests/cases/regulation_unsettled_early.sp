* Regulation measurement, heavy state rising 0.4 mV and last state falling 0.1 mV over the millisecond before their readings
* expect drift_mv 0.39 0.005
* absent shift_mv
* absent load_mv
* absent line_settled_mv
vout vo 0 pwl(0 1.2 2m 1.2 2.01m 1.195 3m 1.195 4m 1.1954 4.01m 1.19 4.5m 1.19 4.8m 1.198 6m 1.198 6.01m 1.2032 7m 1.2032 8m 1.2031)

.control
tran 2u 8m 0 2u
let out = v(vo)
let ends = vector(4)
let ends[0] = 2e-3
let ends[1] = 4e-3
let ends[2] = 6e-3
let ends[3] = 8e-3
let early = 4.5e-3
.endc
.include ../../benches/measure/regulation.inc
.end
