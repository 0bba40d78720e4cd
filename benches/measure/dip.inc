* Supply dip measurements
* Reads the vectors out and supply.

.control
* start of the dip, where the supply first falls 1 % below its settled value
let vhigh = vecmax(supply)
let vedge = 0.99*vhigh
meas tran tdown when supply=$&vedge fall=1
let tpre = tdown - 200e-6
meas tran vpre avg out from=$&tpre to=$&tdown
let vpre_mv = vpre*1e3
echo "vpre_mv = $&vpre_mv"

* return of the supply, its last rise through the same level
meas tran tret when supply=$&vedge rise=last
let dip_us = (tret - tdown)*1e6
echo "dip_us = $&dip_us"

* lowest output from the start of the dip
let after = time ge tdown
let masked = out*after + vhigh*(1 - after)
let dip_min_mv = vecmin(masked)*1e3
echo "dip_min_mv = $&dip_min_mv"

* last time the output lies outside 2 % of its value before the dip, from the return
let outside = abs(out - vpre) gt 0.02*vpre
let tlast = vecmax(time*outside*after)
let recover_us = (tlast - tret)*1e6
if recover_us < 0
  let recover_us = 0
end
echo "recover_us = $&recover_us"

* highest output after the return, and the output 2.9 ms after it, against the value before the dip
let back = time ge tret
let highest = vecmax(out*back + vecmin(out)*(1 - back))
let return_peak_pct = (highest - vpre)/vpre*100
echo "return_peak_pct = $&return_peak_pct"
let tlate = tret + 2.9e-3
let tend = time[length(time)-1]
if tlate le tend
  meas tran vlate find out at=$&tlate
  let return_late_pct = (vlate - vpre)/vpre*100
  echo "return_late_pct = $&return_late_pct"
else
  echo "dip: the run ends before 2.9 ms after the return"
end
.endc
