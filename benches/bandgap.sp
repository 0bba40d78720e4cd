* Bandgap reference testbench
.param rscale=1
.param tramp=10u vstart={vdd} vend={vdd} tstep=1 tback=2

* supply ramp through 10 ohms, then a line step in 50 us when tstep is set and back when tback is
vsup sup 0 PWL(0 0 {tramp} {vstart} {tstep} {vstart} {tstep+50u} {vend} {tback} {vend} {tback+50u} {vstart})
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
save v(vin) v(vref) v(ready) i(vmeas) i(vunitn) i(vunitp)
+ v(xdut.o) v(xdut.a) v(xdut.b) v(xdut.g) v(xdut.t) v(vbn) v(xdut.nogood) v(xdut.xtimer.rising)
+ @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstart.xpre.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstart.xpu8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xma.x1.msky130_fd_pr__pfet_01v8[vth]

* Run the 10 us ramp. The core counts as up once node b stays within 5 % of its final
* value, timed from the supply reaching 98 %. The ready delay is the timer's own count,
* from the later of the soft-start release and the end of the supply's rise.
echo "bench: 10 us supply ramp at the corner"
tran 1u 2.5m 0 2u uic
let last = length(v(vin)) - 1
let vinfinal = v(vin)[last]
let bfinal = v(xdut.b)[last]
let band = abs(v(xdut.b) - bfinal) - 0.05*bfinal
let vhalf = vinfinal/2
let vnear = 0.98*vinfinal
meas tran m_supply when v(vin)=vnear rise=1
meas tran m_core when band=0 fall=last
let ostart = 0.2*v(xdut.o)[last]
meas tran m_start when v(xdut.o)=ostart rise=1
meas tran m_ready when v(ready)=vhalf rise=1
meas tran m_early max v(ready) from=0 to=m_start
meas tran m_release when v(xdut.nogood)=vhalf fall=last
meas tran m_flat when v(xdut.xtimer.rising)=vhalf fall=last
meas tran m_vref find v(vref) at=2.5m
meas tran m_iq avg i(vmeas) from=2.4m to=2.5m
meas tran m_unitn avg i(vunitn) from=2.4m to=2.5m
meas tran m_unitp avg i(vunitp) from=2.4m to=2.5m
let startup_current = @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xstart.xpre.msky130_fd_pr__nfet_01v8[id]
+ + abs(@m.xdut.xstart.xpu8.msky130_fd_pr__pfet_01v8[id])
meas tran m_kick find startup_current at=2.49m
let tail = v(xdut.t)[last]
let va = v(xdut.a)[last]
let vb = v(xdut.b)[last]
let vo = v(xdut.o)[last]
let vg = v(xdut.g)[last]
let vth = abs(@m.xdut.xcore.xma.x1.msky130_fd_pr__pfet_01v8[vth][last])
let vref_mv = m_vref*1e3
let core_up_us = (m_core - m_supply)*1e6
let ready_us = m_ready*1e6
let count_start = (m_release + m_flat + abs(m_release - m_flat))/2
let ready_delay_us = (m_ready - count_start)*1e6
let release_us = m_release*1e6
let flat_us = m_flat*1e6
let ready_early_mv = m_early*1e3
let iq_na = m_iq*1e9
let vbn_unit_na = -m_unitn*1e9
let vbp_unit_na = -m_unitp*1e9
let startup_na = m_kick*1e9
let tail_vsd_mv = (vinfinal - tail)*1e3
let vhigh = (va + vb + abs(va - vb))/2
let vhigh = (vhigh + vo + abs(vhigh - vo))/2
let mirror_vsd_mv = (vinfinal - vhigh)*1e3
let mirror_vov_mv = (vinfinal - vg - vth)*1e3
let mirror_margin_mv = mirror_vsd_mv - mirror_vov_mv - 100
echo "vref_mv = $&vref_mv"
echo "iq_na = $&iq_na"
echo "core_up_us = $&core_up_us"
echo "ready_us = $&ready_us"
echo "ready_delay_us = $&ready_delay_us"
echo "release_us = $&release_us"
echo "flat_us = $&flat_us"
echo "ready_early_mv = $&ready_early_mv"
echo "vbn_unit_na = $&vbn_unit_na"
echo "vbp_unit_na = $&vbp_unit_na"
echo "startup_na = $&startup_na"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "mirror_vov_mv = $&mirror_vov_mv"
echo "mirror_margin_mv = $&mirror_margin_mv"

* run the 1 ms ramp
echo "bench: 1 ms supply ramp at the corner"
alterparam tramp=1m
reset
save v(vin) v(vref) v(ready) i(vmeas) i(vunitn) i(vunitp)
+ v(xdut.o) v(xdut.a) v(xdut.b) v(xdut.g) v(xdut.t) v(vbn) v(xdut.nogood) v(xdut.xtimer.rising)
+ @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstart.xpre.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstart.xpu8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xma.x1.msky130_fd_pr__pfet_01v8[vth]
tran 1u 3.5m 0 2u uic
let last = length(v(vin)) - 1
let vinfinal = v(vin)[last]
let bfinal = v(xdut.b)[last]
let band = abs(v(xdut.b) - bfinal) - 0.05*bfinal
let vhalf = vinfinal/2
let vnear = 0.98*vinfinal
meas tran m_ssupply when v(vin)=vnear rise=1
meas tran m_score when band=0 fall=last
let ostart = 0.2*v(xdut.o)[last]
meas tran m_sstart when v(xdut.o)=ostart rise=1
meas tran m_sready when v(ready)=vhalf rise=1
meas tran m_searly max v(ready) from=0 to=m_sstart
meas tran m_srelease when v(xdut.nogood)=vhalf fall=last
meas tran m_sflat when v(xdut.xtimer.rising)=vhalf fall=last
meas tran m_svref find v(vref) at=3.5m
let startup_current = @m.xdut.xstart.xkick.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xstart.xpre.msky130_fd_pr__nfet_01v8[id]
+ + abs(@m.xdut.xstart.xpu8.msky130_fd_pr__pfet_01v8[id])
meas tran m_skick find startup_current at=3.49m
* A slow ramp can bring the core up before the supply reaches 98 %, so count that as 0.
let slow_core_up_us = (m_score - m_ssupply)*1e6
if slow_core_up_us < 0
let slow_core_up_us = 0
end
let slow_ready_us = m_sready*1e6
let scount_start = (m_srelease + m_sflat + abs(m_srelease - m_sflat))/2
let slow_ready_delay_us = (m_sready - scount_start)*1e6
let slow_ready_early_mv = m_searly*1e3
let slow_vref_mv = m_svref*1e3
let slow_startup_na = m_skick*1e9
echo "slow_core_up_us = $&slow_core_up_us"
echo "slow_ready_us = $&slow_ready_us"
echo "slow_ready_delay_us = $&slow_ready_delay_us"
echo "slow_ready_early_mv = $&slow_ready_early_mv"
echo "slow_vref_mv = $&slow_vref_mv"
echo "slow_startup_na = $&slow_startup_na"

* Step the supply from 1.62 V to 1.98 V once settled. The step waits 2.5 ms, because the
* end of the hold at up to 1.5 ms still moves vref by about 0.1 mV through the soft-start.
echo "bench: line step 1.62 V to 1.98 V"
alterparam tramp=10u
alterparam vstart=1.62
alterparam vend=1.98
alterparam tstep=2.5m
reset
tran 1u 3.6m 0 2u uic
meas tran m_vlow find v(vref) at=2.5m
meas tran m_vhigh find v(vref) at=3.6m
let line_mv = (m_vhigh - m_vlow)*1e3
echo "line_mv = $&line_mv"

* step up and back 0.6 ms later, and take the largest excursion of the reference
echo "bench: line step 1.62 V to 1.98 V and back"
alterparam tback=3.1m
reset
tran 1u 3.7m 0 2u uic
meas tran m_vbase find v(vref) at=2.5m
meas tran m_vpeak max v(vref) from=2.5m to=3.7m
meas tran m_vdip min v(vref) from=2.5m to=3.7m
let rise_mv = (m_vpeak - m_vbase)*1e3
let fall_mv = (m_vbase - m_vdip)*1e3
let line_step_mv = (rise_mv + fall_mv + abs(rise_mv - fall_mv))/2
echo "line_step_rise_mv = $&rise_mv"
echo "line_step_fall_mv = $&fall_mv"
echo "line_step_mv = $&line_step_mv"

* Repeat at 0, 27 and 70 C, first as ngspice models the resistors and then with the
* kit's tc1 and tc2 applied as a length scale.
alterparam vstart={vdd}
alterparam vend={vdd}
alterparam tstep=1
alterparam tback=2
foreach tdeg 0 27 70
alterparam rscale=1
reset
option temp=$tdeg
echo "bench: drift run at $tdeg C, resistors as modelled"
tran 1u 1.5m 0 2u uic
meas tran m_plain find v(vref) at=1.5m
let vref_t_mv = m_plain*1e3
echo "vref_plain_{$tdeg}c_mv = $&vref_t_mv"
set plain{$tdeg} = $&vref_t_mv
let tdelta = $tdeg - 25
let scale = 1 - 1.47e-3*tdelta + 2.7e-6*tdelta*tdelta
alterparam rscale=$&scale
reset
option temp=$tdeg
echo "bench: drift run at $tdeg C, kit coefficient applied"
tran 1u 1.5m 0 2u uic
meas tran m_coef find v(vref) at=1.5m
let vref_t_mv = m_coef*1e3
echo "vref_tc_{$tdeg}c_mv = $&vref_t_mv"
set coef{$tdeg} = $&vref_t_mv
end

* report the spread over temperature
let plain = vector(3)
let plain[0] = $plain0
let plain[1] = $plain27
let plain[2] = $plain70
let coef = vector(3)
let coef[0] = $coef0
let coef[1] = $coef27
let coef[2] = $coef70
let drift_mv = vecmax(plain) - vecmin(plain)
let drift_tc_mv = vecmax(coef) - vecmin(coef)
echo "drift_mv = $&drift_mv"
echo "drift_tc_mv = $&drift_tc_mv"
.endc
.end
