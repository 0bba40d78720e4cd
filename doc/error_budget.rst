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
     - First figure
     - Run that gave it
   * - bandgap amplifier offset, times R2 over R0 and 1.71
     - 8 mV
     - 8.1 mV
     - bandgap block mismatch run, 10 samples at tt, split by simulated sensitivity (outside CI)
   * - bandgap mirror mismatch
     - 6 mV
     - 4.7 mV
     - as above
   * - pnp and resistor mismatch in the bandgap
     - 3 mV
     - about 1.5 mV
     - as above
   * - divider mismatch
     - 1 mV
     - 0.89 mV
     - divider block operating point, 200 samples at tt (outside CI)
   * - error amplifier offset, times 1.71
     - 3 mV
     - not separated
     - included in the spread row below
   * - total, root sum of squares
     - 10.9 mV
     - SPREAD
     - spread row, 30 fixed-seed samples at tt, ``signoff run signoff/ldo.toml``

The reference alone shows 5.98 mV sigma in the bandgap block run, 10.2 mV at the output, so the bandgap carries
most of the spread, as planned.

After trim
----------

The limit is 2 % (24 mV) at every corner, 0 and 70 C, 1.62 and 1.98 V, 10 uA and 1 mA, held with the code chosen at
27 C.

.. list-table::
   :header-rows: 1

   * - Contribution (worst case at the output)
     - Budget
     - First figure
     - Run that gave it
   * - trim step, half of the largest step
     - 5 mV
     - 4.0 mV (steps of 7.995 to 7.998 mV)
     - divider block bench taps at tt, ss_cold and ff_hot (outside CI)
   * - reference drift over 0 to 70 C, each process corner
     - 6 mV
     - 1.8 to 2.4 mV as ngspice models the resistors, 0.5 to 0.8 mV with their coefficient
     - bandgap block bench, vref at 0, 27 and 70 C, times 1.71 (outside CI)
   * - load regulation, 10 uA to 1 mA
     - 4 mV
     - LOAD
     - regulation row, load_mv
   * - line regulation, 1.62 to 1.98 V
     - 4 mV
     - LINE
     - regulation row, line_mv
   * - leakage at 70 C and offset drift
     - 2 mV
     - not separated
     - included in the trimmed error row
   * - total
     - 21 mV
     - TRIMMED
     - error_trimmed row, the worse of the plain and the resistor-coefficient runs
