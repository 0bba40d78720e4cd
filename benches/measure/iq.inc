* Quiescent current measurements
* Reads the vectors isup (current drawn from the supply), out, icap (current into the board capacitor) and boost.

.control
* average over the last 500 us, with the output slope and the capacitor current over the same time
let count = length(time)
let tend = time[count-1]
let tavg = tend - 500e-6
meas tran iavg avg isup from=$&tavg to=$&tend
meas tran vearly find out at=$&tavg
meas tran icavg avg icap from=$&tavg to=$&tend
let iq_ua = iavg*1e6
let slope_mv_per_ms = (out[count-1] - vearly)*1e3/0.5
let vout_mv = out[count-1]*1e3
echo "iq_ua = $&iq_ua"
echo "slope_mv_per_ms = $&slope_mv_per_ms"
echo "vout_mv = $&vout_mv"

* The capacitor discharges into the divider when the pass carries less than the divider current, so a
* coasting output reads near -100 nA here and a regulating one near zero or above.
let charge_na = icavg*1e9
echo "charge_na = $&charge_na"

* highest boost level over the same time
meas tran boost_idle max boost from=$&tavg to=$&tend
let boost_idle_mv = boost_idle*1e3
echo "boost_idle_mv = $&boost_idle_mv"
.endc
