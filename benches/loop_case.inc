* One case of the loop bench

.control
* Find the operating point by a 3 ms transient from power-up. Newton and gmin stepping on this circuit can run the
* poly resistors' voltage coefficient away, or settle the self-biased reference in its off state.
optran 0 0 0 1u 3m 0

* operating point, checked before any figure is taken
op
* An output coasting down after a start-up overshoot leaves the amplifier pinned near vin with the pass off, which
* no margin describes, so the amplifier output must sit at least 0.15 V under vin.
let opgood = abs(v(xdut.vref) - 0.7) lt 0.05 and abs(v(vout) - 1.2) lt 0.05 and v(xdut.ready) gt 0.9*v(vin) and v(xdut.vamp) lt v(vin) - 0.15
echo "op{$label} vref=$&v(xdut.vref) vout=$&v(vout) vamp=$&v(xdut.vamp) vgate=$&v(xdut.vgate) junc=$&v(xdut.junc)"
if opgood
  ac dec 20 0.01 10meg
  let gain = -v(vfbdiv)/v(vfbamp)
  let gain_db = db(gain)
  let phase_deg = 180*cph(gain)/pi
  wrdata loop{$label}.dat gain_db phase_deg
  let opgood = 1
end
.endc
.include measure/loop.inc
