* Load transient detector

.subckt ldo_detector vin vss vout vbn vbp boost rise

* couple the output slope into the FVF
xccap vout b sky130_fd_pr__cap_mim_m3_1 w=51 l=51  $ 5.2 pF trips near Ib / 2Ccap, 0.37 mV/us at ff_hot, under the 0.41 mV/us of half a 1 mA step into 1.2 uF, and 5.4 pF fires on the dip after a supply step at ss_cold
xmn1 c vbn b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt holds b near 0.14 V, so mn2 stays saturated
xmn2 b c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of mn3, small load on c
xmp11 s1 vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units in series give 3.3 nA at tt, 2.8 nA at ss_cold and 3.9 nA at ff_hot
xmp12 s2 vbp s1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp13 s3 vbp s2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp14 c vbp s3 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* damp the FVF loop
* Damp the loop with a weak diode from c to b, because Ccap against the small node c
* leaves it ringing and the ring after a rising output would trip the detector.
xmd c c b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ carries 2 % of the FVF current

* compare c with its rest level
xmn3 d c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ twice mn2 against one load, trips at half the rest current
xmp31 t1 vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same stack as the FVF load, so the ratio holds over corners
xmp32 t2 vbp t1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp33 t3 vbp t2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp34 d vbp t3 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* invert
xmp4 e vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit pull-up, idle while d is low
xmn4 e d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt switches with d near 0.35 V, small load on d

* drive boost and shape its release
xmp5 boost e vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charges the 2 pF of C1 within about 1 us
xc1 boost vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF, with Idis boost takes about 180 us to fall to vin/2, so the tails fade slowly enough that the release sag does not trip the detector again
xmn5 boost vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, Idis = 10 nA

* compare c with twice its rest level for a rising output
xmn6 f6 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit of mn2, trips once the coupled current exceeds the FVF current
xmn6c f vbn f6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of mn1, holds f6 at the level of b so mn6 and mn2 see the same drain voltage
xmp61 f1 vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two stacks of the FVF load in parallel, because a w=2 stack carries little more than one
xmp62 f2 vbp f1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp63 f3 vbp f2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp64 f vbp f3 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp65 g1 vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp66 g2 vbp g1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp67 g3 vbp g2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp68 f vbp g3 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive rise and shape its release
xmp7 rise f vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 rise vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, rise falls to vin/2 in about 90 us
xmn7 rise vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 10 nA
.ends
