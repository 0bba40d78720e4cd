* Loop measurement after an operating point that failed its check
* absent pm_deg
* absent crossover_khz
vin in 0 dc 0 ac 1
r1 in p1 1k
c1 p1 0 159.155u

.control
set label = ""
op
let opgood = 0
.endc
.include ../../benches/measure/loop.inc
.end
