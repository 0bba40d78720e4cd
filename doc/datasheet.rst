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

The regulator cannot sink current. An output above its target comes down only as fast as the load discharges the
capacitor, which is 12.6 mV/ms at 10 uA and about 0.1 mV/ms at no load, where only the divider draws current.

Electrical characteristics
--------------------------

Every row of the specification and of the project, with its limit and its worst case over the corners where it
runs. Corners: tt is typical at 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with resistors and capacitors high,
ff_hot is ff at 1.98 V and 70 C with resistors and capacitors low. The status column is signoff's own wording, in
which "on the schematic" covers the extracted core too. A row that is missed stands in signoff/pending with its
reason.

.. rows begin: written by scripts/datasheet.tcl

.. rows end

Typical characteristics
-----------------------

.. typical begin: written by scripts/datasheet.tcl

.. typical end

.. image:: step.png
   :alt: output and boost through a 10 uA to 1 mA step and its release, with the detector and with boost held low

The step plot comes from ``make plots`` at tt. With the detector, boost rises about 7 us after the step starts and
fades over about 180 us, and the undershoot is less than half that of the same loop with boost held low.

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
10 ms. A 100 ms ramp is run only in ``make crossings`` (doc/crossings.rst): its output peak is 0.92 % at tt and
1.40 % at ff_hot, over the 1 % that the faster ramps meet. On so slow a ramp the start-up hold ends with the supply
near 1.47 V, and that moves the bandgap's core by about 1.2 % for 200 us, which the output follows and then sheds
at only the load's rate.

Trim
----

The tap index is the code plus 8, so code 0000 selects tap 8, 1000 selects tap 0 (-64 mV) and 0111 selects tap 15
(+56 mV). The segments of the divider are graded so that every code moves the output by about 8.0 mV. The divider
bench of ``make blocks`` gave steps of 7.87 to 7.98 mV at tt, ss_cold and ff_hot. Choose the code at 27 C, 1.8 V and
100 uA, then hold it.

A code that raises the output is followed by the loop within a few hundred microseconds. A code that lowers it is
followed only at the rate the load discharges the capacitor: the trim bench of ``make crossings`` measured
12.6 mV/ms at 10 uA for code 1000 raised at 2 ms, at tt, ss_cold and ff_hot. After that fall the output overshoots
its new level by 14 to 16 mV and settles within 8.1 to 9.3 ms, because the Rc-Cc junction winds up while the pass
device is off (doc/failures.rst, "Output leaves regulation at no load").

Radio bursts
------------

One second of 2 ms, 1 mA bursts every 100 ms on a 10 uA base load draws 30.4 uA from the supply on average, and
the output stays between 1198.7 and 1233.4 mV. The release of each burst takes the output above the 2 % window
for a short time, because the regulator cannot sink the excess charge. These figures come from the real-number
model at tt (``make burst``, doc/model_records.rst), with its parameters from block runs of the present circuit.

Supply dips
-----------

The regulator is specified from 1.62 V. A dip of the supply to 1.2 V for 100 us pulls the reference to about
0.41 V, because the bandgap's mirror needs about 1.45 V. At 1 mA the output then falls to 935 mV at tt (912 mV at
ss_cold and 984 mV at ff_hot) and is back within 2 % 366 us after the supply returns (482 and 717 us). At 10 uA it
stays within 0.6 %. These figures come from the dip bench at tt, ss_cold and ff_hot, run on the schematic of every
block, outside CI (``make crossings``).

Error budget
------------

Before trim, the output spread is set by mismatch. The limit is 15 mV sigma at the output. After trim the worst
case over supply, temperature, load and process must stay within 2 % (24 mV). doc/error_budget.rst gives each line
of both budgets with its measured figure and the run that made it. The rows reference_spread,
amplifier_offset_spread, divider_ratio_spread, spread_untrimmed and error_trimmed in the table above hold the
measured figures of the present circuit.

Layout
------

.. image:: ldo_core_layout.png
   :alt: layout of the drawn core

The core is drawn by layout/ldo_core.tcl from the kit's device generators, with the main input pair as a
common-centroid cross-quad with dummies. ``signoff run signoff/ldo_core.toml`` checks it with zero DRC errors in
Magic and KLayout, an LVS match in netgen and its own detector-delay row.
