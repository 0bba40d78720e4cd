* Measurements of a load step before ready
* Reads the vector out, the final value vfinal and the time of ready tready from startup.inc, and the step time tstep.

.control
* first entry into 1 % of the final value, and the largest deviation from then on
let count = length(time)
let tend = time[count-1]
let inside = abs(out - vfinal) le 0.01*vfinal
let tenter = vecmin(time + (1 - inside)*1e3)
let after = time ge tenter
* An output that never enters the band is judged over the whole run.
if tenter > tend
  let after = time ge 0
end
let enter_us = tenter*1e6
echo "enter_us = $&enter_us"
let deviation_pct = vecmax(abs(out - vfinal)*after)/vfinal*100
echo "deviation_pct = $&deviation_pct"

* dip after the step, below the output just before it
let tpre = tstep - 20e-6
meas tran vpre avg out from=$&tpre to=$&tstep
let later = time ge tstep
let vlow = vecmin(out + (1 - later)*1e3)
let dip_mv = (vpre - vlow)*1e3
echo "dip_mv = $&dip_mv"

* time from the step until the output stays within 1 %
let outside = abs(out - vfinal) gt 0.01*vfinal
let recover_us = (vecmax(time*outside) - tstep)*1e6
if recover_us < 0
  let recover_us = 0
end
echo "recover_us = $&recover_us"

* ready after the step, so the step falls inside the hold
let lead_us = (tready - tstep)*1e6
echo "lead_us = $&lead_us"
.endc
