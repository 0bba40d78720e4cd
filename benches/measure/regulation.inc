* Regulation measurements
* Reads the vector out, the ends of four 50 us windows, ends[0] to ends[3] (1.62 V light, 1.62 V heavy, 1.98 V
* heavy and 1.98 V light), and early, the end of a window soon after the supply step.

.control
* check the windows against the run
let tend = time[length(time)-1]
let badwindows = 0
foreach index 0 1 2 3
  let stop = ends[$index]
  if stop gt tend
    let badwindows = badwindows + 1
  end
  if stop lt 1.05e-3
    let badwindows = badwindows + 1
  end
end
if early gt tend
  let badwindows = badwindows + 1
end

if badwindows gt 0
  echo "regulation: $&badwindows windows lie outside the run, so nothing is printed"
else
  * each state, and its drift since 1 ms before
  let states = vector(4)
  let drifts = vector(4)
  foreach index 0 1 2 3
    let stop = ends[$index]
    let start = stop - 50e-6
    meas tran vstate avg out from=$&start to=$&stop
    let states[$index] = vstate
    let stop = stop - 1e-3
    let start = stop - 50e-6
    meas tran vstate avg out from=$&start to=$&stop
    let drifts[$index] = states[$index] - vstate
  end
  let start = early - 50e-6
  meas tran vearly avg out from=$&start to=$&early
  let line_mv = (vearly - states[1])*1e3
  let drift_mv = vecmax(abs(drifts))*1e3
  echo "line_mv = $&line_mv"
  echo "drift_mv = $&drift_mv"

  * The settled figures are left out while any state still moves, so that an unsettled reading fails its row.
  if drift_mv gt 0.25
    echo "regulation: a state moved $&drift_mv mV in the 1 ms before its reading, so it has not settled"
  else
    let shift_mv = (vecmax(states) - vecmin(states))*1e3
    let load_mv = (states[0] - states[1])*1e3
    let line_settled_mv = (states[2] - states[1])*1e3
    echo "shift_mv = $&shift_mv"
    echo "load_mv = $&load_mv"
    echo "line_settled_mv = $&line_settled_mv"
  end
end
.endc
