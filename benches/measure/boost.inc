* Boost measurements
* Follows step.inc and takes its tpre, vpre and count. Reads the vectors out, boost and supply and the time tstep.

.control
* highest boost level in the 50 us before the step
meas tran boost_before max boost from=$&tpre to=$&tstep
let boost_rest_mv = boost_before*1e3
echo "boost_rest_mv = $&boost_rest_mv"

* Count rising edges after tpre on the whole vector, so a boost that rests asserted gives no edge and reads 0.
let high = boost gt supply/2
let rising = (high[1,count-1] gt high[0,count-2])*(time[1,count-1] gt tpre)
let boost_pulses = mean(rising)*(count-1)
echo "boost_pulses = $&boost_pulses"

* detection delay and the output drop at that moment
if boost_pulses > 0
  let half = supply[count-1]/2
  meas tran tdetect when boost=$&half rise=1 from=$&tpre
  meas tran vdetect find out when boost=$&half rise=1 from=$&tpre
  let detect_us = (tdetect - tstep)*1e6
  let detect_drop_mv = (vpre - vdetect)*1e3
  echo "detect_us = $&detect_us"
  echo "detect_drop_mv = $&detect_drop_mv"
end
.endc
