* Bandgap reference
.subckt ldo_bandgap vin vss vref vbn vbp ready rscale=1
xamp vin vss a b g g x vbn t ldo_bandgap_amp rscale={rscale}
xcore vin vss g a b vref vbn vbp gt o nogood freeze good ldo_bandgap_core rscale={rscale}
xstart vin vss o ramp g x t p ldo_bandgap_startup rscale={rscale}
xgood vin vss g a vbn vbp p hold ready nogood freeze good ldo_bandgap_good
xtimer vin vss gt vbp p nogood ready hold ramp ldo_bandgap_timer

* wire load estimate, removed once drawn
* Output lines run across the IP to the core and the sink, inner nodes stay inside the cell.
cw_vref vref vss 40f
cw_vbn vbn vss 40f
cw_vbp vbp vss 40f
cw_ready ready vss 40f
cw_a a vss 10f
cw_b b vss 10f
cw_g g vss 10f
cw_x x vss 10f
cw_t t vss 10f
cw_o o vss 10f
cw_p p vss 10f
cw_gt gt vss 10f
cw_ramp ramp vss 10f
cw_nogood nogood vss 10f
cw_freeze freeze vss 10f
cw_good good vss 10f
cw_hold hold vss 10f
.ends

* Helpers

* Banba core, soft-start and bias outputs
.subckt ldo_bandgap_core vin vss g a b vref vbn vbp gt o nogood freeze good rscale=1

* take the amplifier current in the master
xmg g g vin vin ldo_bandgap_pstack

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
xrss sr ss vss sky130_fd_pr__res_xhigh_po w=0.69 l={3170*rscale} $ 10 MOhm
xcss vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=39 $ 3.0 pF, 74 us against r0 plus rss, so the output is within 1 % by 0.7 ms at ss 0 C

* Hold vref at ground until the mirror line has left its floor, and then let the soft-start
* begin. The switch sits after rss, so o stays unloaded and the start-up sense still reads it.
xss vref nogood ss ss sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well on ss, passes 0.7 V with the gate at vss

* Pass the low end of the soft-start through an NMOS beside xss. With ss under about 0.45 V the PMOS
* alone runs in weak inversion, and at ss 0 C vref rose at under 2 mV/us for the first 250 us.
xsn vref good ss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vin once the check passes, so its Vgs is 0.9 V or more over the whole swing
xsg vref nogood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it leaks fA into vref when off

* Let Css hold vref through a supply dip. The core output falls while the mirror has lost its
* headroom and overshoots for a few hundred us after the supply returns, so o is cut off meanwhile.
xfr sr freeze o sr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on o, so it sees the full 0.7 V while the soft-start charges; well on the held side, so a fallen o cannot forward-bias it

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

* Give the timer its own gate line. The timer channel sits at the ramp node, which its
* capacitor holds to vss, so on g it would tie the mirror line to vss above 1 kHz.
xnt1 gt vbn tn1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 pairs of units in series, 14 nA
xnt2 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 gt vbn tn2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt4 tn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt5 gt vbn tn3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt6 tn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd gt gt vin ldo_bandgap_pstack15 $ replica of the timer charge stack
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
.subckt ldo_bandgap_nstack d g s b
x1 n1 g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 320 um2 a stack, lvt keeps 0.2 V under the pair at ff 70 C
x2 n2 g n1 b sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 n3 g n2 b sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
x4 d g n3 b sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* Amplifier load, 2 in series
.subckt ldo_bandgap_nload d g s b
x1 n1 g s b sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the W/L of a sink stack, so d sits near x and the pair stays saturated at fs 70 C
x2 d g n1 b sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* PMOS device, 15 in series
.subckt ldo_bandgap_pstack15 d g s
x1 n1 g s s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the timer charge stack
x2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x9 n9 g n8 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x10 n10 g n9 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x11 n11 g n10 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x12 n12 g n11 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x13 n13 g n12 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x14 n14 g n13 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x15 d g n14 s sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Core amplifier
.subckt ldo_bandgap_amp vin vss inm inp out mirror x vbn t rscale=1

* sense the core nodes
xtail t mirror vin vin ldo_bandgap_pstack $ 48 nA off the mirror line
xin1 d inm t t sky130_fd_pr__pfet_01v8_lvt w=80 l=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ 1600 um2 for 0.4 mV offset, well on the tail so vin cannot reach the gates
xin2 x inp t t sky130_fd_pr__pfet_01v8_lvt w=80 l=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ 1600 um2

* mirror the first-stage load
xld d d sd vss ldo_bandgap_nload $ 240 um2, small so d charges quickly after the kick
xlx x d sx vss ldo_bandgap_nload
xrld sd vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={635*rscale} $ 2 MOhm, halves the load share of the offset
xrlx sx vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={635*rscale} $ 2 MOhm

* Sink the master current through a cascode on vbn, which comes up with the kick. Its
* source sits near 0.12 V at every corner, which leaves the cascode 0.11 V at ss 0 C,
* where g is only 0.24 V up.
xn2a cs x vss vss ldo_bandgap_nstack $ 48 nA at three times the load density, which the load sources make up, so x sits near d
xn2b cs x vss vss ldo_bandgap_nstack
xcas out vbn cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low Vgs, shields the sink from the supply

* compensate
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF, dominant pole for a 2.3 kHz crossover
.ends

* Start-up kick
.subckt ldo_bandgap_startup vin vss o ramp mirror kick tail p rscale=1

* sense the core while the timer ramp is low
xpu1 pu1 ramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 in series, about 130 nA while the ramp is low
xpu2 pu2 ramp pu1 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3 pu3 ramp pu2 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4 pu4 ramp pu3 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5 pu5 ramp pu4 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu6 pu6 ramp pu5 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu7 pu7 ramp pu6 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu8 p ramp pu7 vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense p o vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips once the core carries about half its current

* pull the mirror line down
xkick mirror p k vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small gate on p
xrk k vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={950*rscale} $ 3 MOhm under the switch, so its body capacitance stays off the mirror line

* Charge the compensation node while the kick is on and clamp it with a replica of the sink,
* so that x is near its final level when the kick ends and the amplifier need not slew it.
xrpt vin pt vss sky130_fd_pr__res_xhigh_po w=0.69 l={317*rscale} $ 1 MOhm
xpt pt p tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, charges the pair wells and gates in 15 us
xrpv vin pv vss sky130_fd_pr__res_xhigh_po w=0.69 l={317*rscale} $ 1 MOhm, 1.1 to 1.6 uA over the corners, x reaches its level in 20 us
xpre pv p kick vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xclamp kick p rp vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xrp rp rp vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ the sink density at 1.3 uA, clamps x a few mV under its final level

* Give the sense hysteresis, so that a new kick drives p fully high and the switches clamp x
* again at the full supply. Without it, on a 1 ms ramp at fs 0 C, the kick ends with x low, o
* sags, and short partial kicks follow every 30 us without ever resetting x.
xlp pl p vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln pl p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhys p pl sh vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xsense2 sh o vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xsense, so o must fall further before the kick fires again
.ends

* Supply check on the mirror line
.subckt ldo_bandgap_good vin vss g a vbn vbp p hold ready nogood freeze good

* Compare the mirror line with the floor of the amplifier's sink. A device at the unit gate
* voltage with its source on g conducts ten units while g sits on the floor, and under a
* twentieth of the 2 nA pull-up once g is 0.15 V up.
xdet hs vbn g vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdh h hold hc vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense only through the hold, so a later supply dip leaves vref released

* Cut the sense path as soon as the check passes. At the trip point xdet still carries the
* 2 nA of the pull-up into the mirror line, and on a slow ramp g is barely past the trip when
* the hold ends, so cutting it there raised o by 1 % and vref followed. Only the kick re-arms it.
xdc hc nogood hs vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpu h vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of a unit, 2 nA
xoff h p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not good while the kick is on

* invert
xinp nogood h vin vin sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn nogood h vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the kick off once the supply is good and the core carries current. Releasing vref
* loads o through rss, and o falls to 0.35 to 0.4 V for tens of us, which would fire the kick
* again and knock the check back. The core node a gates the clamp, so a good state coupled
* in during power-up cannot stop the first kick. It is kept off vbn, which the regulator shares.
xgp good nogood vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn good nogood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquiet p good q vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xrun q a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt on the core node a, on while the core runs and off before it starts

* Watch the mirror line with xdet once ready. A second detector on g moved vref by 0.4 mV
* more on the line step, through its gate charge on vbn.
xlh l ready hs vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xlpu l vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA
xlip lb l vin vin sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin lb l vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keep the freeze for 400 to 500 us after the mirror line has left its floor, because the core
* output overshoots by up to 25 % and settles over that time. Before ready the delay node is
* held at vin, so the end of the hold never finds it low.
xdis dl lb dr vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xdrd dr ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xdpu dl vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA
xdpre dl ready vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, holds dl at vin until ready
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, about 2 nA crosses the gate threshold in 400 to 500 us

* freeze vref while ready and the delay node is low
xfp1 fa hold vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp2 freeze dl fa vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1 freeze hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn2 freeze dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Start-up hold timer
.subckt ldo_bandgap_timer vin vss g vbp p nogood ready rb r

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
xclg r nogood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and while the supply holds the mirror line on its floor
xct r vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF, a count of 0.56 to 0.81 ms after the supply is flat, so the hold outlasts the soft-start and the output's rise behind it

* Restart the count while the supply still rises faster than about 0.1 V/ms. The regulator
* leaves its hold only on a flat supply, because Cc to vin turns a rising supply into an
* amplifier offset once the junction follower is off. The mirrored rise current is compared
* with two units and the result resets the count outright, so a fast ramp delays the count
* by only the 0.4 to 0.8 ms that the diode takes to fall below the trip point.
xcd vin n sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xdn n n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsens f n vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 fingers of the diode's width, so the ratio holds in weak inversion
xref f vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 20 nA
xrsp rising f vin vin sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn rising f vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise r rising rh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh rh rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only through the hold, so a line step cannot end ready

* square up the ramp
xi1p rb r vin vin sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crowbar on the slow ramp
xi1n rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb vin rb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, rb follows a fast supply ramp
xi2p ready rb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xi2n ready rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrd ready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds ready low below the NMOS threshold
.ends
