* Regulator core

.subckt ldo_core vin vss vref vfb vbn vbp vamp vgate vout junc ready boost rise
xamp vin vss vfb vref vamp junc vbn boost rise ready ldo_erramp
xbuf vin vss vamp vgate vbn boost ldo_buffer
xdet vin vss vout vbn vbp boost rise ldo_detector
.ends ldo_core
