* Supply ramp measurements
* Reads the vectors out and supply, and the run's end.

.control
* final values from the last 100 us
let count = length(time)
let tend = time[count-1]
let tavg = tend - 100e-6
meas tran vfinal avg out from=$&tavg to=$&tend
meas tran vsupply avg supply from=$&tavg to=$&tend
let vfinal_mv = vfinal*1e3
echo "vfinal_mv = $&vfinal_mv"

* Start the clock where the supply passes 1.62 V. A supply that ends at 1.62 V never
* quite passes it through the source resistance, so take 99.9 % of its final value there.
let vcross = 0.999*vsupply
if vcross > 1.62
  let vcross = 1.62
end
meas tran tcross when supply=$&vcross rise=1
let cross_ms = tcross*1e3
echo "cross_ms = $&cross_ms"

* last time the output lies outside 1 % of the final value, from the crossing
let outside = abs(out - vfinal) gt 0.01*vfinal
let tlast = vecmax(time*outside)
let settle_us = (tlast - tcross)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

* output when the supply crosses, and the peak above the final value
meas tran vcrossout find out at=$&tcross
let cross_out_mv = vcrossout*1e3
echo "cross_out_mv = $&cross_out_mv"
let peak_pct = (vecmax(out) - vfinal)/vfinal*100
echo "peak_pct = $&peak_pct"
.endc
