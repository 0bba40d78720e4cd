* Settled output
* Reads the vector out and averages its last 200 us.

.control
let count = length(time)
let tend = time[count-1]
let tavg = tend - 200e-6
meas tran vsettled avg out from=$&tavg to=$&tend
let vout_mv = vsettled*1e3
echo "vout_mv = $&vout_mv"
.endc
