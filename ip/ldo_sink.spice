* Output sink

.subckt ldo_sink vin vss vgate vout vbn

* compare a pass finger with a small bias
xm1 sense vgate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one finger of the pass, so it carries a twentieth of the pass current at the same Vsg and L
xm2 sense vbn bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=13 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ two in series, about 1 nA, so sense falls once the pass carries under 23 nA at tt (17 to 30 nA over the corners), well under the divider's 100 nA
xm7 bias vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert, so the sink is off while the pass conducts
xm3 on sense vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off at rest, with sense within about 30 mV of vin
xm4 on vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 nA, drawn only while the sink is on

* pull the output down
xm5 vout on tail vss sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two long devices in series, three times the 3.5 uA of a w=1 pair, so the output is back within 6 mV 5 ms after a 1 mA load is removed with 1.2 uF at ss_cold
xm6 tail vin vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gate on vin, always on, so tail is held at vss while the sink is off instead of floating between two off devices

* wire load estimate, removed once drawn
cw_sense sense vss 5f
cw_bias bias vss 5f
cw_on on vss 5f
cw_tail tail vss 5f
cw_vgate vgate vss 10f  $ branch of the pass gate bus
.ends ldo_sink
