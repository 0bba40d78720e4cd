# panrail-ldo

panrail-ldo is an always-on 1.2 V low-dropout regulator for the retention and wake-up domain of a SKY130
microcontroller. It runs from the 1.8 V rail (1.62 to 1.98 V) at 0 to 70 C into an off-chip 1 uF capacitor, draws
under 1.6 uA, and holds its output through 10 uA to 1 mA load steps. A Banba bandgap sets a 0.70 V reference, a
4-bit trimmed divider closes the loop, and a flipped-voltage-follower (FVF) detector, AC-coupled to the output,
switches extra tail current into the error amplifier while a load step lasts.

```
                 vref           vamp             vgate
  ┌──────────┐  ┌───────────┐     ┌──────────┐     ┌──────────┐
  │ bandgap  ├──┤-  erramp  ├──┬──┤ follower ├─────┤   pass   ├──┬──── vout
  │ start-up │  │+  tail B  │  │  └──────────┘     └──────────┘  │
  │  ready   ├─►│  boost ▲  │  Rc ── junc ── Cc ── vin           │
  └────┬─────┘  └─┬──────┼──┘        ▲                           │
       │ vbn vbp  │ vfb  │           └── boost pair / hold follower
       └─► bias   │      └──────── detector (FVF) ◄── Ccap ──────┤
                  │                                              │
            ┌─────┴───────────────┐  sel[15:0]  ┌──────────┐     │
            │ divider, 16 taps    │◄────────────┤ trimdec  │◄── trim[3:0], trim_valid
            │ 12 MOhm, Cff        │◄──────────────────────────────┘
            └─────────────────────┘
```

## Results

<!-- results begin: written by scripts/readme_results.tcl -->
<!-- results end -->

![vout and boost through a 10 uA to 1 mA step at 2 ms and its release at 3 ms, tt, schematic](doc/step.png)

The plot comes from `make plots` (the step bench at tt, on the schematic).

## Tools you need

The project's sign-off is the `signoff` command installed on the design machines (`signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items
in signoff/pending. Besides signoff you need ngspice, tclsh, make, gnuplot (for `make sim` only) and the sky130A PDK
under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make sim` | the whole regulator at tt: start-up, a 10 uA to 1 mA step and its release, figures printed, build/step.png of vout and boost |
| `make test` | the measurement tests (tests/run_tests.tcl), `signoff run` on every configuration in signoff/, then the open items |
| `.ci/run` | installs the Debian packages the project uses, checks the machine's tools, then `make test` |
| `make blocks` | the block benches (bandgap, bandgap loop, detector, divider taps) against the blocks' own budgets, outside CI; its misses stand in signoff/pending |

## Changes from the architecture

The block ports follow the architecture's table except where listed here; doc/failures.rst gives the cause of each.

| Block | Change | Why |
|---|---|---|
| ldo_comp | ports `vamp junc vin vss` | the Rc-Cc junction is a port, so the boost pair and the start-up hold follower can drive it; vss is the resistors' body |
| ldo_erramp | ports `vin vss inp inn out junc vbn boost ready` | the boost path is a second input pair on tail B whose output drives junc; a unity-gain follower presets junc while ready is low |
| ldo_core | ports `vin vss vref vfb vbn vbp vamp vgate vout junc ready boost` | carries junc and ready to the amplifier, and brings boost out for the benches |
| ldo_bandgap | ports `vin vss vref vbn vbp ready`, parameter `rscale` | the bandgap's timer generates ready, the end of the start-up hold; rscale applies the kit's resistor coefficient as a length scale (1 by default) |
| ldo_buffer | ports `vin vss in out vbn`, no boost | a boosted pull-down shifted the follower's Vgs at release and fired the detector again; the follower runs at a fixed 80 nA |
| ldo_divider | Cff 5 pF, not 0.5 pF | holds vfb against the gate charge of the boost pair when tail B switches |
| ldo_comp | Rc 32 MOhm, Cc 45 pF | puts the zero near the no-load crossover for a 45 degree margin there |
| ldo (top) | `ldo` is `ldo_loop` with its two vfb ports joined | `ldo_loop` splits vfb and brings boost out, so the loop bench can break the loop at vfb and hold boost on |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail, also the supply of the trim decoder |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, to the off-chip capacitor |
| trim3..trim0 | input | 1.8 V logic | output trim, two's complement, 8 mV a step, 0000 nominal, 1000 is -64 mV, 0111 is +56 mV |
| trim_valid | input | 1.8 V logic | low selects the nominal tap whatever trim holds |

A downward trim change is followed only as fast as the load discharges the capacitor (12.6 mV/ms at 10 uA), because
the regulator cannot sink current.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ldo.spice is the top level |
| benches/ | ngspice testbenches, their measurement includes (benches/measure) and the Tcl trim bench |
| signoff/ | ldo.toml, the locked limits ldo.limits.toml and the open items in pending |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | design review, error budget, design failures, plots |
| scripts/ | the step plot |
