Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named are the project's own benches at tt unless
stated otherwise.

Error amplifier gain lower than planned
  The lvt input pair showed a gds of about 5 nS at 30 nA whatever its length (L from 2 to 15 um), so the
  intrinsic gain stays near 180 and the plain amplifier reaches about 42 dB, not the 50 dB of the budget.
  Longer devices were tried and bought nothing in this model. The loop keeps the plain mirror-loaded pair,
  because a higher amplifier gain lowers the phase margin at no load, and the load regulation about the
  100 uA trim point stays within its 4 mV budget.

Compensation junction pulled by leakage at ff 70 C
  With an lvt load in the junction follower, the idle load leaked about 2 nA into the junction at ff, 70 C,
  which held the junction 35 to 47 mV away from the amplifier output and shifted the output by about 4 mV.
  The follower load now sits behind a regular-Vt header that is off when the follower is idle, and its gate is
  pulled to vin, so the leakage is a few pA.

Boosted mirror too small for the boosted tail
  With a pfet_01v8 mirror of W/L 1/4, the mirror could not carry the boosted tail, the mirror node fell to
  0.18 V and the boosted loop lost control (vout 1.6 V at no load in the loop bench with boost held on). The
  mirror is now lvt at W/L 1.

Boosted follower pull-down could not hold the pass off at light load
  A 15 uA boosted pull-down on vgate needed more gate drive than the amplifier has at light load, so with boost
  held on the output rose to 1.32 V at no load. A 2 uA boost still shifted the follower's Vgs by 0.1 V at
  release, and the output sagged enough to trip the detector again. The follower now runs at a fixed 80 nA and
  is not boosted.

Tail B on the main pair kicked vfb
  Switching tail B into the main input pair moved its tail node by 0.2 V, and the gate charge of the 100 um2
  pair pulled the 3 MOhm vfb node down by 70 mV (step bench). The loop read this as a deep undershoot, drove the
  pass fully on and the output rose by 30 mV. Tail B now runs a small second pair with a mirror of its own.

Boost chattering after release
  The step bench counted 13 to 52 boost pulses for one step. Each release moved the regulation point from the
  boosted pair's offset to the main pair's, the output moved by a few mV at the idle loop's speed, and the
  detector read that as a new step. Still open; see signoff/pending.
