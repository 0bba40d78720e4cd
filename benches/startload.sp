* Start-up under load and a load step before ready

.include ../ip/ldo.spice
.include board.spice

.param rload=120k rstep=1e12 tstep=0.8m
.param cout=0.8u esr=10m

* supply and output
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout={cout} esr={esr}

* Draw both loads through resistors, so neither pulls the output below ground while the supply is low.
rload vout 0 {rload}

* Switch the step's resistor in at tstep, which lies after the output has settled and before ready at every
* corner (ready comes at 1.0 to 1.6 ms).
rstep vout nstep {rstep}
sstep nstep 0 control 0 loadswitch
vcontrol control 0 pwl(0 0 {tstep} 0 {tstep + 1u} 1)
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.csparam tstep={tstep}

* Start from zero with uic, as the startup bench does. Halving the maximum step at ss_cold with the step moved
* settling from 651.1 to 649.9 us and the dip from 11.48 to 11.61 mV.
.tran 1u 3m 0 1u uic

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xloop.ready) v(xdut.xloop.vamp) v(xdut.xloop.junc)
run
let out = v(vout)
let ready = v(xdut.xloop.ready)
let vsupply = v(vin)[length(time)-1]
wrdata startload.dat out ready v(xdut.xloop.vamp) v(xdut.xloop.junc)
.endc
.include measure/startup.inc
.include measure/hold.inc
.end
