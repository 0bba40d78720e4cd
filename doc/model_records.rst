Model records
=============

These records run the real-number model (model/ldo_model.sv) in Verilator with its parameters taken from block runs of the drawn core and the schematic blocks at tt (1.8 V, 27 C). They are too long for CI. This page is written by scripts/model_records.tcl after each run, so do not edit it by hand.

Radio burst
-----------

The load is a resistor whose conductance draws 10 uA at 1.2 V, with a 2 ms burst of 1 mA (1 us edges) every 100 ms, for one second into 0.8 uF with 10 mOhm. Made by ``make burst`` (``signoff sim benches/records.toml burst --corner tt``). Run on commit 219afc9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - average supply current
     - 30.46 uA
   * - lowest output
     - 1193.35 mV
   * - highest output
     - 1225.37 mV
   * - bursts
     - 10

The same command runs one such burst on the transistors at tt, with the drawn core from its extraction and the other blocks from their schematics, started from a 10 us supply ramp and settled for 3 ms before the burst. The table sets the model's first burst beside it. Both runs end 8 ms after the release, and the return is the time from the release until the output stays within 1 mV of its level before the burst. Pulses are counted where boost or rise crosses half the supply, from 50 us before the burst.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - output before the burst
     - 1206.05 mV
     - 1206.10 mV
   * - lowest output during the burst
     - 1193.37 mV
     - 1192.16 mV
   * - highest output after the release
     - 1225.37 mV
     - 1214.40 mV
   * - time above 1224 mV after the release
     - 581 us
     - 0 us
   * - return to within 1 mV
     - 3571 us
     - 3037 us
   * - boost pulses
     - 1
     - 1
   * - rise pulses
     - 0
     - 1

The rise pulse counts differ (model 0, transistors 1), so the release peaks differ. The model's rise threshold and delay come from a ramp at the step's slope, and after the release the output's slope stays near that threshold for about the delay, so the trip is marginal in both.

Trim codes
----------

Every code is applied in turn from -8 upwards at 100 uA, through rtl/ldo_trimdec.sv, and the output is read after 2 ms. Then trim_valid is taken low. Made by ``make trims`` (``signoff sim benches/records.toml trims --corner tt``). Run on commit dbec482.

.. list-table::
   :header-rows: 1

   * - Code
     - Tap
     - Output (mV)
     - Step (mV)
   * - -8
     - 0
     - 1140.128
     - 
   * - -7
     - 1
     - 1148.196
     - 8.068
   * - -6
     - 2
     - 1156.233
     - 8.037
   * - -5
     - 3
     - 1164.263
     - 8.03
   * - -4
     - 4
     - 1172.292
     - 8.029
   * - -3
     - 5
     - 1180.322
     - 8.03
   * - -2
     - 6
     - 1188.350
     - 8.028
   * - -1
     - 7
     - 1196.378
     - 8.028
   * - 0
     - 8
     - 1204.406
     - 8.029
   * - 1
     - 9
     - 1212.432
     - 8.025
   * - 2
     - 10
     - 1220.461
     - 8.029
   * - 3
     - 11
     - 1228.487
     - 8.027
   * - 4
     - 12
     - 1236.513
     - 8.026
   * - 5
     - 13
     - 1244.538
     - 8.025
   * - 6
     - 14
     - 1252.563
     - 8.025
   * - 7
     - 15
     - 1260.589
     - 8.026

With trim_valid low the output is 1204.204 mV. The testbench reports 0 failures.
