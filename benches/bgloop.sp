* Bandgap amplifier loop testbench
.param rscale=1

vsup vin 0 {vdd}

* block helpers, loop broken between the amplifier output and the mirror gates
* The amplifier output is high-ohmic through the Miller network, so a voltage test alone is
* not exact above a few kHz. A second run with a current test gives the loop gain exactly.
xamp vin 0 a b amp gate x vbn t ldo_bandgap_amp rscale={rscale}
vbreak gate amp dc 0 ac 1
iinject 0 amp dc 0 ac 0
xcore vin 0 gate a b vref vbn vbp gt o nogood freeze vin ldo_bandgap_core rscale={rscale}
xstart vin 0 o ramp_in amp x t p ldo_bandgap_startup rscale={rscale}
xtimer vin 0 gt vbp p nogood ready hold_out ramp_out ldo_bandgap_timer

* hold the soft-start switches closed, as once the supply check has passed (good, the inverse of nogood, on vin)
vgood nogood 0 0
vthaw freeze 0 0

* Drive the start-up ramp input from a source at the settled timer level, so that a second
* run can switch the start-up pull-up on.
vramp ramp_in 0 {vdd}

* intact block beside it, to check that both settle to one operating point
xblock vin 0 vref_block vbn_block vbp_block ready_block ldo_bandgap rscale={rscale}

* real loads on every output, for both copies
cvref vref 0 0.3p
cready ready 0 2f
cvref_block vref_block 0 0.3p
cready_block ready_block 0 2f
vload load 0 0.9
.subckt nunits10 d g s
x1 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x6 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x7 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x8 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x9 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x10 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt punits10 d g s
x1 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x6 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x7 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x8 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x9 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x10 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xn1 load vbn 0 nunits10
xn2 load vbn 0 nunits10
xn3 load vbn 0 nunits10
xn4 load vbn 0 nunits10
xp1 load vbp vin punits10
xnb1 load vbn_block 0 nunits10
xnb2 load vbn_block 0 nunits10
xnb3 load vbn_block 0 nunits10
xnb4 load vbn_block 0 nunits10
xpb1 load vbp_block vin punits10

* Steer the operating point away from the zero-current state. The mirror line sits about
* 1.37 V under the supply at every corner, and x and d near 0.47 V. Leave the core nodes
* unguessed, because the pnp voltages move with temperature and a wrong guess lands in the
* zero-current state.
.param vgate={vdd-1.37}
.nodeset v(gate)={vgate} v(amp)={vgate} v(gt)={vgate} v(o)=0.7 v(vref)=0.7
.nodeset v(xblock.g)={vgate} v(xblock.gt)={vgate} v(xblock.o)=0.7 v(vref_block)=0.7
.nodeset v(ramp_out)={vdd} v(hold_out)=0 v(ready)={vdd} v(p)=0
.nodeset v(xblock.ramp)={vdd} v(xblock.hold)=0 v(ready_block)={vdd} v(xblock.p)=0
.nodeset v(x)=0.47 v(xamp.d)=0.47 v(xblock.x)=0.47 v(xblock.xamp.d)=0.47
.nodeset v(xblock.nogood)=0 v(xblock.xgood.h)={vdd} v(xblock.xtimer.rising)=0 v(xblock.xtimer.f)={vdd}
.nodeset v(xtimer.rising)=0 v(xtimer.f)={vdd}

.options reltol=1e-5

.control
set num_threads=1
echo "bench: operating point"
op
let op_vref_mv = v(vref)*1e3
let op_gate_mv = v(gate)*1e3
let op_block_mv = v(vref_block)*1e3
echo "op_vref_mv = $&op_vref_mv"
echo "op_gate_mv = $&op_gate_mv"
echo "op_block_mv = $&op_block_mv"

* run the voltage test, then the current test
echo "bench: loop gain, voltage and current tests"
ac dec 40 0.01 10meg
let amp_gain = v(amp)/(v(b)-v(a))
alter vbreak acmag=0
alter iinject acmag=1
ac dec 40 0.01 10meg

* combine the two tests
let tv = -ac1.v(amp)/ac1.v(gate)
let ti = (1 + i(vbreak))/(-i(vbreak))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180*cph(loop)/pi
let loop_ph = loop_ph - 360*floor((loop_ph[0] + 180)/360)
meas ac m_ugf when loop_db=0 fall=1
meas ac m_ph find loop_ph at=m_ugf
let loop_gain_db = loop_db[0]
let amp_gain_db = db(ac1.amp_gain[0])
let ugf_khz = m_ugf/1e3
let pm_deg = 180 + m_ph
echo "loop_gain_db = $&loop_gain_db"
echo "amp_gain_db = $&amp_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* repeat with the start-up pull-up on, as during the hold
echo "bench: loop gain with the start-up pull-up on"
alter vramp dc=0
alter vbreak acmag=1
alter iinject acmag=0
ac dec 40 0.01 10meg
alter vbreak acmag=0
alter iinject acmag=1
ac dec 40 0.01 10meg
let tvh = -ac3.v(amp)/ac3.v(gate)
let tih = (1 + ac4.i(vbreak))/(-ac4.i(vbreak))
let hloop = (tvh*tih - 1)/(tvh + tih + 2)
let hloop_db = db(hloop)
let hloop_ph = 180*cph(hloop)/pi
let hloop_ph = hloop_ph - 360*floor((hloop_ph[0] + 180)/360)
meas ac m_hugf when hloop_db=0 fall=1
meas ac m_hph find hloop_ph at=m_hugf
let hold_gain_db = hloop_db[0]
let hold_ugf_khz = m_hugf/1e3
let hold_pm_deg = 180 + m_hph
echo "hold_gain_db = $&hold_gain_db"
echo "hold_ugf_khz = $&hold_ugf_khz"
echo "hold_pm_deg = $&hold_pm_deg"

* Drive the supply alone and read the intact block's reference. The rejection is printed
* as a positive figure, worst over each band.
echo "bench: supply rejection of the intact block"
let vsupply = op1.v(vin)
alter vramp dc=$&vsupply
alter vbreak acmag=0
alter iinject acmag=0
alter vsup acmag=1
ac dec 40 0.01 100k
let rejection = -db(v(vref_block)/v(vin))
meas ac m_rej100 min rejection from=0.01 to=100
meas ac m_rej10k min rejection from=0.01 to=10k
meas ac m_rej_1hz find rejection at=1
meas ac m_rej_10hz find rejection at=10
meas ac m_rej_100hz find rejection at=100
meas ac m_rej_1khz find rejection at=1k
meas ac m_rej_10khz find rejection at=10k
let psrr_100hz_db = m_rej100
let psrr_10khz_db = m_rej10k
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
.endc
.end
