* Load step circuit, 10 uA to istep in 1 us at 2 ms, release at 3 ms
* The decks start from zero with uic, because the operating point at zero supply diverged in the poly resistors
* of a few mismatch samples.

.param cout=0.8u esr=10m istep=1m hold=1e12
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid vfb vfb boost rise ldo_loop
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout={cout} esr={esr}
iload vout 0 pwl(0 0 10u 10u 2m 10u 2.001m {istep} 3m {istep} 3.001m 10u)

* Hold boost and rise low through 1 Ohm for a plain loop's run. The 1 TOhm of the detector's run draws 2 pA.
vlow low 0 0
rhold boost low {hold}
rholdrise rise low {hold}
