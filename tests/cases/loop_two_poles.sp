* Loop measurement on a gain of 1000 with poles at 1 Hz and 1 kHz
* expect pm_deg 51.90 0.2
* expect crossover_khz 0.7862 0.005
* expect dc_gain_db 60 0.01
vin in 0 dc 0 ac 1
r1 in p1 1k
c1 p1 0 159.155u
e1 amp 0 p1 0 1000
r2 amp p2 1k
c2 p2 0 159.155n

.control
set label = ""
ac dec 20 0.01 10meg
let gain = v(p2)/v(in)
let opgood = 1
.endc
.include ../../benches/measure/loop.inc
.end
