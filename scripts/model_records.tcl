#!/usr/bin/env tclsh
# Model records page

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc read_log {folder} {
    set path $folder/command.log
    if {![file readable $path]} {
        return ""
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "$name is missing from the run's log"
    }
    return $value
}

# write the page from the last runs of both records
lassign $argv page
if {$page eq ""} {
    fail "usage: tclsh scripts/model_records.tcl PAGE"
}
set burst [read_log build/signoff/records.sim.burst/spec/burst/tt]
set trims [read_log build/signoff/records.sim.trims/spec/trims/tt]

set lines {}
lappend lines "Model records" "=============" ""
lappend lines "These records run the real-number model (model/ldo_model.sv) in Verilator with its parameters taken from block runs of the drawn core and the schematic blocks at tt (1.8 V, 27 C). They are too long for CI. This page is written by scripts/model_records.tcl after each run, so do not edit it by hand." ""

lappend lines "Radio burst" "-----------" ""
if {$burst eq ""} {
    lappend lines "Not run yet. Run it with \`\`make burst\`\`." ""
} else {
    lappend lines "The load is 10 uA with a 2 ms burst of 1 mA (1 us edges) every 100 ms, for one second into 0.8 uF with 10 mOhm. Made by \`\`make burst\`\` (\`\`signoff sim benches/records.toml burst --corner tt\`\`)." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - Model" \
        "   * - average supply current" "     - [format %.2f [figure $burst isupply_avg_ua]] uA" \
        "   * - lowest output" "     - [format %.2f [figure $burst vout_min_mv]] mV" \
        "   * - highest output" "     - [format %.2f [figure $burst vout_max_mv]] mV" \
        "   * - bursts" "     - [format %d [figure $burst bursts]]" ""
}

lappend lines "Trim codes" "----------" ""
if {$trims eq ""} {
    lappend lines "Not run yet. Run it with \`\`make trims\`\`." ""
} else {
    lappend lines "Every code is applied in turn from -8 upwards at 100 uA, through rtl/ldo_trimdec.sv, and the output is read after 2 ms. Then trim_valid is taken low. Made by \`\`make trims\`\` (\`\`signoff sim benches/records.toml trims --corner tt\`\`)." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Code" "     - Tap" "     - Output (mV)" "     - Step (mV)"
    set rows 0
    foreach {all code tap vout step} [regexp -all -inline -line {^code\s+(-?\d+)\s+tap\s+(\d+)\s+vout\s+(\S+) mV\s+step\s+(\S+) mV$} $trims] {
        lappend lines "   * - $code" "     - $tap" "     - $vout" "     - [expr {$code == -8 ? "" : $step}]"
        incr rows
    }
    if {$rows != 16} {
        fail "the trims log holds $rows codes against 16"
    }
    if {![regexp -line {^trim_valid low\s+vout (\S+) mV$} $trims -> invalid]} {
        fail "the trims log has no trim_valid line"
    }
    lappend lines "" "With trim_valid low the output is $invalid mV. The testbench reports [format %d [figure $trims failures]] failures." ""
}

set file [open $page w]
puts -nonewline $file [join $lines \n]
close $file
puts "model_records: wrote $page"
