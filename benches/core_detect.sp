* Regulator core, detection time for a 1.25 mV/us fall of vout

.include ../ip/ldo_comp.spice
.include ../ip/ldo_pass.spice

* ramp the supply
vsupply vin 0 pwl(0 0 10u {vdd})

* stand in for the bandgap's bias outputs, reference and hold
ibn vin vbn 10n
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp vbp 0 10n
xdp vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vreference reference 0 pwl(0 0 10u 0.7)
rref reference vref 100k
rfb reference vfb 100k
vhold hold 0 pwl(0 0 60u 0 61u {vdd})
rhold hold ready 10k

* load the core with the compensation network and the pass device
xdut vin 0 vref vfb vbn vbp vamp vgate vout junc ready boost rise ldo_core
xcomp vamp junc vin 0 ldo_comp
xpass vin vgate vout ldo_pass

* drive the output: start-up, then a fall from 400 us
* The fall reaches 1.25 mV/us after a 1 us start whose slope rises linearly.
vreg reg 0 pwl(
+ 0 0 10u 0 80u 1.2
+ 400u 1.2 400.25u {1.2-0.039e-3} 400.5u {1.2-0.156e-3} 400.75u {1.2-0.352e-3}
+ 401u {1.2-0.625e-3} 420u {1.2-24.375e-3} 440u {1.2-24.375e-3} )
* Drive vout through the board's 10 mOhm ESR only. The open-loop core leaves the pass device on hard, and its
* milliamps across a 10 Ohm source took the vout slope down to a third of the ramp and let vout drift before it.
rreg reg vout 10m

.save v(vin) v(vout) v(boost)
.tran 0.1u 440u 0 0.1u

.control
run
let half = v(vin)[length(v(vin)) - 1] / 2

* check the rest state, then time the trip
meas tran boost_rest find v(boost) at=399u
meas tran tdet when v(boost)=$&half rise=1 td=400u
meas tran vpre find v(vout) at=399u
meas tran vdet find v(vout) at=$&tdet

let boost_rest_mv = boost_rest * 1e3
let detect_us = (tdet - 400u) * 1e6
let drop_mv = (vpre - vdet) * 1e3
echo "boost_rest_mv = $&boost_rest_mv"
echo "detect_us = $&detect_us"
echo "drop_mv = $&drop_mv"
.endc
.end
