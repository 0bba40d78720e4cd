* Gate buffer

.subckt ldo_buffer vin vss in out vbn boost ready

* follower, body tied to its source in an isolated p-well
xm1 vin in out out sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ no body effect, so vgate reaches vin - 0.45 V and the pass leaks little at ff 70 C

* rest pull-down
xm2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ 50 nA puts the vgate pole near 250 kHz against 0.8 pF of pass gate

* boost pull-down
xm3 out boost mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 2 uA with boost high slews vgate 0.4 V in 0.2 us and still lets vamp hold vgate near vin - 0.5 V at no load

xm4 mid ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off through the start-up hold, where the follower could not hold the pass off at no load

* wire load estimate, removed once drawn
cw_out out vss 10f
.ends ldo_buffer
