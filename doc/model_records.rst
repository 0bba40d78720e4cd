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
     - 30.39 uA
   * - lowest output
     - 1198.68 mV
   * - highest output
     - 1233.37 mV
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
     - 1143.363
     - 
   * - -7
     - 1
     - 1151.455
     - 8.092
   * - -6
     - 2
     - 1159.517
     - 8.062
   * - -5
     - 3
     - 1167.570
     - 8.053
   * - -4
     - 4
     - 1175.623
     - 8.052
   * - -3
     - 5
     - 1183.674
     - 8.051
   * - -2
     - 6
     - 1191.725
     - 8.051
   * - -1
     - 7
     - 1199.775
     - 8.051
   * - 0
     - 8
     - 1207.828
     - 8.053
   * - 1
     - 9
     - 1215.876
     - 8.048
   * - 2
     - 10
     - 1223.926
     - 8.05
   * - 3
     - 11
     - 1231.977
     - 8.051
   * - 4
     - 12
     - 1240.026
     - 8.049
   * - 5
     - 13
     - 1248.073
     - 8.048
   * - 6
     - 14
     - 1256.122
     - 8.048
   * - 7
     - 15
     - 1264.171
     - 8.049

With trim_valid low the output is 1207.621 mV. The testbench reports 0 failures.
