* Bandgap reference
.subckt ldo_bandgap vin vss vref vbn vbp ready rscale=1
xamp vin vss a b g vbp hold ldo_bandgap_amp rscale={rscale}
xcore vin vss g a b vref vbn vbp ldo_bandgap_core rscale={rscale}
xstart vin vss a ramp g p vbn ldo_bandgap_startup rscale={rscale}
xtimer vin vss g p ready hold ramp ldo_bandgap_timer
.ends

* Helpers

* Banba core, soft-start and bias outputs
.subckt ldo_bandgap_core vin vss g a b vref vbn vbp rscale=1

* copy the gate line into each branch
xma a g vin vin ldo_bandgap_pstack
xmb b g vin vin ldo_bandgap_pstack
xmo o g vin vin ldo_bandgap_pstack
xmn vbn g vin vin ldo_bandgap_pstack

* form the 1 to 8 pnp pair, common centroid
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40

* set the currents, 3.15 MOhm per mm at 0.69 um
xr1 b e vss sky130_fd_pr__res_xhigh_po w=0.69 l={691*rscale} $ 2.2 MOhm, PTAT half of 48 nA
xr2a a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={8212*rscale} $ 25.9 MOhm, sets zero TC with r1
xr2b b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={8212*rscale} $ 25.9 MOhm, matches r2a
xr0 o vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={4653*rscale} $ 14.7 MOhm, 0.700 V at 48 nA

* filter vref for the soft-start
xrss o vref vss sky130_fd_pr__res_xhigh_po w=0.69 l={3170*rscale} $ 10 MOhm
xcss vref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=46 $ 4.2 pF, 100 us against r0 plus rss

* derive the unit biases
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units take the 48 nA copy, 10 nA each at 0.9 V drain
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, settles vbp within 15 us of start
xns2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
xpd2 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Mirror device, 7 in series
.subckt ldo_bandgap_pstack d g s b
x1 n1 g s b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 210 um2 a stack, Vov 0.35 V at 48 nA
x2 n2 g n1 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
x3 n3 g n2 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
x4 n4 g n3 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
x5 n5 g n4 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
x6 n6 g n5 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
x7 d g n6 b sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* NMOS device, 4 in series
.subckt ldo_bandgap_nstack d g s
x1 n1 g s s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 um2 a stack, Vgs 0.56 V at 20 nA ff 70 C
x2 n2 g n1 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3 n3 g n2 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x4 d g n3 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Core amplifier, two stages
.subckt ldo_bandgap_amp vin vss inm inp out vbp hold rscale=1

* sense the core nodes
xtail1 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 40 nA
xtail2 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 d inm t vin sky130_fd_pr__pfet_01v8_lvt w=80 l=10 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ 800 um2 for 0.55 mV offset, well at vin keeps the tail node light
xin2 x inp t vin sky130_fd_pr__pfet_01v8_lvt w=80 l=10 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ 800 um2

* mirror the first-stage load
xld d d vss ldo_bandgap_nstack $ 160 um2, moderate inversion for gm below the pair
xlx x d vss ldo_bandgap_nstack

* Hold x near d until ready, so the Miller node cannot wind up while the core starts.
xsw x hold k vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsw k d vss sky130_fd_pr__res_xhigh_po w=0.69 l={3170*rscale} $ 10 MOhm, bounds x while the core starts

* drive the mirror gates
xn2a out x vss ldo_bandgap_nstack $ twice the load, 40 nA at equal density
xn2b out x vss ldo_bandgap_nstack
xp21 out vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 40 nA
xp22 out vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp23 out vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp24 out vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensate
xcc x z sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xrz z out vss sky130_fd_pr__res_xhigh_po w=0.69 l={1000*rscale} $ 3.2 MOhm, zero near crossover
.ends

* Start-up kick and hold bias
.subckt ldo_bandgap_startup vin vss a ramp kick p boost rscale=1

* sense the core while the timer ramp is low
xpu1 pu1 ramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 in series, about 130 nA while the ramp is low
xpu2 pu2 ramp pu1 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3 pu3 ramp pu2 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4 pu4 ramp pu3 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5 pu5 ramp pu4 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu6 pu6 ramp pu5 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu7 pu7 ramp pu6 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu8 p ramp pu7 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense p a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips well below the normal Vbe
xkick k p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small gate on p
xrk kick k vss sky130_fd_pr__res_xhigh_po w=0.69 l={950*rscale} $ 3 MOhm, the kick cannot overdrive the mirror

* Add a core-independent current to the bias diode while the timer ramp is low, so the
* amplifier keeps its speed while the core current is still low. The current fades with
* the ramp, so ready releases no step.
xbo1 bo1 ramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 in series, about 90 nA while the ramp is low
xbo2 bo2 ramp bo1 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo3 bo3 ramp bo2 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo4 bo4 ramp bo3 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo5 bo5 ramp bo4 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo6 bo6 ramp bo5 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo7 bo7 ramp bo6 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo8 bo8 ramp bo7 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo9 bo9 ramp bo8 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo10 bo10 ramp bo9 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo11 bo11 ramp bo10 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo12 boost ramp bo11 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Start-up hold timer
.subckt ldo_bandgap_timer vin vss g p ready rb r

* charge the ramp from a core copy
xch1 ch1 g vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 in series on the mirror gate, 15 nA
xch2 ch2 g ch1 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3 ch3 g ch2 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch4 ch4 g ch3 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch5 ch5 g ch4 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch6 ch6 g ch5 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch7 ch7 g ch6 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch8 ch8 g ch7 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch9 ch9 g ch8 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch10 ch10 g ch9 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch11 ch11 g ch10 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch12 ch12 g ch11 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch13 ch13 g ch12 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch14 ch14 g ch13 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch15 r g ch14 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr r p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restarts the count while the kick is on
xct r vss sky130_fd_pr__cap_mim_m3_1 w=94 l=94 $ 18 pF, about 950 us to the inverter threshold, so the hold lasts until the soft-start charging current is under 2 uA at every corner

* square up the ramp
xi1p rb r vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crowbar on the slow ramp
xi1n rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb vin rb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, rb follows a fast supply ramp
xi2p ready rb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xi2n ready rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrd ready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds ready low below the NMOS threshold
.ends
