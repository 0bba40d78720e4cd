* Bandgap reference testbench
.param rscale=1
.param tramp=10u vstart={vdd} vend={vdd} tstep=1

* supply ramp through 10 ohms, then a line step when tstep is set
vsup sup 0 PWL(0 0 {tramp} {vstart} {tstep} {vstart} {tstep+50u} {vend})
rsup sup vin 10
vmeas vin vin_bg 0

xdut vin_bg 0 vref vbn vbp ready ldo_bandgap rscale={rscale}

* vref drives one amplifier gate, ready one PMOS gate
cvref vref 0 0.3p
cready ready 0 2f

* bias loads, one measured unit each and the rest as repeated units
.subckt nunits13 d g s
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
x11 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x12 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x13 d g s s sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt punits9 d g s
x1 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x6 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x7 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x8 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
x9 d g s s sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vload load 0 0.9
vunitn unitn load 0
vunitp load unitp 0
xnu unitn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 load vbn 0 nunits13
xnr2 load vbn 0 nunits13
xnr3 load vbn 0 nunits13
xpu unitp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr load vbp vin punits9

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(vin) v(vin_bg) v(vref) v(ready) v(vbn) v(vbp) i(vmeas) i(vunitn) i(vunitp)
+ v(xdut.xcore.o) v(xdut.a) v(xdut.b) v(xdut.g) v(xdut.xamp.t)
+ @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xma.x1.msky130_fd_pr__pfet_01v8[vth]

* run the 10 us ramp
echo "bench: 10 us supply ramp"
tran 1u 1.6m 0 2u
let vfinal = v(xdut.xcore.o)[length(v(xdut.xcore.o))-1]
let vinfinal = v(vin)[length(v(vin))-1]
let vupper = 0.99*vfinal
let vhalf = vinfinal/2
meas tran m_core when v(xdut.xcore.o)=vupper rise=1
meas tran m_ready when v(ready)=vhalf rise=1
meas tran m_early max v(ready) from=0 to=m_core
meas tran m_vref find v(vref) at=1.6m
meas tran m_vo find v(xdut.xcore.o) at=1.6m
meas tran m_iq avg i(vmeas) from=1.5m to=1.6m
meas tran m_unitn avg i(vunitn) from=1.5m to=1.6m
meas tran m_unitp avg i(vunitp) from=1.5m to=1.6m
meas tran m_kick find @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id] at=1.6m
meas tran m_tail find v(xdut.xamp.t) at=1.6m
meas tran m_a find v(xdut.a) at=1.6m
meas tran m_b find v(xdut.b) at=1.6m
meas tran m_g find v(xdut.g) at=1.6m
meas tran m_vth find @m.xdut.xcore.xma.x1.msky130_fd_pr__pfet_01v8[vth] at=1.6m
let vref_mv = m_vref*1e3
let core_mv = m_vo*1e3
let core_up_us = m_core*1e6
let ready_us = m_ready*1e6
let ready_early_mv = m_early*1e3
let iq_na = m_iq*1e9
let vbn_unit_na = m_unitn*1e9
let vbp_unit_na = m_unitp*1e9
let startup_na = m_kick*1e9
let tail_vsd_mv = (vinfinal - m_tail)*1e3
let vhigh = (m_a + m_b + abs(m_a - m_b))/2
let vhigh = (vhigh + m_vo + abs(vhigh - m_vo))/2
let mirror_vsd_mv = (vinfinal - vhigh)*1e3
let mirror_vov_mv = (vinfinal - m_g - abs(m_vth))*1e3
echo "vref_mv = $&vref_mv"
echo "core_mv = $&core_mv"
echo "core_up_us = $&core_up_us"
echo "ready_us = $&ready_us"
echo "ready_early_mv = $&ready_early_mv"
echo "iq_na = $&iq_na"
echo "vbn_unit_na = $&vbn_unit_na"
echo "vbp_unit_na = $&vbp_unit_na"
echo "startup_na = $&startup_na"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "mirror_vov_mv = $&mirror_vov_mv"
.endc
.end
