# panrail-ldo

panrail-ldo is an always-on 1.2 V low-dropout regulator for the retention and wake-up domain of a SKY130
microcontroller. It runs from the 1.8 V rail (1.62 to 1.98 V) at 0 to 70 C into an off-chip 1 uF capacitor, draws
under 1.6 uA, and holds its output through 10 uA to 1 mA load steps. A Banba bandgap sets a 0.70 V reference, a
4-bit trimmed divider closes the loop, and a flipped-voltage-follower (FVF) detector, AC-coupled to the output,
raises the error amplifier's tail current while a load step lasts. A second comparator on the same FVF node sees
a rising output and raises the tail again for the release, and every boosted path fades with its control level
through long devices, so the output holds its 2 % window through the whole burst.

```
                 vref           vamp             vgate
  ┌──────────┐  ┌───────────┐     ┌──────────┐     ┌──────────┐
  │ bandgap  ├──┤-  erramp  ├──┬──┤ follower ├─────┤   pass   ├──┬──── vout
  │ start-up │  │+  tail B  │  │  └──────────┘     └──────────┘  │
  │  ready   ├─►│ boost rise│  Rc ── junc ── Cc ── vin           │
  └────┬─────┘  └─┬────▲──▲─┘        ▲                           │
       │ vbn vbp  │ vfb│  │          └── boost pair / hold follower
       └─► bias   │    └──┴─────── detector (FVF) ◄── Ccap ──────┤
                  │                                              │
            ┌─────┴───────────────┐  sel[15:0]  ┌──────────┐     │
            │ divider, 16 taps    │◄────────────┤ trimdec  │◄── trim[3:0], trim_valid
            │ 12 MOhm, Cff        │◄──────────────────────────────┘
            └─────────────────────┘
```

## Results

<!-- results begin: written by scripts/readme_results.tcl -->
Figures from `signoff run signoff/ldo.toml` as .ci/run ran it on a clean clone of commit 05cb372 with an empty HOME. Every row simulates the drawn core (ldo_erramp,
ldo_buffer and ldo_detector) from its capacitance extraction and the other blocks from their transistor netlists
in ip/, which signoff's status words call "on the schematic". The model's rows come from the real-number model
beside a transistor step, the logic's from RTL simulation and the flow's from the routed decoder. Every missed
row stands in signoff/pending, and doc/datasheet.rst names the source of each row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current at no load, 27 C, typical | at most 1.6 | 0.55224 | uA | tt | 0.55224 | 0.55224 | met on the schematic |
| Output spread before trim, 3 sigma at most 45 mV (sigma at most 15 mV), typical, mismatch | at most 15 | 8.6899 | mV | tt, sigma of 30 samples | 8.6899 | 8.6899 | met on the schematic |
| Output error after trim at 27 C and 1.8 V, held over 1.62-1.98 V, 0-70 C and 10 uA-1 mA | at most 2 | 0.8358 | % | tt temp=70 vdd=1.62 | 0.3475 | 0.8358 | met on the schematic |
| Undershoot for a 10 uA to 1 mA load step in 1 us, extracted core | at most 50 | 15.883 | mV | ff_hot | 13.661 | 15.883 | met on the schematic |
| Phase margin of the regulation loop at 10 uA and at 1 mA | at least 45 | 51.084 | deg | ss_cold iload=0.001 | 51.084 | 79.922 | met on the schematic |
| DC PSRR at 1 mA and 1.8 V | at least 40 | 69.809 | dB | ff_hot vdd=1.8 | 69.809 | 82.421 | met on the schematic |
| Start-up to within 1% of the final output after a 10 us supply ramp, 10 uA load | at most 1000 | 693.82 | us | ss_cold | 401.83 | 693.82 | met on the schematic |
| Untrimmed output at 100 uA, typical, inside the trim reach with the 3 sigma spread | at least 1185, at most 1215 | 1204.2 | mV | tt | 1204.2 | 1204.2 | met on the schematic |
| Settled output shift over 10 uA-1 mA and 1.62-1.98 V in one run | at most 12 | 4.991 | mV | ff_hot | 4.674 | 4.991 | met on the schematic |
| Phase margin of the reference's own amplifier loop | at least 45 | 58.78 | deg | ff_hot | 58.78 | 60.027 | met on the schematic |
| Real-number model undershoot against the transistors at the same corner | at most 20 | 8.616 | % | ff_hot | 4.291 | 8.616 | met on the schematic |
| Self-checking bench of the trim logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reset test in Icarus, failing on any unknown output | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim logic at the slow and fast corners, 5% derate | at least 0 | 10.558 | ns | tt | 10.558 | 10.558 | met |
| Worst hold slack of the routed trim logic at the slow and fast corners, 5% derate | at least 0 | 8.0967 | ns | tt | 8.0967 | 8.0967 | met |
| Detailed-route violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reference drift after trim, box method over 0-70 C | at most 50 | 52.02 | ppm/C | ss_cold | 44.76 | 52.02 | missed on the schematic (stretch) |
| Overshoot on release from 1 mA to 10 uA in 1 us | at most 60 | 8.893 | mV | ff_hot | 8.263 | 8.893 | met on the schematic (stretch) |
| Phase margin of the regulation loop with boost held on | at least 45 | 46.899 | deg | ss_cold iload=0.001 | 46.899 | 72.95 | met on the schematic |
| Phase margin of the regulation loop with only the divider as load | at least 45 | 41.359 | deg | ff_hot iload=1e-05 | 41.359 | 46.542 | missed on the schematic |
| Boost pulses for one load step and its release | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Boost pulses of the real-number model for one load step and its release, with the detector taken from its block run | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Highest boost level in the 50 us before the load step, so a detector resting asserted fails | at most 50 | 0.010472 | mV | ff_hot | 0.0064514 | 0.010472 | met on the schematic |
| Undershoot with the detector over the plain loop's undershoot (boost held low) | at most 0.5 | 0.48268 |  | ss_cold | 0.46475 | 0.48268 | met on the schematic (stretch) |
| Overshoot on release from 1 mA to 10 uA in 1 us, within the 2 % window | at most 24 | 8.893 | mV | ff_hot | 8.263 | 8.893 | met on the schematic |
| Release overshoot with the detector over the plain loop's (boost and rise held low) | at most 1 | 1.1392 |  | ss_cold | 0.69515 | 1.1392 | missed on the schematic |
| Phase margin of the regulation loop with rise held on | at least 45 | 46.255 | deg | ss_cold iload=0.001 | 46.255 | 66.243 | met on the schematic |
| Quiescent current at no load, 27 C, typical, within the architecture's budget | at most 1 | 0.55224 | uA | tt | 0.55224 | 0.55224 | met on the schematic |
| Boost pulses for one step and its release in every mismatch sample, 1.2 uF with 100 mOhm | at least 1, at most 1 | 1 |  | tt cout=1.2u esr=100m sample 1 | 1 | 1 | met on the schematic |
| Undershoot in every mismatch sample, 1.2 uF with 100 mOhm | at most 50 | 25.485 | mV | tt cout=1.2u esr=100m sample 10 | 12.642 | 25.485 | met on the schematic |
| Boost pulses for a 10 uA to 0.5 mA step into 1.2 uF with 100 mOhm, half the slope of the full step | at least 1, at most 1 | 1 |  | tt cout=1.2u esr=100m istep=0.5m | 1 | 1 | met on the schematic |
| Highest boost level at no load while the quiescent current is read, in every mismatch sample | at most 50 | 0.0074484 | mV | tt sample 3 | 0.0064386 | 0.0074484 | met on the schematic |
| Current into the board capacitor while the quiescent current is read; a coasting output with the pass off gives the divider's -100 nA | at least -25 | -48.39 | nA | ff_hot | -48.39 | 22.695 | missed on the schematic |
| Start-up peak above the final output | at most 1 | 0.019799 | % | ff_hot | 0.013224 | 0.019799 | met on the schematic |
| Untrimmed output at no load, where pass leakage above the divider current would drive it towards vin | at least 1140, at most 1260 | 1216.5 | mV | ss_cold | 1207.8 | 1216.5 | met on the schematic |
| Output slope at no load over the last 0.5 ms of the quiescent bench | at least -0.5, at most 0.5 | -0.059866 | mV/ms | ff_hot | -0.059866 | 0.027902 | met on the schematic |
| Start-up from a slow supply ramp, 10 uA load, time from the supply passing 1.62 V to within 1 % of the final output | at most 1000 | 503.43 | us | ss_cold tramp=0.001 | 0 | 503.43 | met on the schematic |
| Output peak above its final value during a slow supply ramp | at most 1 | 0.059394 | % | ff_hot tramp=0.01 | 0.0081088 | 0.059394 | met on the schematic |
| Start-up to within 1 % after a 10 us supply ramp, 10 uA load, with 20 % margin to the specification's 1000 us | at most 800 | 693.82 | us | ss_cold | 401.83 | 693.82 | met on the schematic |
| Start-up to within 1 % of the final output after a 10 us supply ramp, 100 uA and 1 mA loads | at most 1000 | 682.06 | us | ss_cold rload=12k | 397.33 | 682.06 | met on the schematic |
| Start-up peak above the final output, 100 uA and 1 mA loads | at most 1 | 0.002405 | % | ss_cold rload=12k | 2.5848e-05 | 0.002405 | met on the schematic |
| Output dip for a 10 uA to 1 mA step inside the start-up hold, the specification's 2 % | at most 24 | 11.811 | mV | ff_hot rstep=1.2k | 9.7959 | 11.811 | met on the schematic |
| Start-up to within 1 % of the final output with a 10 uA to 1 mA step inside the start-up hold | at most 1000 | 651.19 | us | ss_cold rstep=1.2k | 387.81 | 651.19 | met on the schematic |
| Time from the load step to ready, so the step falls inside the start-up hold | at least 100 | 212.31 | us | ff_hot rstep=1.2k | 212.31 | 805.13 | met on the schematic |
| Reference spread, the bandgap lines of the error budget (8, 6 and 3 mV at the output, root sum of squares) over the ratio 1.714 | at most 6.1 | 5.0454 | mV | tt, sigma of 30 samples | 5.0454 | 5.0454 | met on the schematic |
| Error amplifier offset as the loop holds it, the error budget's 3 mV at the output over the ratio 1.714 | at most 1.75 | 1.0745 | mV | tt, sigma of 30 samples | 1.0745 | 1.0745 | met on the schematic |
| Divider ratio spread, the error budget's 1 mV at 1.2 V times the ratio 1.714 | at most 0.0014 | 0.00050456 |  | tt, sigma of 30 samples | 0.00050456 | 0.00050456 | met on the schematic |
| Largest output deviation from 1200 mV through 10 uA to 1 mA bursts held 0.3 ms and 1 ms, from before the step to 3 ms after the release, trimmed, 0.8 uF with 10 mOhm and 1.2 uF with 100 mOhm | at most 24 | 22.319 | mV | ff_hot cout=1.2u | 11.806 | 22.319 | met on the schematic |
| Time outside 1176 to 1224 mV through the same bursts | at most 0 | 0 | us | tt cout=0.8u | 0 | 0 | met on the schematic |
| Highest output while 1 mA is held, from the bottom of the dip to the release, above the output 1.5 ms into a later 1 mA load | at most 3 | 1.984 | mV | ff_hot cout=1.2u | 1.635 | 1.984 | met on the schematic |
| Output peak above the settled no-load output (end of a 40 ms run at no load) when a 1 mA load held 1.5 ms falls to none in 1 us | at most 24 | 21.59 | mV | ff_hot cout=1.2u | 10.247 | 21.59 | met on the schematic |
| Output distance from the settled no-load output 5 ms after the same fall | at most 6 | 5.991 | mV | ss_cold cout=1.2u | 1.92 | 5.991 | met on the schematic |
| Largest output deviation from its level before a 1 us supply step from 1.62 to 1.98 V or back, at 10 uA and at 1 mA | at most 24 | 21.233 | mV | ss_cold cout=0.8u | 13.414 | 21.233 | met on the schematic |
<!-- results end -->

![vout with the detector and with boost and rise held low, and boost, through a 10 uA to 1 mA step at 2 ms and its release at 3 ms, tt, extracted core](doc/step.png)

The plot comes from `make plots` (the step bench at tt, with the extracted core and the other blocks on the schematic), which writes the waveforms in the same run that prints the figures.

![trimmed vout against the 2 % window through a 0.3 ms and a 1 ms burst of 1 mA, each followed by 3 ms at 10 uA, and the load current, tt, 0.8 uF, extracted core](doc/burst.png)

The whole-burst plot comes from the burst bench's run at tt with 0.8 uF (`scripts/plot_burst.tcl` on its run folder), with the trim code that the bench chose at 27 C and 1.8 V.

In the clean-clone run of the table, of commit 05cb372, `signoff run signoff/ldo.toml` took 1492 s for the rows and 1043 s for the six planted faults (6 of 6 caught), and it ended SIGNOFF OPEN. Every row it missed stands in signoff/pending with its figure and reason (the no-load margin at tt and ff_hot, the no-load capacitor current at ff_hot and the release share at ss_cold). The stretch row drift_trimmed was missed at ss_cold as ngspice models the resistors, see doc/error_budget.rst. `signoff run signoff/ldo_core.toml` ended SIGNOFF PASS in the same run (DRC, LVS, extraction, the core's row at three corners and the layout fault). The datasheet, doc/datasheet.rst, gives every row with its source, the typical characteristics and the burst figures at each corner from the same run.

The whole .ci/run took 42.3 min on 8 cores, over its 30-minute budget. The burst bench (six runs of about 4 to 4.5 min), the model bench's new extraction runs (up to 7 min a corner, and again in the model fault at every corner), the start-up-under-load bench and the longer holds of the regulation bench added about 4,000 core-seconds to the rows, which now take about 10,000. Bringing CI back under 30 minutes is not done yet.

## Open items

signoff/pending lists every row and part that is not met, with its figure. The ones a user must know about:

- With only the divider as load, the phase margin is under 45 degrees at ff_hot and, since the soft-start
  capacitor was cut to 3.0 pF, at tt. The loop bench reads this case 3 ms into a start-up that has not settled at
  no load; three recorded attempts on Rc and Cc fired the detector on a fast supply step.
- When the load falls to zero, the loop lags and the output ends a few millivolts above its no-load level. The
  sink path brings it back, but the quiescent bench's read window at 10 ms still sees the capacitor discharging
  at ff_hot. A downward trim code shows the same wind-up.
- After a 1 mA load falls to none with 1.2 uF at ff_hot, the output rises to about 1226 mV, above the 2 %
  window around 1200 mV, although it stays within 24 mV of its own no-load level (1204 mV there) and is back
  within 6 mV of it 5 ms later (burst bench, see the datasheet).
- The release overshoot with the detector is above the plain loop's at ss_cold (release_share), because the
  plain loop has not recovered from the step when the load is released. Both stay well inside the 2 % window.
- A supply dip to 1.2 V for 100 us at 1 mA takes the output down to about 1.11 V, because the pass device cannot
  carry 1 mA with 1.2 V across the regulator (see the datasheet).
- A deeper supply dip, to 0.7 to 0.9 V for 100 us, is not recovered at tt and ff_hot. The bandgap comes back at a
  low current with ready still high, so a few milliseconds after the supply is back the reference and then the
  output are lost, until a power cycle restarts the regulator (datasheet, "Supply dips").
- The crossing page (doc/crossings.rst) and its pending rows come from the circuit before the rising-output
  path and have not been rerun.

## Drawn core

The core (ldo_erramp, ldo_buffer and ldo_detector) is drawn by one Magic Tcl script, `layout/ldo_core.tcl`, from
the kit's device generators, and `make layout` writes `build/layout/ldo_core.gds`. A table in the script gives each
device its size, row and nets. Devices are packed left to right in rows, each row with a channel of metal3 tracks
below it for sources and drains and one above it for gates, and a net that reaches several channels gets a metal4
trunk beside its last terminal. The detector's inner nodes move on a few nA, so they get narrow tracks next to
their devices to keep their wiring capacitance small.

The main input pair is split into four units placed as a common-centroid cross-quad over two rows (dummy, vfb,
vref, dummy above, and dummy, vref, vfb, dummy below). The PMOS mirror is interdigitated with dummies in the row
above it. The boost pair is split into four 5 um units placed as vfb, vref, vref, vfb between two dummies at the
start of its row, so neither side sits beside an unlike device. The follower of the buffer sits in its own p-well
over deep n-well with its body tied to its source. Every well and guard ring is tied inside the cell, and every
port is labelled on metal in the top cell. Compensation, divider, bandgap and pass device stay schematic.

To add a device, add its line to the table. Rows are placed bottom up by number, and the channels, tracks and
trunks follow from the nets. The capacitors must stay in the top row, because the trunks and their top plates are
both on metal4, so a new row of transistors takes the capacitors' number and theirs goes up by one. Units of one
device need equal lengths and the same four nets, and a dummy has all four on vss (vin for PMOS), so the
schematic keeps one line for each device.

| Result | Value |
|---|---|
| Area | 29,172 um2 (drawn core, Magic) |
| DRC | 0 errors in Magic and 0 in KLayout |
| LVS | netgen match with 13 ports (dummies dropped, units merged) |
| Wiring capacitance (pex, capacitance only) | extracted in every sign-off run and simulated with the core in every row |

`signoff run signoff/ldo_core.toml` checks the layout and runs the core's own row (the detector's delay for a
1.25 mV/us fall of vout, with the compensation and pass device as loads). Its planted fault swaps two gates of the
cross-quad, and LVS catches it. Every row of signoff/ldo.toml simulates the extracted core.

![layout of the drawn core](doc/ldo_core_layout.png)

## Trim decoder

The trim decoder (`rtl/ldo_trimdec.sv`) turns trim[3:0] and trim_valid into the one-hot tap select sel[15:0] of
the divider. The tap index is the trim code with its sign bit inverted (trim + 8), and a low trim_valid selects
tap 8 whatever trim holds. The logic is combinational on the vin rail and static once the fuse bank is read.

`make flow` runs `flow/flow.tcl`, which takes the decoder through the stock OpenROAD flow on sky130hd with
`flow/config.mk` and `flow/ldo_trimdec.sdc` (build/flow holds the results). A virtual clock of 20 ns bounds every
input to output path with 4 ns of input and output delay. The flow repairs and times the ss 100 C 1.60 V and the
ff -40 C 1.95 V Liberty together, with a 5 % derate. Port buffers are left out, because every cell leaks on the
always-on rail. After the flow, the script times the routed block on its extracted wires at both corners and
prints the figures below. It also runs the routed netlist in Icarus with the kit's cell models, once with the
reset test and once against the one-hot rule for all 32 input codes.

| Figure | Meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst slack over every output at both corners |
| route_violations | violations left by the detailed router |
| netlist_differences | lines in which ip/ldo_trimdec.spice and the netlist generated from the routed logic differ |
| gate_unknown_outputs, gate_wrong_outputs | the reset test on the routed netlist |
| gate_mismatches | input codes for which the routed netlist breaks the one-hot rule |

The script exits non-zero when any of these fails. The flow takes about a minute on two cores.

The transistor netlist `ip/ldo_trimdec.spice` is generated by `flow/netlist_spice.tcl` from the routed netlist.
Tap and fill cells are dropped, and every cell gets VPWR and VPB on vin, VGND and VNB on vss. After a change to the
RTL or the flow settings, run `make flow trimdec-netlist` and commit the new netlist, because the flow bench fails
while the two differ. The taps bench of `make blocks` drives this netlist through all 32 input states into the
divider, and checks the selects and the decoder's supply current against its 1 nA budget.

The reset test (`benches/reset.tcl`, testbench `benches/reset_tb.sv`) holds trim_valid low and drives trim with x,
z and a mix of both. It prints unknown_outputs, the outputs that are x or z, and wrong_outputs, the known outputs
off tap 8. Given a netlist path, it runs that gate-level netlist with the kit's cell models instead of the RTL.

## Real-number model

`model/ldo_model.sv` is a SystemVerilog model of the whole regulator with real-valued states for vout (the board
capacitor behind its ESR), vgate, vamp, the Rc-Cc junction, the divider's tap node, boost and rise. The pass device
and the follower's currents come from tables, and the amplifier's currents into vamp and the junction from tables
over the input difference and the level of boost and of rise, so every boosted path fades with its level as the
long devices on the circuit make it. The boost pair's current into the junction also follows the junction's own
level, because its output conductance is far above 1/Rc. The detector is a threshold on the output's falling slope with its delay, hold
and release (boost), and a second threshold on the rising slope with its own (rise). The sink pulls its current from
the output while the pass current is under its threshold, both taken from a sweep of the pass gate on the sink and
pass blocks. A rising boost edge also kicks the bias line vbn, the reference and the pair's gates, so the model adds
the currents into vamp, vgate, the junction and the tap, and the reference's dip, that a boost edge on the drawn core
with the bandgap's own bias gives beyond the static tables. The board capacitor, its ESR and the step come from
benches/board.spice and benches/step_circuit.inc. The command bench `model` (`benches/model.tcl`) takes every
parameter from block runs at the corner it is given, builds the model with Verilator in its run folder, runs the
model's 10 uA to 1 mA step and the transistor step at the same corner, and prints model_undershoot_mv,
transistor_undershoot_mv, undershoot_error_pct, the model's boost_pulses, its overshoot after the release and its
rise_pulses. Both steps leave their waveforms in the run folder (model_wave.dat, transistors.dat and
transistors_wave.dat) for an overlay. The bench `logic` drives the trim decoder's RTL around the same model through
every code and with trim_valid low, and prints failures.

Records too long for CI run on the model at tt and are written to doc/model_records.rst: `make burst` (one second
of 2 ms, 1 mA bursts every 100 ms, with one burst on the transistors beside the model's first) and `make trims`
(every trim code).

## Tools you need

The project's sign-off is the `signoff` command installed on the design machines (`signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items
in signoff/pending. Besides signoff you need ngspice, Magic, netgen, KLayout, tclsh, make, gnuplot (for the plots),
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under
`$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make sim` | the whole regulator at tt: start-up, a 10 uA to 1 mA step and its release, figures printed, build/step.png of vout with the detector and with boost held low, and of boost |
| `make test` | the measurement tests (tests/run_tests.tcl), `signoff run` on every configuration in signoff/, then the open items |
| `.ci/run` | installs the Debian packages the project uses, checks the machine's tools, then `make test` |
| `make flow` | the trim decoder through the OpenROAD flow in build/flow, with its timing, routing and gate-level checks (`make trimdec-netlist` then regenerates ip/ldo_trimdec.spice) |
| `make plots` | `make sim`, then the burst, PSRR, start-up and loop benches at tt, and the committed plots in doc/ |
| `make burst`, `make trims` | the model's records in doc/model_records.rst |
| `make layout` | the drawn core's GDS in build/layout from layout/ldo_core.tcl (`make layout-plot` redraws doc/ldo_core_layout.png) |
| `make blocks` | the block benches (bandgap, bandgap loop, detector, divider taps) against the blocks' own budgets, outside CI; its misses stand in signoff/pending |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, the board capacitor at both ends, a late trim_valid, the 100 ms ramp and the supply dips, outside CI (7.3 min with `JOBS=7` on 8 cores, `JOBS=N` runs N at once); writes doc/crossings.rst |
| `make ramps` | 30 ms and 100 ms supply ramps at ss_cold, each with a maximum step of a 500th of the ramp and with 5 us, compared by scripts/ramps.tcl, outside CI (about 4 min, one run at a time); the datasheet's time-step section gives the figures |
| `make mismatch` | 30 mismatch samples of the trimmed error (a code chosen for each sample) and of the step at tt, and 10 of the detector's step into 1.2 uF and of its idle level at ss_cold and ff_hot, on the extracted core, outside CI; the datasheet's mismatch section gives the detector's figures |

## Changes from the architecture

The block ports follow the architecture's table except where listed here; doc/failures.rst gives the cause of each.

| Block | Change | Why |
|---|---|---|
| ldo_comp | ports `vamp junc vin vss` | the Rc-Cc junction is a port, so the boost pair and the start-up hold follower can drive it; vss is the resistors' body |
| ldo_erramp | ports `vin vss inp inn out junc vbn boost ready` | the boost path is a second input pair on tail B whose output drives junc, and boost also adds 120 nA to the main pair's tail; a unity-gain follower presets junc while ready is low |
| ldo_core | ports `vin vss vref vfb vbn vbp vamp vgate vout junc ready boost` | carries junc and ready to the amplifier, and brings boost out for the benches |
| ldo_bandgap | ports `vin vss vref vbn vbp ready`, parameter `rscale` | the bandgap generates ready, the end of the start-up hold, once its supply check has passed, the supply has stopped rising and its timer has run; rscale applies the kit's resistor coefficient as a length scale (1 by default) |
| ldo_buffer | pull-down raised from 80 to 160 nA while boost lasts, not more | a 2 uA boost shifted the follower's Vgs at release and fired the detector again |
| ldo_detector | Ccap 5.2 pF, not about 1 pF | trips near 0.37 mV/us at ff_hot, so half the slope of a 1 mA step into 1.2 uF still fires it, while 5.4 pF already fires on the output's dip after a fast supply step at ss_cold |
| ldo_divider | resistors 1.41 um wide, 4397 um2 above the taps and 6383 um2 below, not 1000 um2 a side | the kit's models give res_xhigh_po a mismatch coefficient of 4.64 % um, so 1000 um2 a side spent nearly the whole 1 mV of the budget |
| ldo_divider | Cff 5.7 pF, not 0.5 pF | holds vfb against the gate charge of the boost pair when tail B switches, and returns the phase advance that the 1.2 pF of the string takes at the no-load crossover |
| ldo_comp | Rc 32 MOhm, Cc 45 pF | puts the zero near the no-load crossover for a 45 degree margin there (41.5 degrees at ff_hot, listed) |
| ldo_sink | a block the architecture does not have, ports `vin vss vgate vout vbn` | compares one pass finger with about 1 nA from vbn and pulls about 3.5 uA from the output while the pass carries under about 23 nA, so an output left high at no load or by a downward trim code returns sooner; it draws about 1 nA at rest |
| ldo_bandgap | reference amplifier load of three times the W/L of its sink, supply check cut once it passes, 15 pF timer capacitor, and a freeze that holds vref on its capacitor while the mirror has lost its headroom | keeps the input pair saturated at fs 70 C, keeps the end of the hold from lifting the reference on a 100 ms ramp, and keeps the reference through a supply dip to 1.2 V |
| ldo (top) | `ldo` is `ldo_loop` with its two vfb ports joined | `ldo_loop` splits vfb and brings boost out, so the loop bench can break the loop at vfb and hold boost on |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail, also the supply of the trim decoder |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, to the off-chip capacitor |
| trim3..trim0 | input | 1.8 V logic | output trim, two's complement, 8 mV a step, 0000 nominal, 1000 is -64 mV, 0111 is +56 mV |
| trim_valid | input | 1.8 V logic | low selects the nominal tap whatever trim holds |

A downward trim change is followed at about 16 to 18 mV/ms at 10 uA, the load's 12.6 mV/ms and the sink path's
few microamps together. The regulator sinks no more than that.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ldo.spice is the top level |
| layout/ | the Magic script that draws the core |
| rtl/ | the trim decoder in SystemVerilog |
| model/ | the real-number model and its SystemVerilog testbenches |
| flow/ | the decoder's OpenROAD flow settings, constraints and scripts, and the SPICE netlist generator |
| benches/ | ngspice testbenches, their measurement includes (benches/measure), the Tcl trim and burst benches and the decoder's Icarus testbenches |
| signoff/ | ldo.toml, the locked limits ldo.limits.toml and the open items in pending |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet, design review, error budget, crossings, model records, design failures, plots |
| scripts/ | plots, and the generators of the README's and the datasheet's tables, the crossing page and the model records |
