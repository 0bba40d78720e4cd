* Pass device

.subckt ldo_pass vin vgate vout

* pass pfet, 20 fingers of 10 um
xm1 vout vgate vin vin sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ 1 mA at ss 0 C 1.62 V with vgate near 0.38 V; L 0.35 cuts leakage at ff 70 C

* wire load estimate, removed once drawn
cw_vgate vgate vin 40f  $ route from the core and the gate bus over 20 fingers
.ends ldo_pass
