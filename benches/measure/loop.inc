* Loop gain measurements
* Reads the complex vector gain (the loop gain, positive at DC), the flag opgood and the variable label.
* opgood must be a vector of the current plot, set once the operating point has been checked.

.control
if opgood
  let mag = db(gain)
  let phase = 180*cph(gain)/pi
  meas ac crossover_hz when mag=0 fall=1
  meas ac phase_c find phase when mag=0 fall=1
  let pm = 180 + phase_c
  let fc_khz = crossover_hz/1e3
  let dc_gain = mag[0]
  echo "pm{$label}_deg = $&pm"
  echo "crossover{$label}_khz = $&fc_khz"
  echo "dc_gain{$label}_db = $&dc_gain"
end
.endc
