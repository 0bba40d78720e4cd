* Supply rejection at 1 mA

.include ../ip/ldo.spice
.include board.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap
iload vout 0 dc 1m

.control
* Find the operating point by a 3 ms transient from power-up. Newton and gmin stepping on this circuit can run the
* poly resistors' voltage coefficient away, or settle the self-biased reference in its off state.
optran 0 0 0 1u 3m 0

* operating point, checked before any figure is taken
op
let opgood = abs(v(xdut.xloop.vref) - 0.7) lt 0.05 and abs(v(vout) - 1.2) lt 0.05
echo "op vref=$&v(xdut.xloop.vref) vout=$&v(vout) vgate=$&v(xdut.xloop.vgate) ready=$&v(xdut.xloop.ready)"
if opgood
  ac dec 10 0.1 1meg
  let transfer = v(vout)/v(vin)
  let opgood = 1
end
.endc
.include measure/psrr.inc

.control
* write the rejection curve for the plot
if opgood
  wrdata psrr.dat rejection
end
.endc
.end
