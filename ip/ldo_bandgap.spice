* Bandgap reference
.subckt ldo_bandgap vin vss vref vbn vbp ready rscale=1
xamp vin vss a b g vbp ldo_bandgap_amp rscale={rscale}
xcore vin vss g a b vref vbn vbp ldo_bandgap_core rscale={rscale}
xstart vin vss a ready g ldo_bandgap_startup
xtimer vin vss vbp ready ldo_bandgap_timer
.ends

* Helpers

* Banba core, soft-start and bias outputs
.subckt ldo_bandgap_core vin vss g a b vref vbn vbp rscale=1

* mirror, one stack a branch
xma a g vin vin ldo_bandgap_pstack
xmb b g vin vin ldo_bandgap_pstack
xmo o g vin vin ldo_bandgap_pstack
xmn vbn g vin vin ldo_bandgap_pstack

* pnp 1 to 8, common centroid
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40

* resistors, 3.15 MOhm per mm at 0.69 um
xr1 b e vss sky130_fd_pr__res_xhigh_po w=0.69 l={660*rscale} $ 2.1 MOhm, PTAT half of 50 nA
xr2a a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={7843*rscale} $ 24.7 MOhm, sets zero TC with r1
xr2b b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={7843*rscale} $ 24.7 MOhm, matches r2a
xr0 o vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={4440*rscale} $ 14.0 MOhm, 0.700 V at 50 nA

* soft-start
xrss o vref vss sky130_fd_pr__res_xhigh_po w=0.69 l={3170*rscale} $ 10 MOhm
xcss vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=71 $ 10 pF, 100 us with rss

* bias outputs
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units take the 50 nA copy
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xpd vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
.ends

* Mirror device, 5 in series
.subckt ldo_bandgap_pstack d g s b
x1 n1 g s b sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 um2 a stack, Vov 0.32 V at 50 nA
x2 n2 g n1 b sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3 n3 g n2 b sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x4 n4 g n3 b sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x5 d g n4 b sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* NMOS device, 4 in series
.subckt ldo_bandgap_nstack d g s
x1 n1 g s s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 um2 a stack, Vgs 0.56 V at 20 nA ff 70 C
x2 n2 g n1 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3 n3 g n2 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
x4 d g n3 s sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Core amplifier, current-mirror OTA
.subckt ldo_bandgap_amp vin vss inm inp out vbp rscale=1

* tail and lvt pair
xtail1 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 40 nA
xtail2 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 t vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 d1 inm t vin sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 800 um2 for 0.55 mV offset
xin2 d2 inp t vin sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 800 um2

* NMOS diodes and mirrors
xd1 d1 d1 vss ldo_bandgap_nstack $ 160 um2, moderate inversion for gm below the pair
xd2 d2 d2 vss ldo_bandgap_nstack
xm1 e d1 vss ldo_bandgap_nstack
xm2 out d2 vss ldo_bandgap_nstack

* PMOS mirror to the output
xe e e vin vin ldo_bandgap_pstack $ long for output resistance
xo out e vin vin ldo_bandgap_pstack
.ends

* Start-up kick
.subckt ldo_bandgap_startup vin vss a ready kick
xpu1 p1 ready vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 in series, about 100 nA until ready
xpu2 p2 ready p1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 p3 ready p2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 p ready p3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense p a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips well below the normal Vbe
xkick kick p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA at most
.ends

* Start-up hold timer
.subckt ldo_bandgap_timer vin vss vbp ready
xch r vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, 10 nA
xct r vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 300 us to half supply
xi1p rb r vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on the slow ramp
xi1n rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long
xi2p ready rb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n ready rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
