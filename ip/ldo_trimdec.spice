* Trim decoder

.subckt ldo_trimdec vin vss trim0 trim1 trim2 trim3 trim_valid sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

* gate the code with trim_valid
* The tap index is trim + 8, which is the code with its sign bit inverted. A low trim_valid forces index 8 (1000).
xgate3 trim3 trim_valid vss vss vin vin index3 sky130_fd_sc_hd__nand2_1  $ smallest drive, each output feeds eight nor4 inputs
xgate2 trim2 trim_valid vss vss vin vin index2_n sky130_fd_sc_hd__nand2_1
xgate1 trim1 trim_valid vss vss vin vin index1_n sky130_fd_sc_hd__nand2_1
xgate0 trim0 trim_valid vss vss vin vin index0_n sky130_fd_sc_hd__nand2_1

* form the complements
xinv3 index3 vss vss vin vin index3_n sky130_fd_sc_hd__inv_1
xinv2 index2_n vss vss vin vin index2 sky130_fd_sc_hd__inv_1
xinv1 index1_n vss vss vin vin index1 sky130_fd_sc_hd__inv_1
xinv0 index0_n vss vss vin vin index0 sky130_fd_sc_hd__inv_1

* decode one-hot
* Each select is the nor of the four literals that must be low for its index.
xdec0 index3 index2 index1 index0 vss vss vin vin sel0 sky130_fd_sc_hd__nor4_1  $ stacked nor4 has the lowest leakage of the kit's 4-input gates
xdec1 index3 index2 index1 index0_n vss vss vin vin sel1 sky130_fd_sc_hd__nor4_1
xdec2 index3 index2 index1_n index0 vss vss vin vin sel2 sky130_fd_sc_hd__nor4_1
xdec3 index3 index2 index1_n index0_n vss vss vin vin sel3 sky130_fd_sc_hd__nor4_1
xdec4 index3 index2_n index1 index0 vss vss vin vin sel4 sky130_fd_sc_hd__nor4_1
xdec5 index3 index2_n index1 index0_n vss vss vin vin sel5 sky130_fd_sc_hd__nor4_1
xdec6 index3 index2_n index1_n index0 vss vss vin vin sel6 sky130_fd_sc_hd__nor4_1
xdec7 index3 index2_n index1_n index0_n vss vss vin vin sel7 sky130_fd_sc_hd__nor4_1
xdec8 index3_n index2 index1 index0 vss vss vin vin sel8 sky130_fd_sc_hd__nor4_1
xdec9 index3_n index2 index1 index0_n vss vss vin vin sel9 sky130_fd_sc_hd__nor4_1
xdec10 index3_n index2 index1_n index0 vss vss vin vin sel10 sky130_fd_sc_hd__nor4_1
xdec11 index3_n index2 index1_n index0_n vss vss vin vin sel11 sky130_fd_sc_hd__nor4_1
xdec12 index3_n index2_n index1 index0 vss vss vin vin sel12 sky130_fd_sc_hd__nor4_1
xdec13 index3_n index2_n index1 index0_n vss vss vin vin sel13 sky130_fd_sc_hd__nor4_1
xdec14 index3_n index2_n index1_n index0 vss vss vin vin sel14 sky130_fd_sc_hd__nor4_1
xdec15 index3_n index2_n index1_n index0_n vss vss vin vin sel15 sky130_fd_sc_hd__nor4_1
.ends ldo_trimdec
