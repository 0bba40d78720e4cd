Model records
=============

These records run the real-number model (model/ldo_model.sv) in Verilator with its parameters taken from block runs of the drawn core and the schematic blocks at tt (1.8 V, 27 C). They are too long for CI. This page is written by scripts/model_records.tcl after each run, so do not edit it by hand.

Radio burst
-----------

The load is 10 uA with a 2 ms burst of 1 mA (1 us edges) every 100 ms, for one second into 0.8 uF with 10 mOhm. Made by ``make burst`` (``signoff sim benches/records.toml burst --corner tt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - average supply current
     - 30.40 uA
   * - lowest output
     - 1194.94 mV
   * - highest output
     - 1230.12 mV
   * - bursts
     - 10

Trim codes
----------

Every code is applied in turn from -8 upwards at 100 uA, through rtl/ldo_trimdec.sv, and the output is read after 2 ms. Then trim_valid is taken low. Made by ``make trims`` (``signoff sim benches/records.toml trims --corner tt``).

.. list-table::
   :header-rows: 1

   * - Code
     - Tap
     - Output (mV)
     - Step (mV)
   * - -8
     - 0
     - 1140.137
     - 
   * - -7
     - 1
     - 1148.208
     - 8.071
   * - -6
     - 2
     - 1156.246
     - 8.038
   * - -5
     - 3
     - 1164.276
     - 8.03
   * - -4
     - 4
     - 1172.306
     - 8.03
   * - -3
     - 5
     - 1180.336
     - 8.03
   * - -2
     - 6
     - 1188.364
     - 8.028
   * - -1
     - 7
     - 1196.392
     - 8.028
   * - 0
     - 8
     - 1204.420
     - 8.029
   * - 1
     - 9
     - 1212.446
     - 8.025
   * - 2
     - 10
     - 1220.475
     - 8.029
   * - 3
     - 11
     - 1228.501
     - 8.027
   * - 4
     - 12
     - 1236.527
     - 8.026
   * - 5
     - 13
     - 1244.552
     - 8.025
   * - 6
     - 14
     - 1252.578
     - 8.026
   * - 7
     - 15
     - 1260.604
     - 8.026

With trim_valid low the output is 1204.215 mV. The testbench reports 0 failures.
