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
.endc
