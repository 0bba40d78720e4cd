* Shares of the settled output
* Follows settled.inc and takes its window (tavg to tend) and vsettled. Reads the vectors ref and fb,
* and prints the reference (vref_mv), the amplifier's input offset as the loop holds it
* (offset_mv = fb - ref) and the divider ratio (ratio = vsettled / fb). A missing vector leaves
* the figures that need it blank, and ngspice reports the failed measurement.

.control
meas tran m_ref avg ref from=$&tavg to=$&tend
meas tran m_fb avg fb from=$&tavg to=$&tend
let vref_mv = m_ref*1e3
let offset_mv = (m_fb - m_ref)*1e3
let ratio = vsettled/m_fb
echo "vref_mv = $&vref_mv"
echo "offset_mv = $&offset_mv"
echo "ratio = $&ratio"
.endc
