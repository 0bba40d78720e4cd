* Trim taps through the decoder

.param dwell = 40u
.csparam dwell = {dwell}

* drive the supplies
vsupply vin 0 {vdd}
vout vout 0 dc 1.2 ac 1

* feed the trim inputs through 1 kOhm
* The code counts up once every two states and trim_valid is high in the first of each pair, so all 32 input states are visited.
* The dc values set the operating point of the ac runs, which the control block alters to reach taps 0 and 15.
vtrim0 trim0_source 0 dc 0 pulse(0 {vdd} {2*dwell} 2n 2n {2*dwell-2n} {4*dwell})
vtrim1 trim1_source 0 dc 0 pulse(0 {vdd} {4*dwell} 2n 2n {4*dwell-2n} {8*dwell})
vtrim2 trim2_source 0 dc 0 pulse(0 {vdd} {8*dwell} 2n 2n {8*dwell-2n} {16*dwell})
vtrim3 trim3_source 0 dc 0 pulse(0 {vdd} {16*dwell} 2n 2n {16*dwell-2n} {32*dwell})
vvalid valid_source 0 dc {vdd} pulse({vdd} 0 {dwell} 2n 2n {dwell-2n} {2*dwell})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rvalid valid_source trim_valid 1k

* drive the divider from the decoder
xdec vin 0 trim0 trim1 trim2 trim3 trim_valid sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ldo_trimdec
xdiv vout 0 vfb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ldo_divider
cgate vfb 0 0.3p

* hold a copy with every switch off and vfb at 0.7 V
vout_copy vout_copy 0 1.2
xcopy vout_copy 0 vfb_copy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ldo_divider
vfb_copy vfb_copy 0 0.7

* Lower gmin so that leakage comes from the devices and not from the default 1 pS junction shunts, which also move the nominal tap by 0.1 mV.
.option gmin=1e-15
* Use gear, because trapezoidal ringing in the capacitor currents on the ideal sources hides the nA currents read here.
.option method=gear
.save v(vin) v(vout) v(vfb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) i(vsupply) i(vout) i(vfb_copy)

.control

* Find the operating point by a short transient from zero, because Newton on the poly string can run away.
optran 0 0 0 0.1u 200u 0

* step through the states
tran 0.1u 1.28m 0 0.2u
linearize v(vin) v(vout) v(vfb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) i(vsupply) i(vout)
let dt = time[1] - time[0]
let vhi = v(vin)[length(v(vin)) - 1]
set vhi_text = "$&vhi"

* check each state at its end
let ratio = vector(16)
let onehot_errors = 0
let valid_low_dev = 0
let settle = 0
let ileak_dec = 0
let s = 0
while s < 32
  let code = floor(s/2)
  let valid = 1 - (s - 2*code)
  let tap = 8
  if valid > 0.5
    if code > 7
      let tap = code - 8
    else
      let tap = code + 8
    end
  end
  let n = floor(((s + 1)*dwell - 0.1u)/dt)
  let n_early = floor(((s + 1)*dwell - 5.1u)/dt)
  let r = v(vfb)[n]/v(vout)[n]

  * count selects that are high, stuck between rails or wrong
  let k = 0
  let high = -1
  while k < 16
    let level = v(sel$&k)[n]
    if level > 0.9*vhi
      if high < 0
        let high = k
      else
        let onehot_errors = onehot_errors + 1
      end
    end
    if (level <= 0.9*vhi) and (level >= 0.1*vhi)
      let onehot_errors = onehot_errors + 1
    end
    let k = k + 1
  end
  if high <> tap
    let onehot_errors = onehot_errors + 1
  end

  * keep the ratio, settling and supply current
  if valid > 0.5
    let ratio[tap] = r
  else
    let dev = abs(0.7/r - 0.7/ratio[8])
    if dev > valid_low_dev
      let valid_low_dev = dev
    end
  end
  let drift = abs(v(vfb)[n] - v(vfb)[n_early])*1.2/0.7
  if drift > settle
    let settle = drift
  end
  let idec = abs(i(vsupply)[n])
  if idec > ileak_dec
    let ileak_dec = idec
  end

  let signed = code
  if code > 7
    let signed = code - 16
  end
  echo "state $&s: code $&signed, valid $&valid, expected tap $&tap, select high $&high, vfb/vout $&r"
  let s = s + 1
end

* refer the taps to 1.2 V at vfb = 0.7 V
let vout_tap = 0.7/ratio
let steps = vout_tap[1,15] - vout_tap[0,14]
let nominal_error_uv = 1e6*(vout_tap[8] - 1.2)
let step_min_mv = 1e3*vecmin(steps)
let step_max_mv = 1e3*vecmax(steps)
let span_low_mv = 1e3*(vout_tap[0] - vout_tap[8])
let span_high_mv = 1e3*(vout_tap[15] - vout_tap[8])
let valid_low_dev_uv = 1e6*valid_low_dev
let settle_uv = 1e6*settle
echo "nominal_error_uv = $&nominal_error_uv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "onehot_errors = $&onehot_errors"
echo "valid_low_dev_uv = $&valid_low_dev_uv"
echo "settle_uv = $&settle_uv"

* read the currents
let last = length(time) - 1
let idiv_na = -1e9*i(vout)[last]
let ileak_dec_na = 1e9*ileak_dec
echo "idiv_na = $&idiv_na"
echo "ileak_dec_na = $&ileak_dec_na"

* measure flatness at tap 8
op
let ileak_sw_pa = 1e12*abs(i(vfb_copy))
echo "ileak_sw_pa = $&ileak_sw_pa"
let r = v(vfb)/v(vout)
let vfb_op = v(vfb)
echo "operating point at tap 8: vfb $&vfb_op, vfb/vout $&r"
ac dec 20 1 100k
let gain = db(v(vfb)/v(vout))
let dev = vecmax(abs(gain - gain[0]))
echo "flatness at tap 8: $&dev dB"
set flat_text = "$&dev"

* measure flatness at tap 0 (code -8)
alter vtrim3 dc = $vhi_text
op
let r = v(vfb)/v(vout)
let vfb_op = v(vfb)
echo "operating point at tap 0: vfb $&vfb_op, vfb/vout $&r"
ac dec 20 1 100k
let gain = db(v(vfb)/v(vout))
let dev = vecmax(abs(gain - gain[0]))
echo "flatness at tap 0: $&dev dB"
if dev > $flat_text
  set flat_text = "$&dev"
end

* measure flatness at tap 15 (code +7)
alter vtrim3 dc = 0
alter vtrim2 dc = $vhi_text
alter vtrim1 dc = $vhi_text
alter vtrim0 dc = $vhi_text
op
let r = v(vfb)/v(vout)
let vfb_op = v(vfb)
echo "operating point at tap 15: vfb $&vfb_op, vfb/vout $&r"
ac dec 20 1 100k
let gain = db(v(vfb)/v(vout))
let dev = vecmax(abs(gain - gain[0]))
echo "flatness at tap 15: $&dev dB"
if dev > $flat_text
  set flat_text = "$&dev"
end
echo "flat_db = $flat_text"

.endc

.end
