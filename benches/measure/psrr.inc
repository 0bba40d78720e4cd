* Supply rejection measurements
* Reads the complex vector transfer (vout over vin) and the flag opgood.

.control
if opgood
  let rejection = -db(transfer)
  let psrr_db = rejection[0]
  meas ac psrr_1khz_db find rejection at=1k
  meas ac psrr_10khz_db find rejection at=10k
  echo "psrr_db = $&psrr_db"
  echo "psrr_1khz_db = $&psrr_1khz_db"
  echo "psrr_10khz_db = $&psrr_10khz_db"
end
.endc
