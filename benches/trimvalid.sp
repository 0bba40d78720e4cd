* Trim code taken up when trim_valid rises after power-up, 10 uA load

.include ../ip/ldo.spice
.include board.spice

.param code=-8 tvalid=2m tafter=8m cout=0.8u esr=10m
.csparam tvalid={tvalid}
.csparam tafter={tafter}

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xcap vout 0 board_cap cout={cout} esr={esr}
iload vout 0 pwl(0 0 10u 10u)

* hold the code from power-up, and raise trim_valid through 1 kOhm with a 10 ns edge
xtrim vin 0 trim0 trim1 trim2 trim3 valid_unused board_trim code={code} valid=0
vvalid valid_source 0 pwl(0 0 {tvalid} 0 {tvalid+10n} {vdd})
rvalid valid_source trim_valid 1k

.control
set num_threads=1
save v(vout) v(vin) v(trim_valid) v(xdut.xloop.vref) v(xdut.xloop.vgate) v(xdut.xloop.ready)

* run past the edge, 8 ms by default for a 64 mV fall at 12.6 mV/ms
let tstop = tvalid + tafter
* Start from zero with uic, because an operating point at zero supply can run away in the divider's poly resistors.
tran 2u $&tstop 0 1u uic
let out = v(vout)

* print the operating point at the end
let last = length(time) - 1
let vin_end = v(vin)[last]
let vref_end = v(xdut.xloop.vref)[last]
let vgate_end = v(xdut.xloop.vgate)[last]
let ready_end = v(xdut.xloop.ready)[last]
let valid_end = v(trim_valid)[last]
echo "vin_end = $&vin_end"
echo "vref_end = $&vref_end"
echo "vgate_end = $&vgate_end"
echo "ready_end = $&ready_end"
echo "valid_end = $&valid_end"
.endc
.include measure/trimvalid.inc
.end
