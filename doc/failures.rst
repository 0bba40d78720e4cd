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
  With a small boost pair driving the amplifier output and the junction follower holding the junction to it,
  the step bench counted 13 to 52 boost pulses for one step. Each release moved the regulation point from the
  boost pair's offset to the main pair's at the idle loop's speed, and the charge that tail B injected through
  the boost pair's gates kicked vfb by 7 mV at each edge. The detector read both as a new step. The boost pair
  now drives the junction instead, so the main pair keeps the mid-band gain and the DC level at every moment,
  and tail B fades with the boost level. Cff was raised from 0.63 to 5 pF, which holds vfb against the gate
  charge. The step bench now counts one pulse.

Start-up hold shorter than the soft-start
  With ready at 350 us, the soft-start still drew about 80 uA of charging current when the hold ended, so the
  junction was left at the level for 90 uA and crept for milliseconds afterwards (startup bench, settle 1.4 ms
  at tt, 1.6 ms at ff_hot). The timer capacitor was raised to 12 pF, so the hold ends at 0.7 to 1.1 ms, after
  the charging current has fallen under 2 uA.

Operating point lost on the loop and psrr benches
  Newton iteration with gmin stepping ran the poly resistors' voltage coefficient away (values of 1e200) or
  settled the reference in a wrong state at ss_cold and ff_hot, so the operating point checks refused the run.
  Both benches now find the operating point by a 3 ms transient from power-up (ngspice's optran), and still
  check vref, vout and ready before taking a figure.

No-load output pinned at ss 1.62 V
  At no load the amplifier output must sit 0.2 V under vin at ss 0 C 1.62 V, where the W/L 1/4 mirror left
  its saturation and the loop lost its gain, so the output rose by 1.1 mV/ms (iq bench). The mirror is now
  W/L 1 at the same length, and the follower twice as wide, so the output settles (slope under 0.15 mV/ms).

Reference supply rejection
  The bandgap's mirror gates followed ground rather than vin above a few Hz, so vref over vin was -27 dB at
  100 Hz and -9 dB at 1 kHz (psrr bench), and a supply step from 1.62 to 1.98 V in 50 us kicked vref up by
  120 mV. The amplifier was rebuilt: its tail is a stack on the mirror line, the input pair's
  wells sit on the tail so that vin cannot reach the gates, and a cascode shields the output sink from the
  supply. The same step moves vref by 0.81 mV up and 0.78 mV back (bandgap block
  bench, ff_hot).

Limiter on the no-load margin
  With Rc at 25 MOhm the loop bench gave 43.5 to 47.4 degrees at no load (limit 45, 2 of 3 corners missed):
  the zero sat above the 40 to 50 Hz no-load crossover. Rc is now 32 MOhm, which gives 48.1 degrees at tt and
  49.2 at ff_hot (loop bench), with the 1 mA margin at 63 to 74 degrees.

Reference overshoot after a slow supply ramp
  Below about 1.5 V the bandgap mirror cannot reach its Vsg of 1.37 V, so the amplifier holds the mirror
  line on its floor and its compensation node winds up. When the supply catches up, the core current
  overshoots until that node has slewed back, and the output followed it (o at 0.78 V near vin 1.40 V on a
  100 ms ramp at tt, 0.712 V at ff_hot on a 10 ms ramp, bandgap alone). vref is now held at ground by a
  switch after rss until the mirror line has risen 0.15 V above its floor, and the soft-start begins
  only then, so the output follows the settled core from below.

Output above its final value once the hold ended during a ramp
  With the hold ending on the supply check and the timer alone, ready came while the supply still rose,
  and Cc to vin turned the rise into an amplifier offset. The ramp bench at ff_hot with a 10 ms ramp
  gave a peak of 1.07 % (0.62 % at tt). The timer count now restarts while the supply rises faster than
  about 0.1 V/ms, so the junction follower stays on until the supply is flat.

Late ready after a fast ramp
  The first rise detector subtracted a mirrored rise current from the timer charge. The diode's slow
  tail after a 10 us ramp took charge from the timer for another 1 to 1.5 ms, and the 40 times mirror
  built of wide fingers ran far above its ratio in weak inversion. The detector now compares the
  mirrored current with two units and resets the count outright, the mirror is 40 fingers of the
  diode's own width, and the coupling capacitor is 2 pF, so ready ends the count 0.44 to 0.78 ms after
  the ramp (bandgap block bench).

Timer capacitor lost in an edit
  With the 12 pF timer capacitor missing, the ramp node followed the supply through the charge stack,
  ready rose during a 10 us ramp, the kick was never enabled and the core stayed off. The capacitor is
  back. The ready delay row of the bandgap block bench catches this case.

Line figure taken too soon after the hold
  The bandgap bench stepped the supply at 1.5 ms, which now falls within 60 us of the end of the hold
  at ss_cold. The hold's end still moved vref by about 0.1 mV through the soft-start filter, so the line
  figure read 0.107 mV against 0.1. The line steps now start at 2.5 ms, and the figure is 0.003 mV.
