* Start-up measurements
* Reads the vectors out and ready and the supply voltage vsupply.

.control
* final value from the last 100 us
let count = length(time)
let tend = time[count-1]
let tavg = tend - 100e-6
meas tran vfinal avg out from=$&tavg to=$&tend
let vfinal_mv = vfinal*1e3
echo "vfinal_mv = $&vfinal_mv"

* last time the output lies outside 1 % of the final value
let outside = abs(out - vfinal) gt 0.01*vfinal
let settle_us = vecmax(time*outside)*1e6
echo "settle_us = $&settle_us"

* peak above the final value
let peak_pct = (vecmax(out) - vfinal)/vfinal*100
echo "peak_pct = $&peak_pct"

* end of the start-up hold
let half = vsupply/2
meas tran tready when ready=$&half rise=1
let ready_us = tready*1e6
echo "ready_us = $&ready_us"
.endc
