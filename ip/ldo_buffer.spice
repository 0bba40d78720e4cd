* Gate buffer

.subckt ldo_buffer vin vss in out vbn boost

* follower, body tied to its source in an isolated p-well
xm1 vin in out out sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ body tied and wide for a low Vgs, so vgate reaches vin - 0.5 V at no load and the pass leaks little at ff 70 C

* pull-down
xm2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 80 nA slews 0.8 pF of pass gate at 0.1 V/us and puts the vgate pole near 400 kHz

.ends ldo_buffer
