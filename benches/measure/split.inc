* Shares of the settled output
* Reads the vectors out, ref and fb, averages each over its last 200 us, and prints the reference
* (vref_mv), the amplifier's input offset as the loop holds it (offset_mv = fb - ref) and the
* divider ratio (ratio = out / fb). A missing vector stops the deck, so no figure is printed.

.control
let count = length(time)
let tend = time[count-1]
let tavg = tend - 200e-6
meas tran m_out avg out from=$&tavg to=$&tend
meas tran m_ref avg ref from=$&tavg to=$&tend
meas tran m_fb avg fb from=$&tavg to=$&tend
let vref_mv = m_ref*1e3
let offset_mv = (m_fb - m_ref)*1e3
let ratio = m_out/m_fb
echo "vref_mv = $&vref_mv"
echo "offset_mv = $&offset_mv"
echo "ratio = $&ratio"
.endc
