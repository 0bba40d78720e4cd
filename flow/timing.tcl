# Trim decoder timing at the slow and fast corners

# load the routed block with its extracted wires
read_db $::env(TRIMDEC_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(TRIMDEC_SLOW_LIB)
read_liberty -corner fast $::env(TRIMDEC_FAST_LIB)
read_spef $::env(TRIMDEC_RESULTS)/6_final.spef
read_sdc $::env(TRIMDEC_SDC)

# list every endpoint's setup and hold slack at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "section $check $corner"
    report_checks -corner $corner -path_delay $delay -group_path_count 1000 -format end -digits 4
  }
}
puts "section end"
