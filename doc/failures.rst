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
  The follower load was put behind a regular-Vt header that is off when the follower is idle, but its gates
  were still pulled to vin, so vin reached the junction through the lvt devices around the header (junc 25 mV
  above vamp at ff_hot and 1 mA, loop bench). The gate pull-up now ties the gates to the header's drain, so
  every idle path of the follower leaks through the regular-Vt header. Each device on junc then carries a few
  pA (ff_hot, 10 uA, read from the device currents), and junc lies within 0.4 mV of vamp at 1 mA and within
  0.3 mV at 10 uA once the loop has settled (an 8 ms settling run in place of the loop bench's 3 ms, which
  leaves the junction still moving by 14 mV at 10 uA).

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

No-load current read while the output coasted
  The iq bench read the supply current at 10 ms of a run that started at no load. The start-up left the output
  about 6 mV above its no-load level with the pass off, so the output coasted down at the divider's rate
  (-0.11 to -0.14 mV/ms) and the figure, 0.471 uA at tt, left out the pass current. The bench now starts at
  10 uA, so the output settles from below, and takes the load away over 3 ms. The capacitor current in the read
  window is printed, and a project row fails a discharge of more than 25 nA (a coasting output discharges
  about 100 nA). The output may still be charging when it is read (58 nA at ss_cold), because the loop settles
  slowly at no load, and the pass then carries more than the divider current. The quiescent current is now 0.581 uA at tt, with 10.7 nA of charge into the capacitor (iq bench).

Detector margin with the largest capacitor
  A 1 mA step into 1.2 uF slews the output at most 0.83 mV/us, and a 2.5 pF coupling capacitor tripped the
  detector only above about 0.64 mV/us, so a threshold 30 % high left boost low. The coupling capacitor is now
  5 pF, which trips near 0.32 mV/us, a factor 2.6 below the slope of the full step. Ten mismatch samples with
  1.2 uF and 100 mOhm each gave one boost pulse, 5.6 to 7.0 us after the step, with 22.1 to 24.8 mV of
  undershoot (step_mismatch bench at tt), and a project row runs a 0.5 mA step, half the slope, at every corner.
  The detector bench's slow fall (0.2 mV/us) still does not trip it.


Detector share of the undershoot above half
  With the detector, the undershoot was 26.0 mV against 30.8 mV for the plain loop with boost held low (ratio
  0.84, step bench at tt), because the main pair's gm times Rc sets the dip and the boost pair moved only the
  junction. The stretch row detector_share asks for at most 0.5. Three attempts were made, each checked for one
  boost pulse a step and for the boosted margin.

  1. A boosted tail of 120 nA on the main pair (three times its idle gm). Ratio 0.543 at tt (16.7 against
     30.8 mV), 0.567 at ss_cold, 0.503 at ff_hot; boosted margin 55.0 degrees at tt, 52.9 at ss_cold and 60.3 at
     ff_hot.
  2. A boosted tail of 240 nA. Ratio 0.525 at tt (16.1 mV): the main pair no longer limits, because the
     follower's 80 nA pull-down slews the pass gate at about 0.1 V/us.
  3. Attempt 1 with the follower's pull-down doubled while boost lasts. Ratio 0.511 at tt (15.7 mV), 0.534 at
     ss_cold (14.0 against 26.2 mV) and 0.470 at ff_hot (17.6 against 37.5 mV), one pulse at each, boosted
     margin 54.1 degrees at ss_cold and 61.5 at ff_hot.

  Attempt 3 was kept. A mismatch sample then chattered with 1.2 uF (see "Boost chatter in one mismatch
  sample with 1.2 uF" below), and C1 went from 1 to 2 pF, which lets boost fade over about 180 us. With that
  and the drawn core, the ratio is 0.432 at tt, 0.437 at ss_cold and 0.429 at ff_hot (step bench, extracted
  core), and the stretch row is met. What remains is set by the detection delay and by the pull-down's slew.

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

Detector slowed by the drawn wiring
  The first drawn core put every net on a metal3 track in its row's channel and every net found in more than
  one channel on a metal4 trunk beside the block. The extracted core then tripped 23.4 to 24.0 us after the
  start of a 1.25 mV/us fall of vout (core_detect bench, all three corners) against 5.3 us on the schematic,
  because the FVF node c carried 51 fF and the threshold node d 39 fF of wiring, 17 fF of it from their
  parallel trunks, where the schematic estimated 1 fF each. Both nodes move on a few nA, so each fF costs about
  0.2 us. Keeping the detector in one row, with its inner nets on the tracks next to the devices and their
  trunks beside their own terminals, took c to 8.6 fF, d to 6.9 fF and detection to 8.2 us at tt, still above
  the 8 us budget. The inner nets now run on 0.3 um tracks next to their devices, and the drawn core trips in
  7.2 to 7.8 us (core_detect bench, 10 mOhm source, all three corners).

Boost chatter in one mismatch sample with 1.2 uF
  With the boosted main tail and follower pull-down, one of ten mismatch samples (sample 10, 1.2 uF with
  100 mOhm, tt) gave six boost pulses for one step. The boosted main pair held vfb at its own balance point,
  while the boost pair, with another offset, drove the junction away from it, so each release sagged the output
  and fired the detector again about every 170 us. Holding the follower's pull-down fixed still gave two pulses.
  C1 is now 2 pF, so boost fades over about 180 us and the loop follows the release. The ten samples then gave
  one pulse each, 11.8 to 13.6 mV of undershoot (extracted core, step_detector bench at tt), and the detector's
  share of the plain loop's undershoot fell to 0.44 at ss_cold and 0.43 at ff_hot.


Output leaves regulation at no load
  After the iq bench takes the load away, the output rises above its no-load level, and the loop does not hold
  it there. At 10 ms the pass still carries about 78 % of the divider current at tt (capacitor current
  -22 nA, iq bench), but a 16 ms run of the same bench coasts with the pass off (-97 nA at tt, -106 nA at
  ff_hot). While the output is high the amplifier output sits at the supply and the Rc-Cc junction charges
  towards it, so the loop answers late, the same wind-up that a downward trim code shows at the crossings.
  A 16 ms run with the internal nodes written out (iq bench at tt, schematic blocks and extracted core) shows
  the cause. While the load falls from 10 uA to zero over 3 ms, the pass gate must rise by about 0.35 V, and the
  amplifier moves the Rc-Cc junction only at its small-signal current (gm times the error into 45 pF). The
  output therefore runs 6.5 mV above its regulated level by the end of the ramp (1.2164 V against 1.2099 V),
  the amplifier keeps raising the gate until the pass is off, and the output can only come back at the
  divider's 0.1 mV/ms, which takes about 65 ms. A clamp on the amplifier output would not help, because the
  output is genuinely above its target. Only a larger minimum load or a path that sinks current from the
  output can shorten the return, and neither is built. The open item noload_windup in signoff/pending gives
  the figures.

Reference held at ground at fs, 0 C, 1.62 V
  At the crossing fs_cold_low the regulator did not start. The start-up bench settled at 471 mV, and the
  bandgap bench showed the core running (o at 699 mV) with vref at ground. The supply check was first
  thought to fail outright, because its NMOS threshold does not follow the PMOS mirror line (g at 0.269 V).
  A run with the check's nodes saved showed that it did pass, about 100 us after the ramp, with xdet
  carrying only 8 pA against the 1.4 nA pull-up. Releasing vref then loads o through rss, and o fell to
  about 0.43 V. The start-up sense read this as a core that had lost its current and fired the kick
  again. The kick reset the check through xoff and pulled g towards the threshold of xdet, which at fs 0 C
  lies only about 0.17 V under g, so vref was grounded again and the cycle repeated every 50 us. The same
  dip fires a partial kick at tt (p to 0.41 V), where the check has more margin and holds.

  A switch now holds p low once the check has passed, in series with an lvt device on the core node a, so
  the clamp needs a running core and cannot block the first kick if a good state is coupled in at power-up
  (a clamp on the check alone did exactly that at fs_cold_low, where h was coupled to 0.63 V during the 10 us
  ramp and the kick never ran). The series device first sat on vbn. The dip bench at ff_hot with 1 mA then
  showed the regulator pinned at 1.95 V from the end of the hold onwards, with vref kicked down by 166 mV
  and vbn by 20 mV at that moment, so the row read as met. With the device on a, or with either part of
  the change alone, the output sits at 1.203 V there. The mechanism was not found, and vbn, which the
  regulator shares, is now left alone. The start-up bench at fs_cold_low settles in 675 us with a peak of 0.007 %, and the
  bandgap bench there gives vref 702.8 mV.


No-load margin under 45 degrees at ff_hot on the extracted core
  With the core drawn, the loop's margin with only the divider as load fell to 41.6 degrees at ff_hot (48.1 at
  tt), because the no-load crossover (about 62 Hz) lies below the Rc-Cc zero, which rises with the resistors at
  their low corner. Two attempts were made, each with the loop bench at ff_hot on the extracted core.

  1. Cc from 45 to 55 pF (two more plates). 42.7 degrees at ff_hot, so the zero moved too little.
  2. Rc from 32 to 40 MOhm (each section 1262 um long). 45.8 degrees at ff_hot, 51.0 at tt and 57.0 at ss_cold.
     The mid-band gain rises with Rc, so the margins at 1 mA fall: 52.7 degrees at tt and 48.9 at ss_cold with
     boost low, 49.2 and 48.3 with boost held on. The step at ff_hot gave 13.2 mV of undershoot and one pulse.
     A whole signoff run then gave 11.3 mV of settled shift at ss_cold against the regulation row's 12 mV (6.7 mV
     with 32 MOhm). The output's fall after the 0.36 V supply step of the regulation bench fired the detector,
     and while boost faded over about 600 us the boost pair pulled the junction down from 1.10 to 0.92 V, so the
     output stood 11 mV high when it was read 1 ms after the step (regulation bench at ss_cold with the nodes
     written out). With 32 MOhm the same step does not fire the detector at ss_cold.

  Rc stays at 32 MOhm, because the second attempt brings a locked row to within 0.7 mV of its limit and fires the
  detector on a line step. The no-load margin at ff_hot stays missed with its figure in signoff/pending. A third
  attempt would have to keep the boost pair from moving the junction while boost fades, which is a change to the
  drawn core.


Kick repeating on a 1 ms ramp at fs, 0 C
  With the clamp in place, the bandgap bench's 1 ms ramp at fs_cold_low still gave no ready, as it had
  before. The first kick runs while the supply is near 1.2 V, where the 1 MOhm precharge leaves x about
  55 mV under its final level, so the core current falls into the range where the diodes of the core carry
  almost nothing and the amplifier sees no error. The sense then fired short, partial kicks (p to about
  1 V) every 30 us, each too weak to clamp x again, and the core never settled. The sense now has
  hysteresis, a second device four times as wide that joins it while p is low. A new kick therefore drives
  p to the supply, and the sense lets o fall further before it fires again. On the same ramp one full kick
  follows at 0.84 ms, and the core settles by 1.5 ms.

Core held at low current after a one-shot kick
  A first attempt made the kick a one-shot, with p held low while vbn showed core current. On a 10 ms
  ramp in the regulator at tt, the kick ended at 7 ms with the supply at 1.26 V, the core fell to about
  27 % of its current (o at 0.17 V), where the amplifier barely moves x, and the supply check passed in
  that state. The output settled 3.2 ms after the supply reached 1.62 V (ramp bench, against 1 ms), and
  at ss_cold ready never came. The kick must stay free to fire again until the check has passed, so the
  clamp is gated by the check, and the hysteresis above replaced the one-shot.

Output peak on the 100 ms ramp
  On a 100 ms supply ramp the output peaks 1.40 % above its final value at ff_hot (0.92 % at tt and 0.68 % at
  ss_cold, crossing ramp bench), against 1 %. The rise detector does not hold the timer at 0.02 V/ms, so the
  hold ends with the supply near 1.47 V. A run with the bandgap's nodes saved (the regulator at ff_hot with
  the drawn core) showed the core settled when vref was released (o within 0.1 % of its final value). The end
  of the hold, about 0.5 ms later, raised o by 1.2 % for about 200 us, while the mirror line sat only 0.23 V
  above ground and left the amplifier's cascode little headroom. vref followed to 0.8 % above its final value,
  and the output peaked at 1.24 %, from which it falls at only 12.6 mV/ms. The supply check was not the cause.

  1. xdet ten times as wide, which raises the check's trip on the mirror line by about 60 mV. vref was
     released and the hold ended 3.9 ms later, with the supply at 1.55 V, but the peak stayed at 1.27 % (same
     run), and the bandgap bench's line step grew from 1.2 to 4.6 mV at ff_hot. The change was taken back.

  The row stays open in signoff/pending.

Model undershoot high at tt and ss_cold
  With Rc at 40 MOhm the model bench gave 13.43 mV against 11.75 mV on the transistors at tt (14.3 %), 14.17
  against 11.59 mV at ss_cold (22.2 %, limit 20) and 13.07 against 13.12 mV at ff_hot (0.4 %). The overlay of
  both steps at tt showed the cause. Boost asserts about 7.4 us after the step in both, but the transistors' pass
  current then reached 0.79 mA within 0.6 us (vamp and vgate fell by 0.3 V) while the model's reached 0.05 mA. The
  rising boost couples into vbn, which rose by 24 mV and returned over about 2 us, so every tail and pull-down on
  vbn briefly ran at about twice its current. The tail's drop also pulled the pair's gates, so vref dipped by
  4.2 mV and was still 2.7 mV low 49 us later, and vfb fell with it. The model's blocks held vbn and vref with
  ideal sources, so it saw none of this.

  The model bench now runs a boost edge on the drawn core with the bandgap's own bias and reference, vfb following
  vref, and vamp, the junction and vgate held at rest. The currents into the held nodes beyond their static share
  of the boost level, and the reference's deviation, become tables in time from the edge, and the model adds them
  after each rising boost edge. The reference's slow return continues with the time constant of the table's
  tail. The figures after the change (``signoff sim signoff/ldo.toml model --corner tt``, likewise ss_cold and
  ff_hot) are below, with one boost pulse at each corner.

  ======== ================= ======================= =========
  Corner   Model undershoot  Transistor undershoot   Error
  ======== ================= ======================= =========
  tt       11.368 mV         11.753 mV               3.3 %
  ss_cold  12.126 mV         11.594 mV               4.6 %
  ff_hot   11.963 mV         13.122 mV               8.8 %
  ======== ================= ======================= =========

  The table covers only the rising edge. Boost falls over about 400 us, so its release couples little. The
  planted fault with the detector's inverter left out still gives no model boost pulse at tt.


False operating point after a coarser settling run
  To save time, the loop and PSRR benches once settled their operating point with a 3 ms optran at a 4 us step
  instead of 1 us. A test at tt gave the same margins within 0.02 degrees, but the clean-clone run after the
  bandgap's start-up change found no figure at tt: the DC solve that follows the optran ran away in the
  divider's poly resistors and settled with vfb at 156 V and the output at the supply (loop bench at tt, nodes
  printed after the op). The operating-point check refused it, so the phase margin rows had no value. The
  benches are back at a 1 us step, with which the same run gives 76.5 and 58.5 degrees at tt.

Divider ratio spread over its budget in one draw
  The project row divider_ratio_spread holds the sigma of the divider ratio over 30 mismatch samples to 0.0014
  (1 mV at the output). Three runs with different draw sequences gave 0.00106, 0.00118 and 0.00157 (the last in
  the clean-clone run after the bandgap gained devices, which shifts every later draw), so the divider's sigma
  lies near the budget and a 30-sample estimate can exceed it. The total spread row is met with 9.7 mV against
  15. Resistors of twice the width and length would halve the divider's share, but the graded tap segments
  and the loop margins would have to be checked again, and this is not done.

Trim search diverging in a few mismatch samples
  ``make mismatch`` gave no figure in 3 of its 30 trim samples: the trimmed runs started from an operating
  point at zero supply, and in these samples it ran away in the poly resistors (ngspice stopped with a value of
  6e225 out of range). The trim bench now starts every run from zero with uic, as the other benches do. The
  first three samples then gave 0.45 to 0.51 % (``signoff sim benches/mismatch.toml trim --samples 3``), and the
  trim bench at tt gives the same figures as before within 0.01 %.
