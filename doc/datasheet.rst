panrail-ldo datasheet
=====================

panrail-ldo is an always-on 1.2 V low-dropout regulator for the retention and wake-up domain of a SKY130
microcontroller. It runs from the 1.8 V rail and supplies up to 1 mA into an off-chip capacitor of 0.8 to 1.2 uF,
while drawing about 0.55 uA itself. A Banba bandgap sets a 0.70 V reference, and an NMOS-input error amplifier
compares it with a tap of a 12 MOhm divider. A source follower drives the gate of a PMOS pass device. Because the
loop bandwidth is only a few hundred hertz at light load, a flipped-voltage-follower detector, AC-coupled to the
output, switches extra tail current into the error amplifier and the follower while a load step lasts. A 4-bit
trim selects one of 16 divider taps.

The error amplifier, the follower and the detector form the drawn core. Every figure below that involves them is
simulated from the core's capacitance extraction, with the bandgap, compensation, divider, decoder and pass device
as transistor netlists, unless the table names the real-number model or the logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V
     - input rail, also the supply of the trim decoder
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - vout
     - output
     - 1.2 V
     - regulated output, to the off-chip capacitor
   * - trim[3:0]
     - input
     - 1.8 V logic
     - output trim, two's complement, 8 mV a code, 0000 nominal, 1000 is -64 mV, 0111 is +56 mV
   * - trim_valid
     - input
     - 1.8 V logic
     - low selects the nominal tap whatever trim holds, so an unprogrammed fuse bank cannot move the output

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vin
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - load current
     - 0 to 1 mA, steps of up to 1 mA in 1 us
   * - output capacitor
     - 0.8 to 1.2 uF, ESR 10 to 100 mOhm (every row is judged at 0.8 uF and 10 mOhm)

The regulator sinks only a few microamps. A small sink path pulls about 3.5 uA from the output while the pass
device carries under about 23 nA, so an output above its target comes down at the load's rate plus that (about
17 mV/ms at 10 uA). At no load, the output returns to its balance with the Rc-Cc time constant once the sink acts,
about 16 to 18 ms after the load is removed.

Electrical characteristics
--------------------------

Every row of the specification and of the project, with its limit and its worst case over the corners where it
runs. Corners: tt is typical at 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with resistors and capacitors high,
ff_hot is ff at 1.98 V and 70 C with resistors and capacitors low. The status column is signoff's own wording, in
which "on the schematic" covers the extracted core too. A row that is missed stands in signoff/pending with its
reason.

.. rows begin: written by scripts/datasheet.tcl

Figures from the clean-clone run of .ci/run on commit 05cb372.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - Quiescent current at no load, 27 C, typical
     - at most 1.6
     - 0.55224
     - uA
     - tt
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output spread before trim, 3 sigma at most 45 mV (sigma at most 15 mV), typical, mismatch
     - at most 15
     - 8.6899
     - mV
     - tt, sigma of 30 samples
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output error after trim at 27 C and 1.8 V, held over 1.62-1.98 V, 0-70 C and 10 uA-1 mA
     - at most 2
     - 0.8358
     - %
     - tt temp=70 vdd=1.62
     - extracted core, other blocks schematic
     - met on the schematic
   * - Undershoot for a 10 uA to 1 mA load step in 1 us, extracted core
     - at most 50
     - 15.883
     - mV
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the regulation loop at 10 uA and at 1 mA
     - at least 45
     - 51.084
     - deg
     - ss_cold iload=0.001
     - extracted core, other blocks schematic
     - met on the schematic
   * - DC PSRR at 1 mA and 1.8 V
     - at least 40
     - 69.809
     - dB
     - ff_hot vdd=1.8
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up to within 1% of the final output after a 10 us supply ramp, 10 uA load
     - at most 1000
     - 693.82
     - us
     - ss_cold
     - extracted core, other blocks schematic
     - met on the schematic
   * - Untrimmed output at 100 uA, typical, inside the trim reach with the 3 sigma spread
     - at least 1185, at most 1215
     - 1204.2
     - mV
     - tt
     - extracted core, other blocks schematic
     - met on the schematic
   * - Settled output shift over 10 uA-1 mA and 1.62-1.98 V in one run
     - at most 12
     - 4.991
     - mV
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the reference's own amplifier loop
     - at least 45
     - 58.78
     - deg
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Real-number model undershoot against the transistors at the same corner
     - at most 20
     - 8.616
     - %
     - ff_hot
     - model, with the transistor step on the extracted core
     - met on the schematic
   * - Self-checking bench of the trim logic around the model
     - at most 0
     - 0
     - \ 
     - tt
     - RTL simulation
     - met on the schematic
   * - Reset test in Icarus, failing on any unknown output
     - at most 0
     - 0
     - \ 
     - tt
     - RTL simulation
     - met
   * - Worst setup slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0
     - 10.558
     - ns
     - tt
     - routed logic
     - met
   * - Worst hold slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0
     - 8.0967
     - ns
     - tt
     - routed logic
     - met
   * - Detailed-route violations of the trim logic
     - at most 0
     - 0
     - \ 
     - tt
     - routed logic
     - met
   * - Reference drift after trim, box method over 0-70 C
     - at most 50
     - 52.02
     - ppm/C
     - ss_cold
     - extracted core, other blocks schematic
     - missed on the schematic (stretch)
   * - Overshoot on release from 1 mA to 10 uA in 1 us
     - at most 60
     - 8.893
     - mV
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic (stretch)
   * - Phase margin of the regulation loop with boost held on
     - at least 45
     - 46.899
     - deg
     - ss_cold iload=0.001
     - extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the regulation loop with only the divider as load
     - at least 45
     - 41.359
     - deg
     - ff_hot iload=1e-05
     - extracted core, other blocks schematic
     - missed on the schematic
   * - Boost pulses for one load step and its release
     - at least 1, at most 1
     - 1
     - \ 
     - tt
     - extracted core, other blocks schematic
     - met on the schematic
   * - Boost pulses of the real-number model for one load step and its release, with the detector taken from its block run
     - at least 1, at most 1
     - 1
     - \ 
     - tt
     - model, with the transistor step on the extracted core
     - met on the schematic
   * - Highest boost level in the 50 us before the load step, so a detector resting asserted fails
     - at most 50
     - 0.010472
     - mV
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Undershoot with the detector over the plain loop's undershoot (boost held low)
     - at most 0.5
     - 0.48268
     - \ 
     - ss_cold
     - extracted core, other blocks schematic
     - met on the schematic (stretch)
   * - Overshoot on release from 1 mA to 10 uA in 1 us, within the 2 % window
     - at most 24
     - 8.893
     - mV
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Release overshoot with the detector over the plain loop's (boost and rise held low)
     - at most 1
     - 1.1392
     - \ 
     - ss_cold
     - extracted core, other blocks schematic
     - missed on the schematic
   * - Phase margin of the regulation loop with rise held on
     - at least 45
     - 46.255
     - deg
     - ss_cold iload=0.001
     - extracted core, other blocks schematic
     - met on the schematic
   * - Quiescent current at no load, 27 C, typical, within the architecture's budget
     - at most 1
     - 0.55224
     - uA
     - tt
     - extracted core, other blocks schematic
     - met on the schematic
   * - Boost pulses for one step and its release in every mismatch sample, 1.2 uF with 100 mOhm
     - at least 1, at most 1
     - 1
     - \ 
     - tt cout=1.2u esr=100m sample 1
     - extracted core, other blocks schematic
     - met on the schematic
   * - Undershoot in every mismatch sample, 1.2 uF with 100 mOhm
     - at most 50
     - 25.485
     - mV
     - tt cout=1.2u esr=100m sample 10
     - extracted core, other blocks schematic
     - met on the schematic
   * - Boost pulses for a 10 uA to 0.5 mA step into 1.2 uF with 100 mOhm, half the slope of the full step
     - at least 1, at most 1
     - 1
     - \ 
     - tt cout=1.2u esr=100m istep=0.5m
     - extracted core, other blocks schematic
     - met on the schematic
   * - Highest boost level at no load while the quiescent current is read, in every mismatch sample
     - at most 50
     - 0.0074484
     - mV
     - tt sample 3
     - extracted core, other blocks schematic
     - met on the schematic
   * - Current into the board capacitor while the quiescent current is read; a coasting output with the pass off gives the divider's -100 nA
     - at least -25
     - -48.39
     - nA
     - ff_hot
     - extracted core, other blocks schematic
     - missed on the schematic
   * - Start-up peak above the final output
     - at most 1
     - 0.019799
     - %
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Untrimmed output at no load, where pass leakage above the divider current would drive it towards vin
     - at least 1140, at most 1260
     - 1216.5
     - mV
     - ss_cold
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output slope at no load over the last 0.5 ms of the quiescent bench
     - at least -0.5, at most 0.5
     - -0.059866
     - mV/ms
     - ff_hot
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up from a slow supply ramp, 10 uA load, time from the supply passing 1.62 V to within 1 % of the final output
     - at most 1000
     - 503.43
     - us
     - ss_cold tramp=0.001
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output peak above its final value during a slow supply ramp
     - at most 1
     - 0.059394
     - %
     - ff_hot tramp=0.01
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up to within 1 % after a 10 us supply ramp, 10 uA load, with 20 % margin to the specification's 1000 us
     - at most 800
     - 693.82
     - us
     - ss_cold
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up to within 1 % of the final output after a 10 us supply ramp, 100 uA and 1 mA loads
     - at most 1000
     - 682.06
     - us
     - ss_cold rload=12k
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up peak above the final output, 100 uA and 1 mA loads
     - at most 1
     - 0.002405
     - %
     - ss_cold rload=12k
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output dip for a 10 uA to 1 mA step inside the start-up hold, the specification's 2 %
     - at most 24
     - 11.811
     - mV
     - ff_hot rstep=1.2k
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start-up to within 1 % of the final output with a 10 uA to 1 mA step inside the start-up hold
     - at most 1000
     - 651.19
     - us
     - ss_cold rstep=1.2k
     - extracted core, other blocks schematic
     - met on the schematic
   * - Time from the load step to ready, so the step falls inside the start-up hold
     - at least 100
     - 212.31
     - us
     - ff_hot rstep=1.2k
     - extracted core, other blocks schematic
     - met on the schematic
   * - Reference spread, the bandgap lines of the error budget (8, 6 and 3 mV at the output, root sum of squares) over the ratio 1.714
     - at most 6.1
     - 5.0454
     - mV
     - tt, sigma of 30 samples
     - extracted core, other blocks schematic
     - met on the schematic
   * - Error amplifier offset as the loop holds it, the error budget's 3 mV at the output over the ratio 1.714
     - at most 1.75
     - 1.0745
     - mV
     - tt, sigma of 30 samples
     - extracted core, other blocks schematic
     - met on the schematic
   * - Divider ratio spread, the error budget's 1 mV at 1.2 V times the ratio 1.714
     - at most 0.0014
     - 0.00050456
     - \ 
     - tt, sigma of 30 samples
     - extracted core, other blocks schematic
     - met on the schematic
   * - Largest output deviation from 1200 mV through 10 uA to 1 mA bursts held 0.3 ms and 1 ms, from before the step to 3 ms after the release, trimmed, 0.8 uF with 10 mOhm and 1.2 uF with 100 mOhm
     - at most 24
     - 22.319
     - mV
     - ff_hot cout=1.2u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Time outside 1176 to 1224 mV through the same bursts
     - at most 0
     - 0
     - us
     - tt cout=0.8u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Highest output while 1 mA is held, from the bottom of the dip to the release, above the output 1.5 ms into a later 1 mA load
     - at most 3
     - 1.984
     - mV
     - ff_hot cout=1.2u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output peak above the settled no-load output (end of a 40 ms run at no load) when a 1 mA load held 1.5 ms falls to none in 1 us
     - at most 24
     - 21.59
     - mV
     - ff_hot cout=1.2u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Output distance from the settled no-load output 5 ms after the same fall
     - at most 6
     - 5.991
     - mV
     - ss_cold cout=1.2u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Largest output deviation from its level before a 1 us supply step from 1.62 to 1.98 V or back, at 10 uA and at 1 mA
     - at most 24
     - 21.233
     - mV
     - ss_cold cout=0.8u
     - extracted core, other blocks schematic
     - met on the schematic
   * - Start of a 1.25 mV/us fall of vout to boost above vin/2, extracted core with its compensation and pass loads
     - at most 8
     - 7.8738
     - us
     - ff_hot
     - extracted core alone
     - met

.. rows end

Typical characteristics
-----------------------

.. typical begin: written by scripts/datasheet.tcl

Figures from the clean-clone run of .ci/run on commit 05cb372. Corners: tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with the
passives high, ff_hot is ff at 1.98 V and 70 C with the passives low.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Quiescent current, no load
     - 0.5522
     - 0.5184
     - 0.6284
     - uA
   * - Output at no load, untrimmed
     - 1213
     - 1216
     - 1208
     - mV
   * - Supply rejection at DC, 1 mA
     - 82.42
     - 77.57
     - 69.81
     - dB
   * - Supply rejection at 1 kHz, 1 mA
     - 37.4
     - 36.02
     - 38.3
     - dB
   * - Supply rejection at 10 kHz, 1 mA
     - 27.32
     - 25.07
     - 29.54
     - dB
   * - Load regulation, 10 uA to 1 mA
     - 4.748
     - 4.674
     - 4.991
     - mV
   * - Line regulation, 1.62 to 1.98 V, settled
     - 0.122
     - 0.108
     - 0.177
     - mV
   * - Output shift 1 ms after a 1.62 to 1.98 V step, 1 mA
     - 0.564
     - 2.132
     - 0.611
     - mV
   * - Undershoot, 10 uA to 1 mA in 1 us
     - 13.66
     - 13.71
     - 15.88
     - mV
   * - Undershoot with boost and rise held low
     - 29.39
     - 28.4
     - 33.41
     - mV
   * - Overshoot, 1 mA to 10 uA in 1 us
     - 8.263
     - 8.267
     - 8.893
     - mV
   * - Overshoot with boost and rise held low
     - 9.328
     - 7.257
     - 12.79
     - mV
   * - Output 100 us after the step
     - 1196
     - 1199
     - 1191
     - mV
   * - Output 1 ms after the step
     - 1201
     - 1204
     - 1196
     - mV
   * - Boost asserted after the step start
     - 7.529
     - 8.04
     - 7.519
     - us
   * - Start-up settling, 10 us ramp
     - 533.5
     - 693.8
     - 401.8
     - us
   * - Start-up settling, 1 mA load
     - 523.7
     - 673.5
     - 397.3
     - us
   * - Dip of a 1 mA step before ready
     - 11.04
     - 9.796
     - 11.81
     - mV
   * - Start-up settling after 1.62 V, 1 ms ramp
     - 372
     - 503.4
     - 261.8
     - us
   * - Start-up settling after 1.62 V, 10 ms ramp
     - 0
     - 32.12
     - 0
     - us
   * - Start-up peak, 10 ms ramp
     - 0.0487
     - 0.008109
     - 0.05939
     - %
   * - Phase margin, 10 uA
     - 76.32
     - 79.92
     - 70.83
     - deg
   * - Phase margin, 1 mA
     - 56.51
     - 51.08
     - 65.51
     - deg
   * - Crossover, 1 mA
     - 17.3
     - 16.69
     - 16.79
     - kHz
   * - Phase margin, no load
     - 43.49
     - 46.54
     - 41.36
     - deg
   * - Phase margin, 1 mA, rise held on
     - 48.33
     - 46.26
     - 52.62
     - deg

.. typical end

.. image:: step.png
   :alt: output and boost through a 10 uA to 1 mA step and its release, with the detector and with boost held low

The step plot comes from ``make plots`` at tt. With the detector, boost rises about 7.5 us after the step starts,
falls to half the supply about 200 us later and is gone after about 450 us, and the undershoot is less than half
that of the same loop with boost held low. While boost fades, the output rises by a few millivolts, because the
boost pair moves the Rc-Cc junction with its own offset.

.. image:: loop.png
   :alt: loop gain and phase at 10 uA and 1 mA with boost low

.. image:: psrr.png
   :alt: supply rejection against frequency at 1 mA

Start-up
--------

At power-up the amplifier has no tail current and the follower holds the pass device off. The bandgap's supply
check and timer hold ready low until the reference is valid and the supply has stopped rising. The reference then
rises through its RC soft-start, and the output follows it from below.

.. image:: startup.png
   :alt: vin, vout, vref and ready through a 10 us supply ramp with 10 uA

The start-up rows in the tables above cover the 10 us ramp of the specification and supply ramps of 1 ms and
10 ms. A 100 ms ramp is run in ``make crossings`` (doc/crossings.rst), where the output's peak above its final
value stays under the same 1 % at tt, ss_cold and ff_hot. The supply check stops drawing on the mirror line once
it has passed, so the end of the hold no longer moves the reference on so slow a ramp.

You can connect the load before ready. While ready is low, a follower holds the Rc-Cc junction at the amplifier
output so that the junction is at its rest level when the hold ends, and Cc is out of the loop meanwhile. The
loop is stable without Cc over the whole load range of 0 to 1 mA. The
startload bench starts the regulator from the 10 us supply ramp with 100 uA and 1 mA drawn through resistors
(12 kOhm and 1.2 kOhm), and with 10 uA and a further 1 mA switched in at 0.8 ms, 212 to 805 us before ready.
Its rows (startload_settle, startload_peak, startload_step_dip, startload_step_settle and
startload_step_in_hold) run at tt, ss_cold and ff_hot, and the table gives the figures of one run of each on the
present circuit.

.. list-table::
   :header-rows: 1

   * - Load
     - Within 1 % at tt, ss_cold, ff_hot (us)
     - Peak above final (%)
     - Dip after the step, tt, ss_cold, ff_hot (mV)
   * - 100 uA
     - 532, 682, 400
     - 0.0021 at most
     -
   * - 1 mA
     - 533, 692, 399
     - 0.033 at most
     -
   * - 10 uA, 1 mA step at 0.8 ms
     - 505, 651, 389
     -
     - 13.0, 11.5, 13.7

The step's dip is within the 2 % window (24 mV). The output stays within 1 % of its final value throughout the
step at every corner, and the loop settles after one undershoot and a smaller overshoot within about 50 us.

Trim
----

The tap index is the code plus 8, so code 0000 selects tap 8, 1000 selects tap 0 (-64 mV) and 0111 selects tap 15
(+56 mV). The segments of the divider are graded so that every code moves the output by about 8.0 mV. The divider
bench of ``make blocks`` gave steps of 7.82 to 7.98 mV at tt, ss_cold and ff_hot, and the real-number model run
through every code by the trim decoder's RTL (``make trims``, doc/model_records.rst) gives 8.03 to 8.07 mV a code
at tt. Choose the code at 27 C, 1.8 V and 100 uA, then hold it.

A code that raises the output is followed by the loop within a few hundred microseconds. A code that lowers it is
followed at the rate the load and the sink path discharge the capacitor: the trim bench of ``make crossings``
measured 16.0 to 17.8 mV/ms at 10 uA for code 1000 raised at 2 ms, at tt, ss_cold and ff_hot. After that fall
the output undershoots its new level by 14 to 15 mV and settles within 6.6 to 8.0 ms, because the Rc-Cc junction
winds up while the pass device is nearly off (doc/failures.rst, "Sink path for the return at no load").

Radio bursts
------------

One second of 2 ms, 1 mA bursts every 100 ms on a 10 uA base load draws 30.4 uA from the supply on average, and
the output stays between 1194.9 and 1230.1 mV. The release of each burst takes the output above the 2 % window
for a short time, because the regulator sinks only a few microamps of the excess charge. These figures come from the real-number
model at tt (``make burst``, doc/model_records.rst), with its parameters from block runs of the present circuit.

Load bursts and supply steps
----------------------------

The burst bench (``benches/burst.tcl``) runs the trimmed regulator on the transistors, with the extracted core and
the other blocks on their schematics. It chooses the trim code as the trimmed-error bench does, at 27 C, 1.8 V
and 100 uA, and then holds it at the corner's supply and temperature. Every load is a resistor (120 kOhm for
10 uA, 1.2 kOhm for 1 mA) whose conductance changes in 1 us. One run for each board, 0.8 uF with 10 mOhm and
1.2 uF with 100 mOhm, carries these events in turn:

- after 3 ms at 10 uA, a step to 1 mA held 0.3 ms, then 3 ms at 10 uA
- a step to 1 mA held 1 ms, then 3 ms at 10 uA
- at 10 uA, the supply from 1.62 to 1.98 V and back, each edge 1 us long and 1 ms after the last
- at the corner's supply, 1 mA for 1.5 ms, then a fall to no load in 1 us, followed for 5 ms
- at 1 mA, the same two supply steps

The settled 1 mA level is the output just before the fall to no load. The no-load level comes from a separate
40 ms run at no load, because the output takes 20 to 30 ms to reach it after start-up. The bench refuses that
level if the output still moves by more than 0.1 mV/ms over the last 5 ms of the run.

.. burst begin: written by scripts/datasheet.tcl

Figures from the clean-clone run of .ci/run on commit 05cb372, with 0.8 uF and 10 mOhm and with 1.2 uF and 100 mOhm at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.8u
     - tt, 1.2u
     - ss_cold, 0.8u
     - ss_cold, 1.2u
     - ff_hot, 0.8u
     - ff_hot, 1.2u
     - Unit
   * - Burst deviation from 1200 mV
     - 15.42
     - 15.37
     - 12.22
     - 11.81
     - 14.71
     - 22.32
     - mV
   * - Time outside 1176 to 1224 mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - us
   * - Hold rise
     - 1.703
     - 1.635
     - 1.694
     - 1.76
     - 1.914
     - 1.984
     - mV
   * - Release peak
     - 9.444
     - 14.85
     - 10.16
     - 10.6
     - 9.629
     - 21.12
     - mV
   * - Unload peak above the no-load level
     - 10.25
     - 10.49
     - 10.99
     - 10.98
     - 10.49
     - 21.59
     - mV
   * - Highest output after the fall to no load
     - 1211
     - 1211
     - 1215
     - 1215
     - 1215
     - 1226
     - mV
   * - Unload return
     - 3.303
     - 3.847
     - 5.171
     - 5.991
     - 2.185
     - 1.92
     - mV
   * - Supply step
     - 19.66
     - 14.89
     - 21.23
     - 16.2
     - 17.68
     - 13.41
     - mV

.. burst end

Burst deviation is the largest distance from 1200 mV from 50 us before the step to 3 ms after the release, and
time outside is the time outside 1176 to 1224 mV over the same span, each the worse of the 0.3 ms and 1 ms holds.
Hold rise is the highest output from the bottom of the dip to the release, above the settled 1 mA level. Release
peak is the highest output after the release, above the output before the step, and no row judges it. Unload
peak is the highest output after the fall to no load, above the no-load level, and unload return is the distance
from that level 5 ms after the fall. Supply step is the largest distance from the output before the step, up to
1 ms after it, over the four supply edges. The limits are 24 mV, 0 us, 3 mV, 24 mV, 6 mV and 24 mV in that
order, and signoff/pending lists every figure that misses its row.

Supply dips
-----------

The regulator is specified from 1.62 V. During a dip of the supply to 1.2 V for 100 us, with 10 us edges, the
bandgap's mirror loses its headroom, and the reference is held on its soft-start capacitor (685 to 690 mV at its
lowest) until about 0.4 ms after the mirror has recovered. At 1 mA the output falls to 1112 to 1120 mV, because the
pass device cannot carry 1 mA with so little across it. It is back within 2 % 1.5 us after the supply returns at
tt, 8.1 us after it at ss_cold, and by the time it returns at ff_hot.

A deeper dip is not covered. A dip to 0.7 to 0.9 V for 100 us fails at tt and ff_hot. The bandgap core comes back
at a low current when the supply returns, but its supply check has already passed and its sense path is cut, so
ready stays high and no start-up kick fires. The freeze holds vref on the soft-start capacitor for a few
milliseconds after the supply is back, and then the reference and the output are lost until a power cycle. This
was seen in single runs outside the project's benches, with 1 us edges, 10 uA through 120 kOhm on 0.8 uF with
10 mOhm and code 0000, at tt with dips to 0.7, 0.8 and 0.9 V and at ff_hot with dips to 0.8 and 0.9 V. In the
same runs, dips to 1.05 V and 1.2 V recovered, dips to 0.6 V and to 0 V restarted the regulator, and ss_cold
recovered from a dip to 0.9 V.

With 10 us edges, at 10 uA the output never leaves the 2 % window. It rises when the supply returns, then falls
below its level before the dip and comes back slowly, so 2.9 ms after the supply returns it is still 0.3 % low at
tt and ss_cold and 0.6 % low at ff_hot. With 1 us edges, the untrimmed output at 10 uA leaves the 2 % window for a
short time after the supply returns at ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure, dip to 1.2 V for 100 us
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - output before the dip, 10 uA
     - 1209.0
     - 1212.6
     - 1203.7
     - mV
   * - lowest output from the start of the dip, 10 uA
     - 1202.3
     - 1204.6
     - 1192.8
     - mV
   * - highest output after the supply returns, 10 uA
     - +0.64
     - +0.65
     - +0.98
     - %
   * - output 2.9 ms after the supply returns, 10 uA
     - -0.27
     - -0.30
     - -0.59
     - %
   * - time outside 2 % after the supply returns, 10 uA
     - 0
     - 0
     - 0
     - us
   * - lowest output from the start of the dip, 1 mA
     - 1119.9
     - 1111.9
     - 1118.2
     - mV
   * - time outside 2 % after the supply returns, 1 mA
     - 1.5
     - 8.1
     - 0
     - us

Each corner dips from its own supply (1.8, 1.62 and 1.98 V), the load is a resistor (120 kOhm or 1.2 kOhm), and
percentages are of the output before the dip. The figures at 10 uA are good to about 0.03 % (the dip bench
states its step). Each column comes from one run of the dip bench of the crossing configuration at that corner and load, on the
circuit of commit 842c331 with every block on the schematic, outside CI, for example
``signoff sim benches/crossings.toml dip --corner ss_cold --at iload=10u`` for ss_cold at 10 uA (figures vpre_mv,
dip_min_mv, return_peak_pct, return_late_pct and recover_us). ``make crossings`` runs the same cases.

Time step in a chip-level simulation
------------------------------------

Keep the maximum time step of a transient at 20 us or less from the start of the supply ramp until ready has
risen. With coarser steps, ngspice can land the Rc string's inner nodes on a false solution of the kit's
res_xhigh_po model in one step, at kilovolts, where its body resistance turns negative. The amplifier output
and the Rc-Cc junction then sit about 1 V above vin, held there by the drain junctions, and the regulator looks
dead. With a 4.2 pF soft-start capacitor, a 100 ms ramp at ss_cold with a 200 us step ended with the output at
156 mV, against 1209.2 mV with 5 us, and a 30 ms ramp with a 60 us step ended at 0.10 V on an earlier circuit
(Design review, case E6). The jump depends on the sequence of steps, so a coarse run can also pass, as both
runs do on the present circuit. On the present circuit, 100 ms ramps with 10, 20, 50 and 100 us and 30 ms ramps
with 20, 30 and 60 us gave the same end values as 5 us. The 20 us limit keeps a factor of three to the smallest
step that has failed. A run that has taken the false path shows the amplifier output (vamp) above vin after the
hold.

The operating point at time zero can land on the same false solution with the supply at 0 V, in the start-up's
3 MOhm resistor (xrk in ldo_bandgap_startup), in some mismatch samples at ss_cold. The bandgap then never starts,
ready stays low, and its mirror line sits above vin. Some other samples stop ngspice with an overflow in the
resistor model. Started from zero volts, the same samples start normally. Start such a run from zero volts (uic),
as the project's start-up, ramp and step benches do.

``make ramps`` runs 30 ms and 100 ms supply ramps at ss_cold with 10 uA, each with a maximum step of a 500th of
the ramp and with 5 us, and compares the end values. On the present circuit it gave:

.. list-table::
   :header-rows: 1

   * - Ramp
     - Maximum step
     - vout (mV)
     - vref (mV)
     - ready (mV)
     - Run time (s)
   * - 30 ms
     - 60 us
     - 1209.60
     - 701.35
     - 1620.0
     - 27
   * - 30 ms
     - 5 us
     - 1209.91
     - 701.35
     - 1620.0
     - 42
   * - 100 ms
     - 200 us
     - 1209.18
     - 701.35
     - 1620.0
     - 23
   * - 100 ms
     - 5 us
     - 1209.23
     - 701.35
     - 1620.0
     - 138

The coarse and fine runs differ by 0.31 mV and 0.05 mV at the output and by under 0.01 mV at the reference.
Neither end of Rc left the rails in any of the four runs. The script fails on a difference of more than 2 mV
at the output or the reference, or on Rc outside the rails.

Error budget
------------

Before trim, the output spread is set by mismatch. The limit is 15 mV sigma at the output. The measured figures
come from 30 fixed-seed samples at tt in the clean-clone run of commit 22fad4b (rows reference_spread,
amplifier_offset_spread, divider_ratio_spread and spread_untrimmed).

.. list-table::
   :header-rows: 1

   * - Contribution (sigma at the output)
     - Budget
     - Measured
   * - bandgap amplifier offset, mirror, pnp and resistor mismatch
     - 8, 6 and 3 mV (10.4 mV together)
     - 7.88 mV together
   * - divider mismatch
     - 1 mV
     - 0.41 mV
   * - error amplifier offset
     - 3 mV
     - 1.88 mV
   * - total
     - 10.9 mV
     - 7.81 mV, against 15 mV

After trim, with the code chosen at 27 C, 1.8 V and 100 uA and then held, the worst case over supply,
temperature, load and process must stay within 2 % (24 mV).

.. list-table::
   :header-rows: 1

   * - Contribution (worst case at the output)
     - Budget
     - Measured
   * - trim step, half of the largest step
     - 5 mV
     - 4.0 mV (``make blocks``)
   * - load regulation, 10 uA to 1 mA
     - 4 mV
     - 4.6 to 5.0 mV over the whole span (regulation bench)
   * - line regulation, 1.62 to 1.98 V
     - 4 mV
     - 0.15 mV at most once settled, 0.5 to 2.2 mV 1 ms after the supply step (regulation bench)
   * - reference drift, 0 to 70 C
     - 6 mV
     - 2.6 to 3.0 mV as ngspice models the resistors, 0.7 to 0.9 mV with their coefficient (``make blocks``)
   * - total
     - 21 mV
     - 0.83 % (10.0 mV) at tt, 70 C, 1.62 V (row error_trimmed)

With a code chosen for each of 30 mismatch samples, the trimmed error was 0.31 to 0.64 % (``make mismatch`` on commit cedf92f, not rerun on the present circuit).
doc/error_budget.rst gives each line with the run that made it.

Mismatch
--------

The detector's trip point and the boost pair's offset move with mismatch. Ten fixed-seed samples of the step
into 1.2 uF with 100 mOhm and of the quiescent bench run at tt in CI (rows detector_mismatch_pulses,
detector_mismatch_undershoot and detector_mismatch_idle). The same rows at ss_cold and ff_hot are in
benches/mismatch.toml, outside CI:

.. code-block:: text

   signoff sim signoff/ldo.toml step_detector --corner tt
   signoff sim benches/mismatch.toml step_detector iq --corner ss_cold -j 2
   signoff sim benches/mismatch.toml step_detector iq --corner ff_hot -j 2

In the clean-clone run of commit 05cb372 at tt, every sample gave exactly one boost pulse, and the undershoot was
12.6 to 25.5 mV against 50 mV, the largest in sample 10. Budget the undershoot of a chip from the largest sample,
not from the nominal step. In sample 10 the lowest point comes late, as boost fades, because the boost pair's
offset holds the Rc-Cc junction while boost lasts, and the main pair alone must then slew it. At no load
the highest boost level was 0.0064 to 0.0074 mV against 50 mV. The samples are not trimmed, so each starts from
its own untrimmed output.

No run of the present circuit at ss_cold and ff_hot is recorded. On the circuit of commit c85e2e6, with the
extracted core and the other blocks on the schematic, each of the ten samples gave exactly one boost pulse at tt,
ss_cold and ff_hot, and boost rose 8.0 to 10.5 us after the step. That circuit's undershoot and release overshoot
no longer apply, and no row judges the release overshoot of the mismatch samples.

Layout
------

.. image:: ldo_core_layout.png
   :alt: layout of the drawn core

The core is drawn by layout/ldo_core.tcl from the kit's device generators, with the main input pair as a
common-centroid cross-quad with dummies and the boost pair interdigitated between dummies.
``signoff run signoff/ldo_core.toml`` checks it with zero DRC errors in Magic and KLayout, an LVS match in netgen
and its own detector-delay row.
