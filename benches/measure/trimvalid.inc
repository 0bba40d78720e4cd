* Trim change measurements
* Reads the vector out and the time tvalid of the trim_valid edge.

.control
* average the output before the edge and at the end
let count = length(time)
let tend = time[count-1]
let tbefore = tvalid - 20e-6
let tavg = tend - 200e-6
meas tran vbefore avg out from=$&tbefore to=$&tvalid
meas tran vfinal avg out from=$&tavg to=$&tend
let vbefore_mv = vbefore*1e3
let vfinal_mv = vfinal*1e3
let change_mv = vfinal_mv - vbefore_mv
echo "vbefore_mv = $&vbefore_mv"
echo "vfinal_mv = $&vfinal_mv"
echo "change_mv = $&change_mv"

* time the output into half a trim step (4 mV) of its final value
let after = time ge tvalid
let outside = (abs(out - vfinal) gt 4e-3)*after
let tlast = vecmax(time*outside)
let settle_us = 0
if tlast > tvalid
  let settle_us = (tlast - tvalid)*1e6
end
echo "settle_us = $&settle_us"

* find the excursion past the final value in the direction of the change
let direction = 1
if change_mv < 0
  let direction = -1
end
let beyond = direction*(out - vfinal)*after - (1 - after)
let overshoot_mv = vecmax(beyond)*1e3
if overshoot_mv < 0
  let overshoot_mv = 0
end
echo "overshoot_mv = $&overshoot_mv"

* rate a downward change between a quarter and three quarters of the way
if change_mv < 0
  let vquarter = vbefore + 0.25*(vfinal - vbefore)
  let vthree = vbefore + 0.75*(vfinal - vbefore)
  meas tran tquarter when out=$&vquarter fall=1 from=$&tvalid
  meas tran tthree when out=$&vthree fall=1 from=$&tvalid
  let fall_mv_per_ms = (vquarter - vthree)/(tthree - tquarter)
  echo "fall_mv_per_ms = $&fall_mv_per_ms"
end
.endc
