* Load step with the detector alone

.include ../ip/ldo.spice
.include board.spice
.include step_circuit.inc

.control
tran 0.2u 4m 0 0.5u uic
let tstep = 2e-3
let trelease = 3e-3
let out = v(vout)
let boost = v(boost)
let supply = v(vin)
let junc = v(xdut.junc)
set label = ""
.endc
.include measure/step.inc
.include measure/boost.inc
.end
