* Load step with and without the detector

.include ../ip/ldo.spice
.include board.spice
.include step_circuit.inc

.control
* regulator with its detector
tran 0.2u 4m 0 0.5u uic
let tstep = 2e-3
let trelease = 3e-3
let out = v(vout)
let boost = v(boost)
let supply = v(vin)
let junc = v(xdut.junc)
set label = ""
wrdata step_detector.dat out boost
.endc
.include measure/step.inc
.include measure/boost.inc

.control
* plain loop with boost held low
set undershoot_detector = "$&undershoot_mv"
set overshoot_detector = "$&overshoot_mv"
alterparam hold = 1
reset
tran 0.2u 4m 0 0.5u uic
let out = v(vout)
let junc = v(xdut.junc)
let tstep = 2e-3
let trelease = 3e-3
set label = _plain
wrdata step_plain.dat out
.endc
.include measure/step.inc

.control
* share of the plain loop's undershoot that remains with the detector
let detector_ratio = $undershoot_detector/undershoot_mv
echo "detector_ratio = $&detector_ratio"

* release overshoot against the plain loop's
let release_ratio = $overshoot_detector/overshoot_mv
echo "release_ratio = $&release_ratio"
.endc
.end
