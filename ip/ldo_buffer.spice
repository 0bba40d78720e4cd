* Gate buffer

.subckt ldo_buffer vin vss in out vbn

* follower, body tied to its source in an isolated p-well
xm1 vin in out out sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ no body effect, so vgate reaches vin - 0.45 V and the pass leaks little at ff 70 C

* pull-down
* It is not raised with boost. A boosted pull-down slewed faster, but the follower's Vgs fell at release and the
* output sagged enough to trip the detector again.
xm2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 80 nA slews 0.8 pF of pass gate at 0.1 V/us and puts the vgate pole near 400 kHz

* wire load estimate, removed once drawn
cw_out out vss 10f
.ends ldo_buffer
