* Error amplifier

.subckt ldo_erramp vin vss inp inn out junc vbn boost ready

* input pair, vfb on the diode side
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 100 um2 each keeps the offset near 1 mV; longer L gains nothing in this model
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* mirror load
xm3 d1 d1 vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt at W/L 1 carries the boosted tail with d1 above 0.8 V at ss 1.62 V; small, so d1 follows a tail step
xm4 out d1 vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail A, always on
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ 60 nA, 0.8 uS per side

* tail B, on with boost once the start-up hold is over
xm6 tail boost tailb vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ triode at 0.15 V, a few uA
xm16 tailb ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* junction driver, a unity-gain follower of out that runs with boost and through the start-up hold
xm7 d7 out tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, so out carries little extra gate load
xm8 junc junc tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 d7 d7 head vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load lets the input reach vin - 0.2 V
xm10 junc d7 head vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 tail2 boost vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 uA moves 45 pF by 0.4 V in 20 us; lvt keeps it running after tail B and the follower boost have faded
xm17 tail2 readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load gate pull-up, only when neither boost nor the hold is on
xm12 d7 boost pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18 pu readyb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load header, because the idle lvt load would leak 2 nA into junc at ff 70 C
xm13 head boostb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ regular Vt leaks pA when off
xm19 head ready vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control inverters
xm14 boostb boost vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm15 boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm20 readyb ready vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm21 readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimate, removed once drawn
cw_out out vss 15f
cw_d1 d1 vss 5f
cw_tail tail vss 5f
.ends ldo_erramp
