* Bandgap amplifier loop testbench
.param rscale=1

vsup vin 0 {vdd}

* block helpers, loop broken between the amplifier output and the mirror gates
* The amplifier output is high-ohmic through the Miller network, so a voltage test alone is
* not exact above a few kHz. A second run with a current test gives the loop gain exactly.
xamp vin 0 a b amp vbp hold ldo_bandgap_amp rscale={rscale}
vbreak gate amp dc 0 ac 1
iinject 0 amp dc 0 ac 0
xcore vin 0 gate a b vref vbn vbp ldo_bandgap_core rscale={rscale}
xstart vin 0 a ramp_in amp p vbn ldo_bandgap_startup rscale={rscale}
xtimer vin 0 gate p ready hold_out ramp_out ldo_bandgap_timer

* Drive the hold inputs from sources at the settled timer levels, so that a second run
* can set the start-up hold state.
vhold hold 0 0
vramp ramp_in 0 {vdd}

* intact block beside it, to check that both settle to one operating point
xblock vin 0 vref_block vbn_block vbp_block ready_block ldo_bandgap rscale={rscale}

* real loads on every output
cvref vref 0 0.3p
cready ready 0 2f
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

* steer the operating point away from the zero-current state
.nodeset v(gate)=0.5 v(amp)=0.5 v(a)=0.58 v(b)=0.58 v(vbn)=0.48 v(vbp)=0.9 v(xcore.o)=0.7 v(vref)=0.7
.nodeset v(xblock.g)=0.5 v(xblock.a)=0.58 v(xblock.b)=0.58 v(vbn_block)=0.48 v(vbp_block)=0.9 v(xblock.xcore.o)=0.7 v(vref_block)=0.7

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

* repeat with the start-up hold asserted
echo "bench: loop gain with the hold asserted"
let vsupply = op1.v(vin)
alter vhold dc=$&vsupply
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
.endc
.end
