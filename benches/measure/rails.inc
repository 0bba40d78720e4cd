* Rail measurements of the compensation network
* Reads the vectors supply, vamp and junc, and the output vector out.

.control
* end values
let count = length(time)
let vout_mv = out[count-1]*1e3
echo "vout_mv = $&vout_mv"

* furthest excursion of either end of Rc outside the rails, negative while both stay inside
let above_amp = vecmax(vamp - supply)
let above_junc = vecmax(junc - supply)
let below_amp = vecmax(-vamp)
let below_junc = vecmax(-junc)
let above = (above_amp + above_junc + abs(above_amp - above_junc))/2
let below = (below_amp + below_junc + abs(below_amp - below_junc))/2
let outside_mv = (above + below + abs(above - below))/2*1e3
echo "outside_mv = $&outside_mv"
.endc
