* Load transient detector, step and slow drift

.param vhold = 1.2

* ramp the supply, sensed apart from the bias stand-ins
vsupply vdd 0 pwl(0 0 10u {vdd})
vsense vdd vin 0

* stand in for the bias outputs
ibn vdd vbn 10n
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp vbp 0 10n
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the output: start-up, step at 400 us, recovery, slow fall at 700 us
* The step falls at 1.25 mV/us after a 1 us start whose slope rises linearly.
vreg reg 0 pwl(
+ 0 0 10u 0 80u {vhold}
+ 400u {vhold} 400.25u {vhold-0.039e-3} 400.5u {vhold-0.156e-3} 400.75u {vhold-0.352e-3}
+ 401u {vhold-0.625e-3} 420u {vhold-24.375e-3}
+ 500u {vhold-24.375e-3} 520u {vhold}
+ 700u {vhold} 800u {vhold-20e-3} 850u {vhold-20e-3} 870u {vhold} )
rreg reg vout 10

xdut vin 0 vout vbn vbp boost rise ldo_detector
cboost boost 0 40f

.save v(vin) v(vout) v(boost) i(vsense) v(xdut.b) v(xdut.c) v(xdut.d) v(xdut.e)
.tran 0.1u 950u 0 0.1u

.control
run
let half = v(vin)[length(v(vin)) - 1] / 2

* check the rest state
meas tran vb_rest find v(xdut.b) at=390u
meas tran vc_rest find v(xdut.c) at=390u
meas tran vd_rest find v(xdut.d) at=390u
meas tran boost_rest find v(boost) at=390u
meas tran iq avg i(vsense) from=350u to=390u

* time the step and the release
meas tran tdet when v(boost)=$&half rise=1 td=400u
meas tran vpre find v(vout) at=399u
meas tran vdet find v(vout) at=$&tdet
meas tran tend when v(xdut.e)=$&half rise=1 td=$&tdet
meas tran trel when v(boost)=$&half fall=1 td=420u

let b_rest_mv = vb_rest * 1e3
let c_rest_mv = vc_rest * 1e3
let d_rest_mv = vd_rest * 1e3
let boost_rest_mv = boost_rest * 1e3
let iq_na = iq * 1e9
let detect_us = (tdet - 400u) * 1e6
let drop_mv = (vpre - vdet) * 1e3
let trip_end_us = (tend - 420u) * 1e6
let release_us = (trel - 420u) * 1e6

* count boost pulses after the hold, and detector trips from the slow fall on
let vb = v(boost)
let ve = v(xdut.e)
let n = length(time)
let pulses = 0
let false_trips = 0
let k = 1
while k < n
  if (vb[k] > half) & (vb[k-1] <= half) & (time[k] > 101u)
    let pulses = pulses + 1
  end
  if (ve[k] < half) & (ve[k-1] >= half) & (time[k] > 700u)
    let false_trips = false_trips + 1
  end
  let k = k + 1
end

echo "b_rest_mv = $&b_rest_mv"
echo "c_rest_mv = $&c_rest_mv"
echo "d_rest_mv = $&d_rest_mv"
echo "boost_rest_mv = $&boost_rest_mv"
echo "iq_na = $&iq_na"
echo "detect_us = $&detect_us"
echo "drop_mv = $&drop_mv"
echo "trip_end_us = $&trip_end_us"
echo "release_us = $&release_us"
echo "pulses = $&pulses"
echo "false_trips = $&false_trips"
.endc
.end
