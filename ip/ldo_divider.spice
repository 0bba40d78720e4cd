* Feedback divider with trim taps

.subckt ldo_divider vout vss vfb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

* upper section
* The kit's mismatch coefficient for res_xhigh_po is 4.64 % um, so 1000 um2 a side gives a ratio sigma near 0.0014, the whole budget.
* Every resistor is therefore 1.41 um wide, the kit's next width, with its length scaled to keep its resistance.
* The upper length carries 0.07 % extra to cancel the substrate voltage coefficient of the poly body, which sets the nominal tap exactly at 1.200 V.
xru1 vout upper1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=779.605  $ 4 x 1.15 MOhm, 4397 um2 above the taps
xru2 upper1 upper2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=779.605
xru3 upper2 upper3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=779.605
xru4 upper3 tap0 vss sky130_fd_pr__res_xhigh_po w=1.41 l=779.605

* tap segments
* Segments are graded so that every code moves vout by 8.0 mV. Equal 47 kOhm segments would give 7.3 to 8.8 mV a step and a span of -61 to +59 mV.
xrt0 tap0 tap1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=34.96  $ 51.71 k
xrt1 tap1 tap2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=34.475  $ 50.99 k
xrt2 tap2 tap3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.995  $ 50.29 k
xrt3 tap3 tap4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.54  $ 49.60 k
xrt4 tap4 tap5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.08  $ 48.92 k
xrt5 tap5 tap6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=32.63  $ 48.26 k
xrt6 tap6 tap7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=32.19  $ 47.61 k
xrt7 tap7 tap8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=31.765  $ 46.98 k
xrt8 tap8 tap9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=31.34  $ 46.36 k
xrt9 tap9 tap10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=30.93  $ 45.75 k
xrt10 tap10 tap11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=30.525  $ 45.15 k
xrt11 tap11 tap12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=30.12  $ 44.56 k
xrt12 tap12 tap13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=29.735  $ 43.99 k
xrt13 tap13 tap14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=29.35  $ 43.42 k
xrt14 tap14 tap15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=28.98  $ 42.87 k

* lower section
xrl1 tap15 lower1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455  $ 6 x 1.11 MOhm, 6383 um2 below the taps
xrl2 lower1 lower2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455
xrl3 lower2 lower3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455
xrl4 lower3 lower4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455
xrl5 lower4 lower5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455
xrl6 lower5 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=754.455

* tap switches
* An off switch sits at Vgs = -0.7 V, so its leakage is junction leakage and a longer channel would not lower it.
xsw0 tap0 sel0 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 kOhm on at ss 1.62 V, against a 3 MOhm source
xsw1 tap1 sel1 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 tap2 sel2 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 tap3 sel3 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 tap4 sel4 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5 tap5 sel5 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6 tap6 sel6 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw7 tap7 sel7 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8 tap8 sel8 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9 tap9 sel9 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10 tap10 sel10 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw11 tap11 sel11 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw12 tap12 sel12 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw13 tap13 sel13 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw14 tap14 sel14 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw15 tap15 sel15 vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed-forward capacitor
* Cff is about ten times the 0.5 pF estimate, so the boost pair's gate charge moves vfb little when tail B switches.
* It makes the divider a phase-advance network above a few kHz, which the loop margins include.
* The string's own 1.2 pF to substrate takes some of that phase advance back, and the plates are 53 um rather than 50 um to return it at the no-load crossover.
* The m3 plate (c1) is on vout, so its capacitance to substrate loads the driven node.
xcff tap8 vout sky130_fd_pr__cap_mim_m3_1 w=53 l=53  $ 5.7 pF holds vfb against the charge that the boost pair injects when tail B switches

* wire load estimate, removed once drawn
cw_vfb vfb vss 30f  $ switch bus and the route to the core
cw_upper1 upper1 vss 5f
cw_upper2 upper2 vss 5f
cw_upper3 upper3 vss 5f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f
cw_tap7 tap7 vss 5f
cw_tap8 tap8 vss 5f
cw_tap9 tap9 vss 5f
cw_tap10 tap10 vss 5f
cw_tap11 tap11 vss 5f
cw_tap12 tap12 vss 5f
cw_tap13 tap13 vss 5f
cw_tap14 tap14 vss 5f
cw_tap15 tap15 vss 5f
cw_lower1 lower1 vss 5f
cw_lower2 lower2 vss 5f
cw_lower3 lower3 vss 5f
cw_lower4 lower4 vss 5f
cw_lower5 lower5 vss 5f
.ends ldo_divider
