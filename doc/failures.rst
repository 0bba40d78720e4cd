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
  output can shorten the return. The sink path that was built, and what it does to this case, is described
  under "Sink path for the return at no load".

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
  their low corner. Three attempts were made, each with the loop bench at ff_hot on the extracted core.

  1. Cc from 45 to 55 pF (two more plates). 42.7 degrees at ff_hot, so the zero moved too little.
  2. Rc from 32 to 40 MOhm (each section 1262 um long). 45.8 degrees at ff_hot, 51.0 at tt and 57.0 at ss_cold.
     The mid-band gain rises with Rc, so the margins at 1 mA fall: 52.7 degrees at tt and 48.9 at ss_cold with
     boost low, 49.2 and 48.3 with boost held on. The step at ff_hot gave 13.2 mV of undershoot and one pulse.
     A whole signoff run then gave 11.3 mV of settled shift at ss_cold against the regulation row's 12 mV (6.7 mV
     with 32 MOhm). The output's fall after the 0.36 V supply step of the regulation bench fired the detector,
     and while boost faded over about 600 us the boost pair pulled the junction down from 1.10 to 0.92 V, so the
     output stood 11 mV high when it was read 1 ms after the step (regulation bench at ss_cold with the nodes
     written out). With 32 MOhm the same step does not fire the detector at ss_cold.

  3. Rc 36 MOhm (each section 1136 um long) with Cc 60 pF (twelve plates). Below the zero the no-load crossover
     falls only as the square root of Cc while the zero falls in proportion, so Cc buys some of the margin
     without raising the mid-band gain as much as attempt 2. The loop bench gave 46.0 degrees at ff_hot and 59.2
     at ss_cold, with 50.1 degrees at ss_cold and 1 mA (47.9 with boost held on), and the iq bench's capacitor
     current at ff_hot rose to -16.1 nA, which meets noload_regulating. The regulation bench at ss_cold gave
     12.54 mV against 12, with the extracted core carrying the 5.2 pF coupling capacitor. The supply step again
     fired the detector, the boost pair pulled the junction from 1.14 to 0.97 V while boost faded, and the output
     stood 10.7 mV high 1 ms after the step (same bench with the junction written out).

  Rc stays at 32 MOhm and Cc at 45 pF, because attempts 2 and 3 fire the detector on a line step and attempt 3
  misses a locked row. The no-load margin at ff_hot stays missed with its figure in signoff/pending after three
  attempts. What remains is to keep the boost pair from moving the junction while boost fades, which is a change
  to the drawn core.


Reference drift at fs, 70 C
  At the crossings fs_cold_low and fs_hot_low the reference rose from 703.0 mV at 27 C to 717.8 mV at 70 C
  (bandgap bench, 14.6 mV of drift against 3.5, and vref 717.4 mV against 690 to 710 at fs_hot_low). A run
  with the amplifier's nodes printed (fs, 1.62 V) showed the core inputs 2.3 mV apart at 70 C against 0.3 mV at
  27 C, while both pair devices carried the same 24 nA. The pair's source follows the core's Vbe down with
  temperature (0.60 V at 70 C), but the load's diode held d at 0.52 V, so the pair device on d had only 81 mV
  across it and left saturation. The load is now two lvt devices of 6 by 20 um in series, three times the W/L
  of a sink stack at about the same gate area, which lowers d by about 60 mV to near x. The bandgap bench at
  the eleven crossings then gives vref 697.3 to 700.8 mV and 1.4 to 2.3 mV of drift (1.1 mV at most with the
  kit coefficient), and the core comes up in 144 us at tt, as before.

  A first version kept the four-device stack and made it three times as wide. It cut the drift as well, but
  its larger gate area slowed d after the start-up kick, and the core took 341 us to settle at tt. The
  regulator's start-up at ss_cold moved from 888 to 912 us with the kept version (startup bench, schematic
  blocks and extracted core, against 1000), because the reference there settles 1.8 mV lower.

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
  and the output peaked at 1.24 %, from which it falls at only 12.6 mV/ms. The check's trip was not the cause.

  1. xdet ten times as wide, which raises the check's trip on the mirror line by about 60 mV. vref was
     released and the hold ended 3.9 ms later, with the supply at 1.55 V, but the peak stayed at 1.27 % (same
     run), and the bandgap bench's line step grew from 1.2 to 4.6 mV at ff_hot. The change was taken back.
  2. The check's sense path cut as soon as the check passes, by a switch on nogood in series with xdet, so
     that only the kick re-arms the check. A run of the crossing ramp bench at ff_hot (100 ms) with the
     bandgap's nodes saved showed where the rise of o came from. At the trip, xdet still carries the 2 nA of
     the pull-up into the mirror line, about 4 % of the 48 nA master current. On the slow ramp g had moved
     only 7 mV past the trip when the hold ended, 0.35 ms after vref was released, and xdh then removed those
     2 nA at once (xdet from 1.1 nA to 8 pA within 0.1 ms, o 1.1 % high). With the change, vref peaks at
     701.3 mV against 707.7 mV, and the crossing ramp bench (100 ms) gives peaks of 0.988 % at ff_hot (1.393 %
     before, with the present divider), 0.767 % at tt and 0.628 % at ss_cold. The ramp rows at ff_hot give 360 us and 0.010 % (1 ms ramp) and 0 us and
     0.033 % (10 ms ramp), the startup bench settles in 693, 892 and 478 us with peaks under 0.02 % (tt,
     ss_cold, ff_hot), and the center bench at tt gives 1207.7 mV, so the change was kept.

     What remains at ff_hot is wind-up of the Rc-Cc junction. The hold ends while the output still rises
     behind the soft-start, so the follower leaves the junction at 0.85 V, the level of a fully driven pass,
     against 1.14 V once settled. The output then runs high until the amplifier has charged Cc through Rc,
     and only the 10 uA load brings it back. A run with the timer capacitor doubled (same bench, change not
     kept) gave 0.60 % without the switch.
  3. Attempt 2 with the timer capacitor raised from 12 to 15 pF (plates of 87 um), so that the hold ends further
     behind the soft-start (0.45 ms after vref's release at ff_hot on the 100 ms ramp, against 0.35 ms), with
     less of the wind-up above left. The bandgap bench gives a ready delay of 558, 686 and 810 us
     at ff_hot, tt and ss_cold (457, 561 and 663 us with 12 pF), against 450 to 950 us. The crossing ramp bench
     (100 ms) gives peaks of 0.709 % at ff_hot, 0.541 % at tt and 0.447 % at ss_cold. The ramp rows at ff_hot
     give 360 us and 0.017 % (1 ms ramp) and 0 us and 0.032 % (10 ms ramp), and the center bench at tt gives
     1207.7 mV. The startup bench settles in 692, 921 and 476 us (tt, ss_cold, ff_hot) with peaks under 0.05 %.
     At ss_cold this is 29 us more than with 12 pF, and the final output read at 3 ms is 2.1 mV higher. The
     step bench at ss_cold, where ready now comes 0.4 ms before the step, gives one pulse, 12.5 mV of
     undershoot and a detector share of 0.464. At the 11 crossings of the bandgap and startup benches
     (``signoff sim benches/crossings.toml bandgap startup``), the ready delay is 468 to 925 us, where 12 pF
     gave 384 to 431 us at three of them, and the start-up takes at most 879 us. The loop bench gives 41.63
     degrees at no load at ff_hot (41.58 with 12 pF) and 50.48 at ss_cold (51.49), where the later hold leaves
     the 3 ms settling run less time, and every margin at 10 uA and 1 mA within 0.15 degrees of its figure
     with 12 pF. The step bench at tt gives 12.41 mV of undershoot with one pulse, and the trim bench at tt
     0.458 %. The change was kept, and the row is met at its three corners.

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
  the clean-clone run after the bandgap gained devices, which shifts every later draw). The kit's models that the
  benches load give res_xhigh_po a mismatch coefficient of 4.64 % um, so 1007 um2 above the taps and 1463 um2
  below gave an expected ratio sigma of about 0.00136, nearly the whole budget. The spread bench at tt
  (``signoff sim signoff/ldo.toml spread --corner tt --samples 30``, the draw of the clean-clone run) gave 0.00157
  again before any change.

  Both attempts below make every resistor 1.41 um wide, the kit's next width after 0.69 um, and scale each
  length to keep its resistance, which gives 4397 um2 above the taps and 6383 um2 below them. The graded tap
  segments are scaled in the same way, and the operating points at taps 0, 8 and 15 stay within 1 uV of the old
  ones (taps bench at tt). The string's capacitance to substrate rises from about 0.25 to 1.2 pF.

  1. Wider resistors with Cff at 5 pF. In the spread bench at tt, 29 of the 30 samples gave a ratio sigma of
     0.00076, each with about half its old deviation. In sample 12 the Rc string of ldo_comp ran away 33 us into
     the start-up (its inner nodes at -43 MV, in the region where the poly model's resistance turns negative), and
     the output stayed at -237 mV, so the row read 0.00154 and spread_untrimmed 264 mV. The same sample settles
     with the old divider, so the runaway follows the time steps, not the divider. The loop bench gave 41.554
     degrees at no load at ff_hot against 41.573 before, because the string's capacitance takes some of the phase advance
     that Cff gives. The other margins stayed above 48 degrees at ff_hot and ss_cold, and the step bench at tt
     gave 12.67 mV of undershoot with one pulse. The change was carried into attempt 2.
  2. Attempt 1 with the Cff plates at 53 um instead of 50 um (5.7 pF), which returns that phase advance at the no-load
     crossover. The spread bench at tt gave a ratio sigma of 0.000752 over the 30 samples, with every sample
     settled. A second draw (the same bench with ``--seed 2``) gave 0.000714, again with every sample settled.
     The other figures are below, each against the same bench at the same corner before the change. Attempt 2
     was kept, and the row is met. The bandgap's later change in "Output peak on the 100 ms ramp" added a
     device, which shifts the draw, and the same bench then gave 0.000617.

  ====================================== ============== ============= ==============================
  Figure                                 Before         Attempt 2     Bench and corner
  ====================================== ============== ============= ==============================
  spread_untrimmed                       9.690 mV       9.705 mV      spread, tt, 30 samples
  reference_spread                       5.345 mV       5.345 mV      spread, tt, 30 samples
  amplifier_offset_spread                1.253 mV       1.255 mV      spread, tt, 30 samples
  untrimmed output                       1207.7 mV      1207.7 mV     center, tt
  trimmed error, worst point             0.455 %        0.455 %       trim, tt
  tap steps (mV)                         7.94 to 7.97   7.91 to 7.97  taps, tt
  flatness                               3.95 dB        3.51 dB       taps, tt
  margin at 10 uA and 1 mA (deg)         71.2 and 68.2  71.2 and 66.5 loop, ff_hot
  boost margin at 10 uA and 1 mA (deg)   66.0 and 54.5  66.0 and 53.6 loop, ff_hot
  no-load margin (deg)                   41.573         41.576        loop, ff_hot
  margin at 10 uA and 1 mA (deg)         80.0 and 52.6  80.3 and 51.5 loop, ss_cold
  boost margin at 10 uA and 1 mA (deg)   69.8 and 47.9  69.8 and 47.5 loop, ss_cold
  no-load margin (deg)                   51.60          51.49         loop, ss_cold
  undershoot, boost pulses               12.34 mV, 1    12.70 mV, 1   step, tt
  detector share                         0.436          0.450         step, tt
  start-up settling                      688.9 us       689.6 us      startup, tt
  start-up peak                          0.0186 %       0.0189 %      startup, tt
  ====================================== ============== ============= ==============================

  The tap steps are read at the end of the taps bench's 40 us dwell, and the string now settles more slowly there
  (7.82 to 7.98 mV at tt, ss_cold and ff_hot). The no-load margin at ss_cold moved by +0.26 degrees in attempt 1
  and by -0.11 in attempt 2, more than the divider's own phase at 75 Hz can explain, so it also carries how far the
  loop bench's 3 ms settling run has gone. The Rc runaway of attempt 1 can return in any run whose time steps
  change.

Trim search diverging in a few mismatch samples
  ``make mismatch`` gave no figure in 3 of its 30 trim samples: the trimmed runs started from an operating
  point at zero supply, and in these samples it ran away in the poly resistors (ngspice stopped with a value of
  6e225 out of range). The trim bench now starts every run from zero with uic, as the other benches do. The
  first three samples then gave 0.45 to 0.51 % (``signoff sim benches/mismatch.toml trim --samples 3``), and the
  trim bench at tt gives the same figures as before within 0.01 %.

Detector margin at ff_hot on the extracted core
  Project row detector_margin_pulses runs a 10 uA to 0.5 mA step into 1.2 uF with 100 mOhm, half the slope of the
  full step. With a 5 pF coupling capacitor the extracted core gave no boost pulse at ff_hot (25.3 mV of
  undershoot), and one pulse 14.6 us after the step at tt and 13.9 us at ss_cold (step_detector bench). The trip
  slope Ib/2Ccap follows the FVF bias, which the bandgap sets at 2.76 nA at ss_cold, 3.26 nA at tt and 3.88 nA at
  ff_hot (the FVF load's current, read through a 0 V source in a copy of the same bench). At ff_hot the half step
  falls at 0.41 mV/us against a trip near 0.39 mV/us, and node d rose to only 0.28 V.

  The regulation bench bounds the capacitor from above. When its supply step (1.62 to 1.98 V in 50 us) ends, the
  output falls by about 5 mV at up to 0.27 mV/us for about 15 us. At ss_cold, with the lowest bias, this dip took d
  to 0.38 V with 5 pF, where the inverter switches near 0.43 V. Measured against its own trip slope, the dip at
  ss_cold is about as large as the half step at ff_hot, so a larger Ccap or a lower bias fires on both, and the
  capacitor can only be placed in the narrow range between them. Two attempts were made, each drawn in the core.

  1. Ccap 6.3 pF (56 by 56 um). The half step gave one pulse at every corner, 15.0 us after the step at ff_hot with
     11.6 mV of undershoot, and 13.0 us at tt and ss_cold (step_detector bench, extracted core). The core
     configuration passed with detection in 6.8 to 7.4 us. The regulation bench at ss_cold fired boost on the supply
     step (boost to 2.02 V) and gave 11.9 mV of line shift against the 12 mV limit, where 5 pF gave 0.4 mV. This
     attempt was taken back. Runs on the extracted netlist with only the capacitor edited fired on the same supply
     step with 5.4 pF (11.6 mV), so the capacitor must lie between 5.0 and 5.4 pF. The same kind of run with 6.3 pF
     and a regular-Vt device in place of the inverter's lvt input still fired on the supply step and slowed
     core_detect to 8.0 us at ff_hot.
  2. Ccap 5.2 pF (51 by 51 um). The half step gives one pulse at every corner: 20.9 us after the step at ff_hot with
     11.8 mV of undershoot, 14.0 us at tt (9.9 mV) and 13.5 us at ss_cold (8.6 mV). A 0.45 mA step at ff_hot still
     gives no pulse (24.3 mV). The regulation bench does not fire boost on the supply step (node d reaches 0.40 V at
     ss_cold, boost stays under 0.3 mV, both read in a copy of the bench's deck) and gives 6.7 mV of shift at
     ss_cold (6.0 mV with 5 pF) and 5.1 mV at ff_hot. The step bench gives one pulse with 12.3, 11.5 and 14.0 mV of
     undershoot at tt, ss_cold and ff_hot, a detector share of 0.435, 0.437 and 0.425, and boost under 0.02 mV
     before the step. The ten mismatch samples with 1.2 uF and 100 mOhm at tt give one pulse each with 11.5 to
     13.6 mV. The iq bench at tt gives 0.548 uA and boost at 0.007 mV, as with 5 pF. core_detect gives 7.0, 7.0 and
     7.4 us at tt, ss_cold and ff_hot, and the model bench at tt gives 11.3 % of undershoot error with one boost
     pulse. The detector block bench still gives no trip on its 0.2 mV/us fall at any corner. The supply dip to
     1.2 V with 1 mA at ff_hot (dip bench of the crossing configuration) now recovers in 825 us against 717 us with
     5 pF, because boost fires again during the recovery and releases about 80 us later. That row was already missed
     and stays in signoff/pending. This attempt is kept.

  The row is met, but the margin is thin on both sides. The half step at ff_hot trips late, a step 10 % smaller does
  not trip, and d stays only about 30 mV under the inverter's switching level on the supply step at ss_cold. A wider
  range needs a detector bias that varies less over the corners than the bandgap's, or a smaller output dip after a
  supply step. Neither is part of this change.


Sink path for the return at no load
  A new block, ldo_sink, gives the regulator a path that pulls current from the output while the pass is
  nearly off. One pass finger (pfet_01v8, w=10, l=0.35, gate on vgate, source on vin) is compared with about
  1 nA from vbn. While the pass carries more than 23 nA at tt (17 nA at ss_cold, 30 nA at ff_hot), the finger
  holds its drain near vin and the sink is off. Below that, an inverter turns on two long nfet_01v8 devices in
  series, which pull 3.5 uA from the output (2.7 uA at ss_cold, 4.1 uA at ff_hot). At rest the cell draws only
  its 1 nA bias. The thresholds come from a DC sweep of the cell and the pass with vbn set by 48 nA (40 nA at
  ss_cold, 57 nA at ff_hot) into five bias units, and the iq bench deck holds the pass at the same levels.

  The sink does not simply discharge the output. When it pulls the output down, the amplifier's error falls with
  it and the amplifier output drops at once through Rc, so the gate falls and the pass rises above the threshold
  again. The sink therefore conducts in bursts that hold the pass at its threshold, while the Rc-Cc junction
  closes on the amplifier output with the time constant Rc times Cc (about 1.4 ms), and the output comes back to
  the amplifier's balance at that rate. Note that this balance lies 3 to 4 mV above the output at 10 uA, because
  the amplifier's gain is finite and the gate moves by about 0.26 V between 10 uA and no load, so only 2 to 3 mV of
  the 6.5 mV is an excursion.

  The iq bench reads at 9.5 to 10 ms, before the pass falls to the threshold at every corner. At ff_hot the pass
  falls through the divider current at 9 ms and still carries 59 nA at 10 ms, so in the read window the output is
  leaving regulation through the loop's own lag and is not yet coasting with the pass off. A sink keyed on the
  pass current can act earlier only by conducting at rest, and noload_regulating stays at -48.8 nA at ff_hot.
  Three attempts were made.

  1. A threshold of 51 nA at tt and 70 nA at ff_hot (one bias device of w=0.42, l=10). At ff_hot the pass falls
     through 70 nA at 9.9 ms, inside the read window, so the iq bench gave -831.8 nA of capacitor current and a
     slope of -1.04 mV/ms, which also misses noload_settled. The downward trim crossing at tt gave 7243 us of
     settling and a 15.1 mV dip. Taken back.
  2. A fixed minimum load instead of the sink, as an ideal current from the output in the iq bench deck at
     ff_hot (run outside signoff, with the bench's own stimulus and measurement). 100 nA gave -131.8 nA in the
     read window and 200 nA gave -211.1 nA, against -48.8 nA without it, because the pass falls further below
     its load while the loop lags and the output discharges faster. The load would also add its own current to
     the quiescent current. Not built.
  3. A threshold of 23 nA at tt and 30 nA at ff_hot (two bias devices of w=0.42, l=13 in series). A threshold of
     41 nA at tt and 55 nA at ff_hot also left the iq figures unchanged, but acted only 0.2 ms after the read
     window at ff_hot, so the threshold was halved. Kept, with the figures below (extracted core, other blocks
     schematic).

  ======================================== ============ ============ ============ =======
  Figure (bench)                           tt           ss_cold      ff_hot       Unit
  ======================================== ============ ============ ============ =======
  quiescent current (iq)                   0.5496       0.5143       0.6276       uA
  capacitor current in the window (iq)     -22.0        +20.2        -48.8        nA
  output at no load (iq)                   1216.4       1219.7       1214.0       mV
  slope at no load (iq)                    -0.028       +0.026       -0.062       mV/ms
  highest boost level at no load (iq)      0.0073       0.0059       0.0109       mV
  phase margin, 10 uA and 1 mA (loop)      76.5, 58.4   80.3, 52.5   71.0, 68.1   deg
  boosted margin, 10 uA and 1 mA (loop)    67.5, 49.9   69.8, 47.9   66.0, 54.4   deg
  no-load margin (loop)                    45.6         51.7         41.6         deg
  undershoot and overshoot (step)          12.3, 23.3   11.5, 17.1   14.2, 34.9   mV
  boost pulses (step)                      1            1            1
  start-up settling and peak (startup)     689, 0.014   896, 0.017   475, 0.011   us, %
  ======================================== ============ ============ ============ =======

  The ramp bench at ff_hot settles in 358 us with a 0.010 % peak on the 1 ms ramp and in 0 us with a 0.058 % peak
  on the 10 ms ramp. The regulation bench gives a settled shift of 6.16 mV at ss_cold and 4.98 mV at ff_hot, the
  psrr bench 69.6 dB at ff_hot, the center bench 1207.7 mV at tt, and the trim bench a worst error of 0.455 % at
  tt. Where the datasheet gives the same figure from its run without the sink (clean-clone run of commit
  cedf92f), the two agree within about 1 %. The quiescent current at tt is 0.9 nA above the datasheet's
  0.5487 uA. The no-load margin is unchanged, because the sink is off at the no-load operating point. The model
  bench at tt gives 10.86 mV for the model and 12.30 mV for the transistors (11.6 %), with one boost pulse. The
  pass carries at least 10 uA throughout the model's step, so the sink does not act there.

  30 ms runs of the iq bench deck were made outside signoff, with the pass and sink currents written out. The
  output reaches the amplifier's balance at about 18 ms at tt and 16 ms at ff_hot, against about 23 and 19 ms
  without the sink. The pass is then near its threshold rather than off, so the loop turns it back on sooner. At
  30 ms the capacitor current is -36.7 nA at tt and -33.7 nA at ff_hot, against -96.9 and -92.9 nA without the
  sink, and the output lies within 0.4 mV of the balance.

  The downward trim crossing (trimvalid bench of the crossings, code 1000 raised at 2 ms) gave the figures below,
  with the circuit without the sink run from the same bench. The sink speeds the fall, but the dip below the new
  level comes from the junction's wind-up during the fall, which the sink does not remove, so trim_down_settle and
  trim_down_overshoot stay open.

  ========= ==================== ==================== ====================
  Corner    Fall (mV/ms)         Settling (us)        Dip (mV)
  ========= ==================== ==================== ====================
  tt        17.1 (12.6 without)  7272 (8726 without)  15.0 (15.5 without)
  ss_cold   16.0 (12.6 without)  8179 (9281 without)  14.8 (15.5 without)
  ff_hot    17.8 (12.6 without)  6607 (8113 without)  14.1 (14.4 without)
  ========= ==================== ==================== ====================

  At ss_cold the output before the edge stood 2.2 mV higher with the sink (1218.1 against 1215.9 mV), because the
  end of the start-up hold kicked the Rc-Cc junction down by 45 mV in that run. The same deck with a maximum time
  step of 0.9 us instead of 1 us shows no kick with the sink and the same output at 2 ms as without it, so the
  kick at the ready edge depends on the time step and not on the sink.

Output after a supply dip
  A dip of the supply from 1.8 V to 1.2 V for 100 us with 10 us edges took the output to 934 mV at tt with
  1 mA, and the output came back within 2 % only 359 us after the supply returned (dip bench of the crossing
  configuration, schematic blocks). A run at tt with the internal nodes written out showed the cause. Below
  about 1.45 V the mirror line sits on its floor, the core output o falls to 0.34 V and vref follows it
  through rss to 0.41 V. The loop then turns the pass off, and the output falls at the full load current.
  When the supply returns, Cc lifts the junction to 1.79 V, and the output waits for vref to come back
  through the soft-start. With vref held at 0.7 V by a source in a copy of the deck, the output recovers in
  1.2 us. Its lowest point is then 1116 mV, because the pass carries only 0.21 mA at tt with its gate at
  ground, 1.2 V of supply and 24 mV across it (0.15 mA at ss_cold, 0.27 mA at ff_hot, DC runs of the pass
  alone). No change to the reference can meet dip_lowest at 1 mA.

  The same runs showed that o, once cut off from Css, overshoots to 0.77 V at tt and 0.86 V at ff_hot about
  100 us after the supply returns, and settles only 300 to 450 us later. vref must therefore be held well
  past the moment the mirror line leaves its floor. Two attempts were made, each checked with the dip bench
  at 10 uA and 1 mA.

  1. A switch in series with rss, opened once ready while the supply check's detector saw the mirror line on
     its floor or while the timer's rise detector saw the supply rising. The dip bench at tt with 1 mA gave
     135 us and 1112 mV, with vref down to 635 mV. The rise detector does not fire after a dip, because the
     falling edge drives its diode node below ground, so the switch closed as soon as g left its floor, with
     o at 0.38 V. The change was taken back.
  2. The switch opens on the floor as before and closes 400 to 500 us after the mirror line has left it. The
     delay node has 1.6 pF and a 2 nA pull-up, and it is held at vin until ready. The switch sits between o
     and rss with its well on the held side. A first sizing with 0.8 pF
     and the switch's well on the rss side gave 551 us at ff_hot, because o at 0.28 V forward-biased the
     well and vref sank by 7 mV in the dip, and the switch closed while o still undershot. A separate
     detector device on g then moved vref on the bandgap bench's line step by 1.49 mV at tt against 1.07 mV
     before, through its gate charge on vbn, so the check's own detector xdet now reaches the freeze
     through a switch once ready. This attempt is kept, with the figures below.

  ======== ======= =============== ============= ===========
  Corner   Load    Lowest output   Recovery      Lowest vref
  ======== ======= =============== ============= ===========
  tt       10 uA   1200.9 mV       0 us          686.7 mV
  tt       1 mA    1117.7 mV       1.2 us        685.5 mV
  ss_cold  10 uA   1201.8 mV       0 us          688.8 mV
  ss_cold  1 mA    1107.5 mV       5.6 us        687.1 mV
  ff_hot   10 uA   1200.5 mV       0 us          686.6 mV
  ff_hot   1 mA    1120.7 mV       537.9 us      684.5 mV
  ======== ======= =============== ============= ===========

  At ff_hot with 1 mA the output rises to about 1.226 V while boost fades, 2.4 % above its level before the dip,
  and it returns only at the rate that Rc lets the junction recover. vref is then within 1 mV of its level,
  and with vref held by a source the same run gives 594 us. A run with the error amplifier's currents
  written out showed the cause. As boost falls through about 1.3 V, xm10 pulls d6 to vin and turns the boost
  pair's load xm9 off, while xm7 on tail B still sinks 230 nA from the junction. The junction falls from
  1.14 to 0.80 V, about 0.35 V under vamp, and the output stands high until Rc has charged it back. That
  part lies in the error amplifier and is not changed here, so dip_recovery stays missed at ff_hot.

  The other checks were run with the kept version, on the extracted core wherever signoff/ldo.toml simulates
  it. The startup bench gives 681, 919 and 478 us at tt, ss_cold and ff_hot (691, 916 and 474 us before) with
  peaks under 0.02 %, and 691 us at fs_cold_low (690 us before). The 1 ms and 10 ms ramps at ss_cold and
  ff_hot settle in at most 745 us with peaks under 0.06 %. The bandgap bench gives vref 697.5 to 701.4 mV,
  idle currents of 324.5, 290.1 and 380.2 nA, line steps of 1.11 to 1.25 mV (1.05 to 1.13 mV before) and
  ready delays of 460 to 665 us. The bgloop bench gives 58.8 to 60.0 degrees and 60.2 dB of rejection to
  100 Hz at ss_cold. The center bench gives 1204.3 mV at tt, the regulation bench 6.2 mV at ss_cold and
  5.0 mV at ff_hot, the psrr bench 77.6 dB at ss_cold, and the iq bench 0.547 uA at tt. The planted fault
  bandgap_startup_stuck still applies and fails center_untrimmed with 1795 mV at tt.

Start-up bench on a false operating point
  With the kept dip change, the startup bench at tt settled at 1.80 V and still reported its rows as met. Its
  operating point at zero supply had run away in the divider's poly resistors, with divider nodes at 2.5 to
  11.6 V, and the run started with vfb at -0.71 V, where it stayed. The bench now starts from zero with uic,
  as the bandgap benches do. The figures above are from that version of the bench, on both circuits.

Taps bench on a false operating point
  After the divider's resistors were widened, the crossing run of the taps bench at ff_hot_passives_high gave tap
  steps of -4042 and +4317 mV and 27.5 dB of flatness. Its operating point, found by Newton at the full supply,
  had run away in the poly string. The bench now finds it by a 200 us transient from zero (optran), as the loop
  and supply-rejection benches do, and the same corner gives steps of 7.82 to 7.96 mV (taps bench, tt and
  ff_hot_passives_high, same figures as before at tt).

Floating node in the sink's stack
  The clean-clone CI run after the sink was added took 1840 s, over the 30-minute budget. One ramp run, ff_hot
  with a 1 ms supply ramp, took 592 to 789 s against 43 s before. The same run with the sink's instance taken
  out of ip/ldo.spice took 24 s, and with the earlier bandgap it stayed as slow (700 s), so the sink was
  the cause. The run with the sink's nodes saved showed the sink off (its output
  current in fA) and the node between its two series devices moving by microvolts from step to step while
  the output rose: with both gates on the inverter's output near ground, that node was held by leakage alone,
  and the time step fell to about a nanosecond from 0.58 ms onwards. The lower device's gate now sits on vin,
  so it is always on and holds the node at vss while the upper device is off; with the gate of the upper at
  vin the pair carries the same current as before. The ramp bench at ff_hot now runs both ramps in 27 s and
  gives the same figures (382.4 us and 0.036 % at most), and the iq bench at ff_hot gives the same figures as
  before (0.625 uA, -48.4 nA, 1207.8 mV).

Boost pair drawn unmatched
  The boost pair (xm6 and xm7 of ldo_erramp) was drawn as two two-finger devices side by side at the start of a
  row of unlike devices, with no dummies, so an edge or a gradient along the row would add to the pair's offset.
  That offset shifts the output while boost is held and drives the junction as boost fades, which fired the
  detector again in an earlier mismatch sample. Each device is now two 5 um units placed as xm6, xm7, xm7, xm6
  between two dummies of the same size. The layout keeps zero DRC errors and its LVS match, and the core trips
  in 6.99 to 7.42 us (core_detect bench, all three corners, 6.99 to 7.41 us before). Ten mismatch samples at
  each of tt, ss_cold and ff_hot give one boost pulse each (datasheet, mismatch section).

Release overshoot made larger by the detector
  The detector acted on a falling output only, and its boosted main tail and boosted follower pull-down were
  short switches on boost. As boost faded through about 0.4 V under a held 1 mA load they turned off within
  about 40 us, so the output rose 13 mV while the load was still drawn, and the release overshoot was 2.6 to 2.8
  times the plain loop's (23.7 mV against 9.2 mV at tt, 35.4 against 12.7 mV at ff_hot, step bench). A 1.62 to
  1.98 V supply step at 1 mA moved the output by 22.6 to 32.4 mV. Four changes were made to the drawn core.

  1. The boosted main tail is now a fortieth of a leg current set by two long devices on boost, taken through
     a PMOS and an NMOS mirror, so it follows the boost level over most of its swing instead of switching.
  2. The boosted follower pull-down was removed. Any pull-down on the pass gate that ends with boost moves the
     follower's gate-source voltage by the logarithm of its current ratio, and that shift arrives near the end
     of the fade however the device is sized, which is what raised the output under load.
  3. The detector has a second comparator on the FVF node c, a one-unit device against two units of load, which
     trips once the coupled current exceeds the FVF current, that is, on a rising output. Its output rise drives
     a second long leg into the same mirror and tail B through its own long pair. A single two-unit-wide load
     stack carried little more than one unit, so rise stayed asserted; two one-unit stacks in parallel and a
     cascode (mn6c, a replica of mn1) that holds the comparator's drain at the level of b fixed it.
  4. The switch that held the boost pair's load off while boost was low (xm10) was removed. It would have held
     that load off during a rise pulse, when tail B runs with boost low, so the pair could not lift the
     junction.

Detector share above half after the boost paths were made to fade
  With the changes above, the step bench at tt gave 14.89 mV of undershoot against the plain loop's 29.10 mV,
  a ratio of 0.512 against the stretch row's 0.5, because the boosted main tail from the L 20 leg added only
  about a third to the pair's gm. The probe run of the step (FVF and amplifier nodes written out) showed
  boost asserted at 7.5 us, after which vamp fell 0.24 V within 1 us and then followed the error at the pair's
  gm times Rc. Attempts, each with the step bench at tt on the extracted core:

  1. Tail B doubled (xm11 and xm22 at w=2). Ratio 0.509, so moving the junction faster gains little.
  2. The boost leg at L 10 (xm23 and xm24), which doubles the boosted main tail. Ratio 0.428, undershoot
     12.47 mV. The loop with boost held on kept 47.6 degrees at tt and 1 mA (crossover 38 kHz against 32), and
     46.0 degrees at ss_cold.
  3. Attempt 2 with tail B on rise at w=1 instead of w=4 (xm30 and xm31), because the loop with rise held on
     had 43.6 degrees at ss_cold and 1 mA. It now has 45.7 degrees there, and the step bench at tt gives a
     ratio of 0.428 and a release overshoot of 7.93 mV against the plain loop's 9.27 mV. This is kept.

Release overshoot above the plain loop's at ss_cold
  With the kept circuit the step bench gives a release overshoot of 7.93 mV against the plain loop's 9.27 mV at
  tt and 8.62 against 12.79 mV at ff_hot, but 8.57 against 7.29 mV at ss_cold (ratio 1.18 against the
  release_share row's 1). Both are read from the level before the step. At ss_cold the plain loop has not
  recovered when the load is released 1 ms after the step (1192.0 mV against 1209.5 mV before the step), so it
  rises 24.8 mV from its level at the release, while the regulator with the detector is back at 1204.0 mV and
  rises 14.1 mV. A probe run of the release at ss_cold (output, rise, vamp, vgate and the FVF nodes written out)
  showed rise asserted 9 us after the release, and the main tail's step on rise kicking vfb through the pair's
  gate charge, so vgate first fell by 40 mV before it rose. Attempts, each with the step bench at ss_cold on
  the extracted core:

  1. Tail B on rise at w=2. Ratio 0.999 (7.19 against 7.20 mV), but the loop with rise held on had 44.97 degrees
     at ss_cold and 1 mA against 45, because tail B raises the Rc-Cc zero.
  2. The rise leg at L 10, as the boost leg. Ratio 0.86 with tail B on rise at w=1 and 1.04 at w=2, but each
     gave a second boost pulse, because the faster return after the release tripped the falling comparator.
  3. The rise comparator's load at one and a half units (a second stack of eight devices in place of four), so
     rise trips at half the FVF current. Ratio 1.16 (8.37 against 7.24 mV), one pulse, and rise asserted
     earlier without a smaller peak.

  None of the three was kept. The row stays open in signoff/pending with the figure of the kept circuit.

Start-up margin at ss_cold
  On the committed circuit the startup bench settled at 949.3 us at ss_cold against the locked 1000 us (705.1 us
  at tt, 493.1 us at ff_hot). The soft-start switch, a PMOS on ss, runs in weak inversion while ss is under
  about 0.45 V, and at ss_cold vref rose at under 2 mV/us for the first 250 us after its release. Three changes
  were tried on the startup bench.

  1. An NMOS beside the soft-start switch, with its gate on the supply check's good net, passes the low end of
     the ramp. The bench gave 858.3 us at ss_cold, 684.1 us at tt and 490.7 us at ff_hot. Kept, but short of the
     800 us that leaves 20 % margin.
  2. Css from 4.2 to 3.0 pF brings the soft-start time constant from 104 to 74 us against r0 plus rss. The bench
     gave 704.2 us at ss_cold, 540.6 us at tt and 398.1 us at ff_hot, with peaks of 0.037 % at most. The ramp
     bench gave 505.1 us at most (ss_cold, 1 ms) and peaks of 0.061 % at most for the 1 ms and 10 ms ramps.
     Kept. The loop bench's no-load case fell from 45.2 to 43.5 degrees at tt (41.4 at ff_hot), because it
     reads its operating point 3 ms into a start-up that has not settled at no load, and the faster soft-start
     leaves that point further from the balance. With the operating point taken 20 ms into the start-up, the
     no-load margin at tt is 68.3 degrees with 3.0 pF and 67.4 degrees with 4.2 pF. Through a supply dip, Css
     now holds vref at 679.7 mV at its lowest at ff_hot (683.7 mV with 4.2 pF), and the output's lowest points
     are unchanged (1194.6 and 1113.8 mV at 10 uA and 1 mA, against 1193.2 and 1114.1 mV, dip bench).
  3. Css of 3.5 pF gave 780.2 us at ss_cold and 603.5 us at tt, and 44.1 degrees in the no-load case at tt. Not
     kept, because it leaves the settling only 2 % inside the 20 % margin and still misses 45 degrees there.

Slow ramps on a coarse time step
  With a 200 us maximum step on a 100 ms supply ramp at ss_cold (ramps bench, Css still 4.2 pF), the output ended
  at 155.9 mV with vref at 701.4 mV and ready high, against 1209.2 mV with a 5 us step. At 79.68 ms, with vin at
  1.29 V, the nine inner nodes of the Rc string moved in one step to between 0.77 and 10.8 kV and to -98 kV,
  and went on diverging. The kit's res_xhigh_po body resistance falls with the voltage across it and turns
  negative above about 5 kV a section, so Newton had found a solution in which the negative sections drive
  about 2.5 mA into vamp and junc, and on into vin through the PMOS drain junctions, which hold those two nodes
  1.0 V above vin. The supply then takes in 2.55 mA where it had delivered 35 uA, and the state lasts. The
  same run with ideal 3.5 MOhm sections in place of Rc ended at 1209.19 mV. One 10.1 mm section, with no inner
  nodes, moved the false solution into the bandgap instead (vref at 88 V at the end), and the same 100 ms run
  at 200 us ended normally once Css was 3.0 pF. The jump depends on the step sequence and can happen in any
  res_xhigh_po string, so no arrangement of Rc alone removes it. The datasheet states the largest step to use
  through power-up, and ``make ramps`` compares the coarse and fine runs.

Output left high after a 1 mA load is removed
  The burst bench drops a 1 mA load held 1.5 ms to no load in 1 us. Five milliseconds later the output is still
  7.06 mV above its no-load level at ss_cold and 10.18 mV at ff_hot with 1.2 uF and 100 mOhm, against 6 mV
  (4.03 mV at tt, 1.95 to 4.36 mV with 0.8 uF). The output stays at or above its first peak for 2 to 4 ms, and at
  ff_hot with 1.2 uF it goes on rising for about 1 ms to 1226.1 mV. The cause is the wind-up of the Rc-Cc
  junction at no load (see "Sink path for the return at no load"): the pass device falls towards off slowly,
  and the sink path acts only once it carries under about 23 nA. The sink was then widened threefold, see
  "Output left high after a 1 mA load is removed, at ss_cold" below.

Model junction off its level after a burst
  With the rising-output path in place, the model's burst (``make burst`` at tt) still reached 1228.2 mV after
  the release, against 1214.5 mV for one burst on the transistors. A hand run of the transistor burst with the
  loop's nodes saved showed the Rc-Cc junction back at its 1 mA level (0.961 V) 300 us into the burst, while
  the model's junction had swung on to 0.826 V and the output sat 3.4 mV high when the load fell. The model took
  the boost pair's current into the junction at one junction level only, but that pair's output conductance is
  about 0.24 uS at full boost and 0.76 uS at full rise, far above 1/Rc (0.03 uS), so the pair also pulls the
  junction towards its own level. The core run now sweeps the junction at every boost and rise level, and the
  model adds that current. It also adds the amplifier's input capacitance (0.29 pF at tt) to the tap node, and
  takes the ramp of boost and rise to half the supply off the detector delays, because the model ramps them
  after the delay. In a hand run of the model's burst testbench the junction now follows the transistors' within
  about 5 mV through the burst, and ``make burst`` on commit dbec482 gave a release peak of 1225.7 mV.

Rise pulse missed by the model after a burst
  In ``make burst`` on commit dbec482, the rise comparator on the transistors at tt fires 9 us after a 1 mA
  burst ends and the output peaks 8.2 mV above its level before the burst. The model does not fire and peaks
  19.6 mV above it. The rise threshold (0.77 mV/us at tt) and delay (8.45 us) come from a ramp at the step's
  slope. In hand runs of the same burst with the output sampled every 0.1 us, the slope after the release falls
  from 1.2 mV/us and crosses that threshold about 8.9 us in on the transistors and 8.6 us in the model, whose
  slope is 3 % lower there. Both trips are therefore marginal, and the model misses by a
  fraction of a microsecond. The model rows (model_agreement and model_boost_pulses) are met, and the rise path
  fires in the model at ss_cold. The pending row model_burst_window carries the figures; a rise threshold with
  more margin below the release slope on the circuit would settle it.

Detector share at half again after the soft-start capacitor was cut
  With the 3.0 pF soft-start capacitor the step bench gave 14.21 mV of undershoot at ss_cold against the plain
  loop's 28.4 mV, a ratio of 0.5005, and 14.05 mV at tt (0.478), against 13.06 and 12.45 mV with 4.2 pF. The
  reference carries less charge against the kick of the boosted tail's step through the pair's gate. Two changes
  were run at ss_cold together with the sink below: a 3.5 pF capacitor gave a ratio of 0.490 and a start-up of
  791 us against the 800 us of startup_margin, and the boost leg at L 8 instead of L 10 gave 0.483 with 694 us,
  46.9 degrees with boost held on at 1 mA and 46.3 with rise held on. The L 8 leg is kept.

Output left high after a 1 mA load is removed, at ss_cold
  The burst bench's unload return was 8.19 mV at ss_cold and 9.97 mV at ff_hot with 1.2 uF (the circuit with the
  rising-output path), because the sink path pulled only 2.7 to 4.1 uA once the pass current had fallen under
  its threshold. A sink twice as wide gave 6.04 mV at ss_cold and 0.31 mV at ff_hot, and three times as wide
  5.97 mV at ss_cold (5.99 mV with the boost leg at L 8), with the same quiescent current and capacitor current at no load (iq bench at tt and
  ff_hot) and the same undershoot and boost pulse at tt. The return at ss_cold gains little from more current,
  because the sink starts only once the pass is almost off. The threefold sink is kept.
