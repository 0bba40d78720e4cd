Error budget
============

The output is the reference times the divider ratio, 0.700 V times 1.714 at the nominal tap, plus the error
amplifier's offset times the same ratio. Before trim, the spread is set by mismatch. After trim, the code chosen
at 27 C, 1.8 V and 100 uA is held, and what remains is the trim step, the drift, the regulation and leakage.

Before trim
-----------

The limit is 15 mV sigma at the output (45 mV at 3 sigma). Contributions are sigmas at the output.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Measured
     - Run that gave it
   * - bandgap amplifier offset, times R2 over R0 and 1.71
     - 8 mV
     - 7.88 mV for the three bandgap lines together (4.60 mV sigma of vref, times 1.714); not split by line
     - project row reference_spread (at most 6.1 mV at vref), spread bench, 30 fixed-seed samples at tt, in the
       clean-clone CI run of commit 22fad4b
   * - bandgap mirror mismatch
     - 6 mV
     - in the line above
     - as above
   * - pnp and resistor mismatch in the bandgap
     - 3 mV
     - in the line above
     - as above
   * - divider mismatch
     - 1 mV
     - 0.41 mV (ratio sigma 0.000592 on 1.714, times 1.2 V), with resistors of 1.41 um width; 0.000617, 0.000752
       and 0.000714 in three other draws
     - project row divider_ratio_spread, same samples
   * - error amplifier offset, times 1.71
     - 3 mV
     - 1.88 mV (1.10 mV sigma of vfb minus vref, times 1.714)
     - project row amplifier_offset_spread, same samples
   * - total, root sum of squares
     - 10.9 mV
     - 7.81 mV
     - locked row spread_untrimmed, same samples, ``signoff run signoff/ldo.toml``

The reference carries most of the spread, as planned: its 7.88 mV alone is about the 7.81 mV of the output in the
same 30 samples, whose sigmas do not add exactly. The loop also holds vfb -0.33 to 4.12 mV above vref (mean 2.47
mV) in these samples, a systematic offset of the mirror-loaded pair that the trim takes
out; it is not in the sigma. An earlier amplifier revision (800 um2 input pairs) gave 8.1, 4.7 and about 1.5 mV
for the three bandgap lines in a 10-sample block run split by simulated sensitivity; that run was not repeated on
the current bandgap amplifier, so the split by line is not known for it.

After trim
----------

The limit is 2 % (24 mV) at every corner, 0 and 70 C, 1.62 and 1.98 V, 10 uA and 1 mA, held with the code chosen at
27 C.

.. list-table::
   :header-rows: 1

   * - Contribution (worst case at the output)
     - Budget
     - Measured
     - Run that gave it
   * - trim step, half of the largest step
     - 5 mV
     - 4.0 mV (steps of 7.82 to 7.98 mV)
     - taps bench at tt, ss_cold and ff_hot, ``signoff sim benches/crossings.toml taps`` (outside CI)
   * - reference drift over 0 to 70 C, each process corner
     - 6 mV
     - 2.6 to 3.0 mV as ngspice models the resistors, 0.7 to 0.9 mV with their coefficient
     - bandgap bench of ``make blocks``, vref at 0, 27 and 70 C at tt, ss_cold and ff_hot, times 1.714 (outside CI)
   * - load regulation, 10 uA to 1 mA
     - 4 mV
     - 4.77, 4.66 and 4.98 mV at tt, ss_cold and ff_hot over the whole 10 uA to 1 mA span with each state held
       4 to 9 ms, over the 4 mV budget; the share about the 100 uA trim point is not measured separately
     - regulation bench, load_mv, ``signoff sim`` at tt, ss_cold and ff_hot on the circuit of commit 842c331
   * - line regulation, 1.62 to 1.98 V
     - 4 mV
     - 0.06, -0.02 and 0.15 mV settled, 9 ms after the supply step; 0.53, 2.16 and 0.60 mV 1 ms after it
     - regulation bench, line_settled_mv and line_mv, ``signoff sim`` at tt, ss_cold and ff_hot on the circuit of
       commit 842c331
   * - leakage at 70 C and offset drift
     - 2 mV
     - not separated
     - included in the trimmed error row
   * - total
     - 21 mV
     - 0.83 % (10.0 mV) at tt, 70 C, 1.62 V, against 2 % (24 mV)
     - locked row error_trimmed, trim bench, the worse of the plain and the resistor-coefficient runs

The load line is over its budget: the amplifier's gain is about 42 dB rather than the planned 50 dB (see
doc/failures.rst, "Error amplifier gain lower than planned"). The trimmed error still meets its row with 14 mV
to spare. It rose from 0.46 % (clean-clone run of commit cedf92f) when the reference amplifier's load was widened
in W/L: the amplifier's systematic offset, which had grown with temperature, is gone, and the reference's slope
as ngspice models the resistors moved by about 9 ppm/C (drift bench at ss_cold, 42.9 against 51.7 ppm/C with the
old and new load), while with the kit's coefficient it fell from 13 to 5 ppm/C. The curvature was not retuned. Figures without a project row come from ``signoff run signoff/ldo.toml`` at 3 corners, on the
schematic of every block but the drawn core, which is simulated from its extraction.

``make mismatch`` runs 30 fixed-seed mismatch samples of the trimmed error, with the code chosen for each sample
at 27 C, 1.8 V and 100 uA and held at 10 uA and 1 mA, and 30 samples of the step, at tt. Its last whole run
simulated the core's schematic (``signoff run benches/mismatch.toml -j 3`` on commit cedf92f, outside CI, and not
rerun on the present circuit), and it now simulates the extracted core.
The trimmed error was 0.31 to 0.64 %
against 2 %. Every step sample gave one boost pulse, with 12.4 to 23.9 mV of undershoot against 50 mV; the
largest, sample 8, is about twice the others and was not analysed further.
