* Quiescent current measurements
* Reads the vectors isup (current drawn from the supply) and out.

.control
* average over the last 500 us, and the output slope over the same time
let count = length(time)
let tend = time[count-1]
let tavg = tend - 500e-6
meas tran iavg avg isup from=$&tavg to=$&tend
meas tran vearly find out at=$&tavg
let iq_ua = iavg*1e6
let slope_mv_per_ms = (out[count-1] - vearly)*1e3/0.5
let vout_mv = out[count-1]*1e3
echo "iq_ua = $&iq_ua"
echo "slope_mv_per_ms = $&slope_mv_per_ms"
echo "vout_mv = $&vout_mv"
.endc
