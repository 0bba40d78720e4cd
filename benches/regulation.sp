* Load and line regulation in one run

.include ../ip/ldo.spice
.include board.spice

* 1.62 V at 10 uA, a step to 1 mA, the supply up to 1.98 V, then back to 10 uA
* Hold each state 4 to 9 ms before it is read, because the Rc-Cc junction settles with a time constant near
* 1.8 ms. At ss_cold the supply step fires the detector, and its kick of the junction takes about 9 ms to fade,
* as does the wind-up after the load falls. The supply step is also read 1 ms after it.
vsup sup 0 pwl(0 0 10u 1.62 9m 1.62 9.05m 1.98)
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap

* load resistor, 120 kOhm and 1.2 kOhm, through a conductance that follows the load steps
vgload gload 0 pwl(0 8.33333e-6 4m 8.33333e-6 4.001m 8.33333e-4 18m 8.33333e-4 18.001m 8.33333e-6)
rload vout 0 r={1/v(gload)}

.control
* Start from zero with uic, because an operating point at zero supply can run away in the divider's poly resistors.
* A maximum step of 4 us cut the boost pulse short after the load step and left the output 0.4 mV low 5 ms
* later. At tt, halving the 1 us step moved shift_mv, load_mv and line_settled_mv by 0.008 mV at most and
* line_mv by 0.004 mV.
tran 1u 26m 0 1u uic
let out = v(vout)
let ends = vector(4)
let ends[0] = 4e-3
let ends[1] = 9e-3
let ends[2] = 18e-3
let ends[3] = 26e-3
let early = 10e-3
.endc
.include measure/regulation.inc
.end
