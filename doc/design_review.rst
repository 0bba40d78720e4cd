Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second reading of the plan found
four more cases (C1 to C4). A review of the first landed circuit, by single runs at tt and a reading of the
netlists and benches, found nine more (D1 to D9), and the iq bench's no-load runs found D10. A third review, of the drawn and modelled regulator in a clean-clone run and single decks at tt, ss_cold and ff_hot, found E1 to E9. The table gives each failing case, its severity, the fix in the
circuit and the run that covers it. Severity is blocking (a row cannot pass), risk (a row is likely to fail at a
corner) or minor.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - pfet_01v8 pass driven by a PMOS follower has only 0.77 V of Vsg at 1.62 V, so 1 mA needs tens of mm
     - blocking
     - NMOS follower (lvt, body tied to source in an isolated p-well) drives a 200 um pass to 0.38 V at 1 mA
       at ss 0 C 1.62 V
     - regulation bench, vgate_heavy_v and vamp_heavy_v at ss_cold
   * - R2
     - vref on the non-inverting input gives positive feedback
     - blocking
     - vfb on the diode-side gate, vref on the output-side gate
     - loop bench (positive DC loop gain, dc_gain_db), center bench settles at 1.2 V
   * - R3
     - a pfet_01v8 pair on Vbe leaves 0.06 V for the bandgap amplifier tail at 1.62 V
     - blocking
     - lvt PMOS pair of at least 800 um2 each
     - bandgap bench, tail headroom at ss_cold
   * - R4
     - bandgap amplifier gain sets PSRR and line regulation
     - risk
     - bandgap amplifier of at least 66 dB with a vin-referenced output
     - psrr bench at every corner, regulation bench line_mv
   * - R5
     - the vfb pole and the follower pole close to a 50 kHz crossover cost 36 degrees
     - risk
     - Cff across the upper string, now 5.7 pF (it also holds vfb against the boost pair's gate charge), so
       the vfb pole is far above the crossover near 18 kHz at 1 mA
     - loop bench, crossover_khz and pm_deg at every corner
   * - R6
     - Cc returned to vss pulls vamp to 0 V at power-up and the output overshoots
     - blocking
     - Cc returned to vin; during the start-up hold a unity-gain follower drives the junction to the amplifier
       output, so the output rises from below under the loop's control
     - startup bench, peak_pct (project row, at most 1 %)
   * - R7
     - boost cannot move Cc through Rc, the output sags for about 1 ms after release and fires the detector again
     - blocking
     - tail B runs a second input pair whose output drives the junction, so Cc moves at the boosted current
       and the junction is at its new level when boost ends
     - step bench, boost_pulses (project row, exactly 1), junc_100us_v, vout 0.1, 0.5 and 1 ms after the step
   * - R8
     - boosted gm moves the crossover past the follower and Rc poles
     - risk
     - the boost pair drives only the junction, so the main pair's gm times Rc still sets the mid-band gain and
       the crossover does not move; only the Rc-Cc zero rises, to about 2 kHz
     - loop bench, pm_boost_deg (project row) at 10 uA and 1 mA
   * - R9
     - a model without the Rc-Cc junction predicts 1.4 mV of sag against 18 to 28 mV
     - blocking
     - the model's states include the junction, with Rc and Cc read from the compensation network's block run
     - model bench at tt, ss_cold and ff_hot (locked row model_agreement)
   * - R10
     - a late or dead detector cannot fail the undershoot row
     - blocking
     - two planted detector faults: the output inverter left out (boost idles on, quiescent row) and the
       coupling capacitor tied to ground (boost never fires, boost_pulses row)
     - fault runs detector_inverter_missing and detector_coupling_to_ground
   * - R11
     - at ss_cold the junction must still move 0.45 V through Rc after the soft-start
     - risk
     - the junction follower runs through the start-up hold
     - startup bench at ss_cold, settle_us
   * - R12
     - at no load the loop crosses below the zero with 16 to 34 degrees and rings
     - risk
     - the amplifier's moderate DC gain keeps the lag region short, and Rc of 32 MOhm puts the zero near 110 Hz,
       close to the 60 to 70 Hz no-load crossover; with the drawn core the no-load margin is 45.3 degrees at tt but
       41.5 at ff_hot, under its 45 degree row (listed in signoff/pending)
     - loop bench pm_noload_deg (project row), iq bench slope_mv_per_ms
   * - R13
     - a late trim_valid lowering the target is followed only at 12.6 mV/ms
     - minor
     - the datasheet states the rate (12.6 mV/ms at 10 uA, code 1000 raised at 2 ms)
     - trimvalid bench of ``make crossings`` at tt, ss_cold and ff_hot, outside CI
   * - R14
     - ngspice drops the resistor coefficient and hides drift
     - risk
     - the reference takes a length scale parameter, and the trim and drift benches run both models
     - trim and drift benches, error_plain_pct and error_tc_pct
   * - R15
     - transients without a maximum step take too long
     - risk
     - every transient sets its maximum step
     - CI wall time
   * - C1
     - a detector that never fires passes every locked row
     - blocking
     - a project row holds the step bench's boost pulse count to exactly one at every corner, and a planted
       never-firing detector (coupling capacitor tied to ground) fails it
     - step bench, boost_pulses; fault run detector_coupling_to_ground
   * - C2
     - boost and the start-up preset have no path to the Rc-Cc junction
     - blocking
     - ldo_comp, ldo_erramp and ldo_core have a junc port; the bandgap generates ready, which ends the start-up
       hold, and ready reaches the error amplifier
     - startup bench, ready_us
   * - C3
     - the trimmed-error row can pass with the resistor coefficient left out
     - blocking
     - error_pct is the worse of the runs with and without the coefficient at every corner and condition
     - trim bench
   * - C4
     - at no load and 70 C, pass leakage above the divider current drives the output towards vin
     - risk
     - the body-tied follower lets vgate reach vin - 0.45 V, where the 200 um pass leaks about 2 nA at ff 70 C
     - iq bench at ff_hot (project row on the no-load output)
   * - D1
     - the no-load current was read at 10 ms while the output coasted 6 mV above its no-load level with the pass
       off, so the figure (0.471 uA) left out the pass current and the slope row passed a coasting output
     - measurement
     - the iq bench starts at 10 uA and takes the load away over 3 ms, so the output settles from below; it
       prints the capacitor's current in the read window, and project row noload_regulating fails a discharge
       of more than 25 nA (a coasting output gives about 100 nA, measurement test iq_coasting)
     - iq bench at every corner, rows quiescent and noload_regulating; the row is missed at ff_hot (-48.8 nA),
       because the output leaves regulation at no load (open item noload_windup)
   * - D2
     - the reference stalled and then overshot on slow supply ramps (0.80 V on a 100 ms ramp at tt), and ready
       ended on a timer alone while the supply still rose, so the output peaked 1.4 to 13.8 % above final
     - blocking
     - vref is held at ground until the mirror line leaves its floor, then the soft-start begins; the hold
       timer restarts while the supply rises faster than about 0.1 V/ms, so ready follows a settled
       reference on a flat supply
     - ramp bench, ramp_settle and ramp_peak (project rows, 1 ms and 10 ms ramps, every corner); 100 ms
       ramp at tt outside CI; startup bench
   * - D3
     - a dip of vin to 1.2 V for 100 us at 1 mA pulls vref to about 0.4 V, and the supply's return kicks
       the junction to vin through Cc, so the pass stays off after the supply is back
     - risk
     - once ready, Css holds vref while the mirror line sits on its floor and for 400 to 500 us after it leaves
       it, so vref stays within 16 mV and the output is back within 2 % 1.4 us (tt) and 5.5 us (ss_cold) after
       the supply returns; at ff_hot the error amplifier's boost pair pulls the junction down as boost fades,
       and recovery takes 557 us; at 1 mA the output still falls to 1108 to 1121 mV, because the pass cannot
       carry 1 mA from 1.2 V with 24 mV across it; at 10 uA it stays within 0.9 %
     - dip bench at 10 uA and 1 mA at tt, ss_cold and ff_hot, outside CI
   * - D4
     - the detector cut the undershoot only from 30.8 to 26.0 mV, because the main pair's gm times Rc sets the
       dip and the boost pair moves only the junction
     - risk
     - the boost level now also switches 120 nA more into the main pair's tail and 80 nA more into the
       follower's pull-down, and C1 is 2 pF so that boost fades over about 180 us; the attempts are recorded in
       doc/failures.rst, and the ratio is 0.42 to 0.45 against the 0.5 of the stretch row
     - step bench, undershoot_plain_mv, overshoot_plain_mv and detector_ratio (stretch row detector_share) at
       every corner
   * - D5
     - a clean-clone CI took 1528 s, with the trim search repeated in every ``at`` point and the loop bench run
       again for a row without ``at``
     - risk
     - the no-load margin row shares the phase margin's points, and the trim bench no longer runs the trim point
       again after the search; the search itself must run in each point, because benches share no results
     - CI wall time, stated in the README: 23.7 min for the clean-clone run of commit 22fad4b with the drawn core
       and the new rows, within the 30-minute budget, after the floating node in the no-load sink's stack was
       tied (doc/failures.rst)
   * - D6
     - ``make sim`` ran the step deck a second time to plot it
     - minor
     - the step bench writes its waveforms in its own run, and the plot reads them
     - make sim
   * - D7
     - a boost already high before the step counted as one pulse, so a detector resting asserted passed the
       one-pulse row
     - risk
     - edges are counted on the whole boost waveform after the window start, so a resting boost reads 0, and
       project row boost_rest fails a boost above 50 mV in the 50 us before the step; the planted inverter fault
       now also has an entry against the one-pulse row
     - measurement tests step_boost_stuck_high and step_boost_high_before, fault detector_inverter_missing_pulses
   * - D8
     - with 1.2 uF the step slews the output at most 0.83 mV/us, against a trip point near 0.64 mV/us
     - risk
     - the coupling capacitor is 5.2 pF, so the detector trips near 0.37 mV/us at ff_hot, where its bias is
       highest, and a larger capacitor fires on the output dip after the regulation bench's supply step at ss_cold
     - project rows detector_mismatch_pulses and detector_mismatch_undershoot (10 mismatch samples at tt, 1.2 uF
       and 100 mOhm) and detector_margin_pulses (a 0.5 mA step into 1.2 uF at every corner, met on the extracted
       core with little margin, Design failures, "Detector margin at ff_hot on the extracted core")
   * - D9
     - with ready high, the hold follower's gates sat at vin and its lvt devices leaked around the header into
       the junction (junc 25 mV above vamp at ff_hot and 1 mA)
     - minor
     - the idle gate pull-up ties the gates to the header's drain, so every idle path leaks through the
       regular-Vt header
     - loop bench operating points at ff_hot (junc within 0.4 mV of vamp at 1 mA), and an 8 ms settling run at
       10 uA (0.3 mV)
   * - D10
     - after the load is removed, the output stands 6.5 mV above its 10 uA level and coasts down at the divider's
       0.1 mV/ms with the pass off, because the regulator cannot sink current
     - blocking
     - a sink block (ldo_sink) compares one pass finger with about 1 nA from vbn and pulls about 3.5 uA from the
       output once the pass carries under 23 nA (tt), so the output returns to the amplifier's balance with the
       Rc-Cc time constant; the iq bench reads before the sink acts, and the no-load row stays open at ff_hot
     - iq bench (noload_regulating, noload_settled, quiescent) at every corner, 30 ms runs of its deck at tt and
       ff_hot, and the trimvalid crossing bench at tt, ss_cold and ff_hot
   * - E1
     - the detector made every upward excursion worse: the boosted main tail and the boosted follower pull-down
       switched at their threshold as boost faded, so the output rose under a held load, and the release
       overshot 2.6 to 2.8 times the plain loop
     - blocking
     - every boosted path now fades with its control level through long devices, the follower's boosted
       pull-down is gone, and a second comparator on the FVF node sees a rising output and raises the main tail
       and tail B through their own long legs (doc/failures.rst, "Release overshoot made larger by the
       detector"); the release overshoot is under the plain loop's at tt and ff_hot but above it at ss_cold,
       where the plain loop has not recovered when the load is released, so release_share stays open after
       three attempts (doc/failures.rst, "Release overshoot above the plain loop's at ss_cold")
     - step bench at every corner (release_overshoot, release_share), burst bench at every corner with both
       board capacitors (burst_deviation, burst_outside, hold_rise, unload_peak, unload_return)
   * - E2
     - a 1.62 to 1.98 V supply step at 1 mA moved the output by 22.6 to 32.4 mV
     - risk
     - the same rising-output path
     - burst bench supply steps at 10 uA and 1 mA, every corner (supply_step)
   * - E3
     - while ready is low the junction follower replaces Cc, and no bench loaded the output above 10 uA before
       ready; the locked start-up row had 9 % of margin at ss_cold
     - risk
     - the startload bench shows the loop without Cc holding 100 uA and 1 mA through the hold and a 1 mA step
       landing 212 to 805 us before ready (dip 11.5 to 13.7 mV, within 1 % throughout); an NMOS beside the
       soft-start switch and a 3.0 pF soft-start capacitor bring the start-up under 800 us at every corner
       (doc/failures.rst, "Start-up margin at ss_cold")
     - startload bench (startload_settle, startload_peak, startload_step_dip, startload_step_settle,
       startload_step_in_hold) and startup_margin (at most 800 us), every corner
   * - E4
     - undrawn blocks carried no wiring capacitance, while doc/crossings.rst said they did
     - risk
     - every net of the bandgap, compensation, divider, pass device and sink carries an estimate, marked to be
       removed once drawn, and the crossing page names them
     - CI with the estimates (every row of signoff/ldo.toml)
   * - E5
     - the boost pair was drawn as two devices side by side beside unlike devices
     - risk
     - each side is two 5 um units placed as xm6, xm7, xm7, xm6 between dummies
     - LVS of signoff/ldo_core.toml, and ten mismatch samples of the detector at tt in CI and at ss_cold and
       ff_hot in ``make mismatch`` (datasheet, mismatch section)
   * - E6
     - on a slow ramp at ss_cold with a coarse maximum step, vamp and junc jumped outside the rails in one step
     - risk
     - the Rc string's own res_xhigh_po sections take the false solution (inner nodes at kilovolts, where the
       kit's body resistance turns negative); ideal resistors in place of Rc end normally, and a single-section Rc
       moved the false solution into the bandgap, so the datasheet states the largest safe step (20 us from the
       supply ramp until ready) instead
     - ``make ramps``: 30 ms and 100 ms ramps at ss_cold with tramp/500 and 5 us steps, agreeing within 0.31 mV
       (datasheet, time-step section)
   * - E7
     - the model left out the sink path, so its burst and trim records did not compare like with like
     - minor
     - the model has the sink's threshold and current from a sweep of the pass gate on the sink and pass blocks at
       its corner, the rising-output comparator with its tables, and the boost pair's conductance at the
       junction; ``make burst`` runs one transistor burst beside the model's first, and the model still misses
       the rise pulse that the transistors give on the release (model_burst_window stays open)
     - model bench at every corner in CI, ``make burst`` (doc/model_records.rst)
   * - E8
     - the regulation bench read the line shift 1 ms after the supply step, before the junction had settled
     - minor
     - each state is held 4 to 9 ms, and the bench prints the settled shift (line_settled_mv) beside the reading
       1 ms after the step (line_mv), with a drift check
     - regulation bench at every corner, both readings in the datasheet's typical table
   * - E9
     - a short dip to 1.2 V at 10 uA returned slowly at ss_cold
     - minor
     - the datasheet gives the 10 uA dip figures; with resistor loads and a 0.5 us step on the circuit of commit
       842c331 the output peaks 0.64 to 0.98 % high after the supply returns and is 0.27 to 0.59 % low 2.9 ms
       later, never outside 2 %
     - dip bench of the crossing configuration at tt, ss_cold and ff_hot, outside CI
   * - E10
     - a 100 us dip to 0.7 to 0.9 V leaves ready high while the bandgap returns at low current, so vout is lost
     - minor
     - none (below 1.62 V), stated in the datasheet
     - single dip runs at tt and ff_hot
