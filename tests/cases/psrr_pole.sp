* Supply rejection measurement on 40 dB with a pole at 10 kHz
* expect psrr_db 40 0.01
* expect psrr_1khz_db 40.043 0.005
* expect psrr_10khz_db 43.010 0.005
vin in 0 dc 0 ac 1
e1 amp 0 in 0 0.01
r1 amp out 1k
c1 out 0 15.9155n

.control
ac dec 10 0.1 1meg
let transfer = v(out)/v(in)
let opgood = 1
.endc
.include ../../benches/measure/psrr.inc
.end
