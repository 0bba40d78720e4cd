* Error amplifier

.subckt ldo_erramp vin vss inp inn out junc vbn boost rise ready

* input pair, vfb on the diode side
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 100 um2 each keeps the offset near 1 mV; longer L gains nothing in this model
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* mirror load
xm3 d1 d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long regular Vt for low gds; W/L 1 keeps Vdsat near 0.1 V, so out reaches vin - 0.15 V at no load at ss 1.62 V
xm4 out d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail A, always on
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48  $ 60 nA, 0.8 uS per side

* main pair's boosted tail
* A long device on boost (and one on rise) sets a leg current that follows the gate level over most of its swing,
* and the tail takes a fortieth of it through two mirrors, so the boosted tail fades with boost instead of
* switching at a threshold.
xm23 pg boost lb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series; shorter than the rise leg, because at L 20 the boosted tail left the detector's share of the undershoot at 0.51, and at L 10 at 0.50 at ss_cold with the 3.0 pF soft-start capacitor
xm24 lb boost vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25 pg rise lr1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the same leg on rise
xm26 lr1 rise lr2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 lr2 ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off through the start-up hold
xm28 pg pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm29 bt pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a fortieth of the leg
xm32 bt bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm33 tail bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost pair on tail B, into the compensation junction
* Tail B runs a second pair whose output drives junc, so Cc moves at the boosted current and the junction reaches
* its new level while boost lasts. The main pair's gm times Rc still sets the mid-band gain, so the crossover does
* not move; only the Rc-Cc zero rises, to about 2 kHz. Stepping the main pair's tail instead kicked the 3 MOhm vfb
* node down by 70 mV through the pair's gate charge.
xm6 d6 inp tailx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion at 0.5 uA, so little gate charge kicks vfb and vref when tail B switches
xm7 junc inn tailx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 d6 d6 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular Vt, because an idle lvt load leaks 2 nA into junc at ff 70 C
xm9 junc d6 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 tailx boost tails vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, a few uA at full boost, fading with the boost level so the zero comes down smoothly; w=0.42 at this L has no valid model at ss
xm22 tails boost tailb vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30 tailx rise tailr vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail B on rise, as on boost; at w=4 the margin with rise held fell to 43.6 degrees at ss_cold and 1 mA
xm31 tailr rise tailb vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 tailb ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off through the start-up hold

* junction follower for the start-up hold
* While ready is low, a unity-gain follower of out drives junc, so the junction is at its rest level when the hold
* ends. Cc is then out of the loop, and the idle pair alone holds it with loads up to 1 mA and a 1 mA step
* during the hold (startload bench).
xm13 d13 out tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, so out carries little extra gate load
xm14 junc junc tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 d13 d13 head vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load lets the input reach vin - 0.2 V
xm16 junc d13 head vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 tail2 readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 uA
xm18 head ready vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ header, so the idle lvt load leaks pA into junc
xm19 d13 readyb head vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ties the idle load's gates to head, so every idle path leaks through the header
xm20 readyb ready vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm21 readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ldo_erramp
