* Regulation loop gain, opened at the error amplifier's vfb gate

.include ../ip/ldo.spice
.include board.spice

.param iload=1m boosted=0 risen=0 loaded=1
vsup vin 0 {vdd}
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid vfbdiv vfbamp boost rise ldo_loop
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 dc {iload*loaded}

* the series source closes the loop for DC and injects the test signal at a gate
vinj vfbamp vfbdiv dc 0 ac 1

* boost and rise are held low, the detector's idle state, or one of them high for its boosted case
vboost boost 0 dc {boosted*vdd}
vrise rise 0 dc {risen*vdd}

.control
set label = ""
.endc
.include loop_case.inc

.control
alterparam boosted = 1
reset
set label = _boost
.endc
.include loop_case.inc

.control
alterparam boosted = 0
alterparam risen = 1
reset
set label = _rise
.endc
.include loop_case.inc

.control
* run the no-load case at the light-load point only, because it does not depend on iload
let light = @iload[dc] lt 1e-4
if light
  alterparam risen = 0
  alterparam loaded = 0
  reset
  set label = _noload
.endc
.include loop_case.inc
.control
end
.endc
.end
