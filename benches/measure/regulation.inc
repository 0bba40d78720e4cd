* Regulation measurements
* Reads the vector out and the ends of four 50 us windows, ends[0] to ends[3]: 1.62 V light, 1.62 V heavy,
* 1.98 V heavy and 1.98 V light.

.control
let states = vector(4)
foreach index 0 1 2 3
  let stop = ends[$index]
  let start = stop - 50e-6
  meas tran vstate avg out from=$&start to=$&stop
  let states[$index] = vstate
end
let shift_mv = (vecmax(states) - vecmin(states))*1e3
let load_mv = (states[0] - states[1])*1e3
let line_mv = (states[2] - states[1])*1e3
echo "shift_mv = $&shift_mv"
echo "load_mv = $&load_mv"
echo "line_mv = $&line_mv"
.endc
