* Compensation network

.subckt ldo_comp vamp junc vin vss

* series resistor, 10 sections
xr1 vamp n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010  $ Rc 32 MOhm in all, so gm times Rc is about 25 and the no-load margin stays near 45 degrees
xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr3 n2 n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr4 n3 n4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr5 n4 n5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr6 n5 n6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr7 n6 n7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr8 n7 n8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr9 n8 n9 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010
xr10 n9 junc vss sky130_fd_pr__res_xhigh_po w=0.69 l=1010

* series capacitor to vin, 9 plates
xc1 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ Cc 45 pF puts the zero near 110 Hz, below the 10 uA crossover
xc2 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc5 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc6 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc7 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc8 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc9 junc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire load estimate, removed once drawn
cw_vamp vamp vss 20f  $ route from the core
cw_junc junc vss 30f  $ route from the core and the plate bus
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_n3 n3 vss 5f
cw_n4 n4 vss 5f
cw_n5 n5 vss 5f
cw_n6 n6 vss 5f
cw_n7 n7 vss 5f
cw_n8 n8 vss 5f
cw_n9 n9 vss 5f
.ends ldo_comp
