* Retention LDO, top level

.subckt ldo vin vss vout trim0 trim1 trim2 trim3 trim_valid rscale=1
xloop vin vss vout trim0 trim1 trim2 trim3 trim_valid vfb vfb boost rise ldo_loop rscale={rscale}
.ends ldo

* the regulator with its feedback node split, so a testbench can open the loop there, and boost and rise brought out
.subckt ldo_loop vin vss vout trim0 trim1 trim2 trim3 trim_valid vfbdiv vfbamp boost rise rscale=1
xbg vin vss vref vbn vbp ready ldo_bandgap rscale={rscale}
xcore vin vss vref vfbamp vbn vbp vamp vgate vout junc ready boost rise ldo_core
xcomp vamp junc vin vss ldo_comp
xpass vin vgate vout ldo_pass
xsink vin vss vgate vout vbn ldo_sink
xdiv vout vss vfbdiv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ldo_divider
xdec vin vss trim0 trim1 trim2 trim3 trim_valid sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ldo_trimdec
.ends ldo_loop
