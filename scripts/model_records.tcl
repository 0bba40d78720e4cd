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

# commit named by the run's log
proc source_of {log} {
    if {[regexp -line {^model: run on (.+)$} $log -> source]} {
        return "Run on $source."
    }
    return "The run's log names no commit."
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
    lappend lines "The load is a resistor whose conductance draws 10 uA at 1.2 V, with a 2 ms burst of 1 mA (1 us edges) every 100 ms, for one second into 0.8 uF with 10 mOhm. Made by \`\`make burst\`\` (\`\`signoff sim benches/records.toml burst --corner tt\`\`). [source_of $burst]" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - Model" \
        "   * - average supply current" "     - [format %.2f [figure $burst isupply_avg_ua]] uA" \
        "   * - lowest output" "     - [format %.2f [figure $burst vout_min_mv]] mV" \
        "   * - highest output" "     - [format %.2f [figure $burst vout_max_mv]] mV" \
        "   * - bursts" "     - [format %d [figure $burst bursts]]" ""

    lappend lines "The same command runs one such burst on the transistors at tt, with the drawn core from its extraction and the other blocks from their schematics, started from a 10 us supply ramp and settled for 3 ms before the burst. The table sets the model's first burst beside it. Both runs end 8 ms after the release, and the return is the time from the release until the output stays within 1 mV of its level before the burst. Pulses are counted where boost or rise crosses half the supply, from 50 us before the burst." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - Model" "     - Transistors"
    foreach {label name unit digits} {
        "output before the burst" before_mv mV 2
        "lowest output during the burst" burst_low_mv mV 2
        "highest output after the release" release_peak_mv mV 2
        "time above 1224 mV after the release" above_us us 0
        "return to within 1 mV" return_us us 0
        "boost pulses" boost_pulses "" 0
        "rise pulses" rise_pulses "" 0
    } {
        lappend lines "   * - $label"
        foreach source {model transistor} {
            set value [figure $burst ${source}_$name]
            if {$name eq "return_us" && $value < 0} {
                lappend lines "     - not within 8 ms"
            } else {
                lappend lines [string trimright "     - [format %.${digits}f $value] $unit"]
            }
        }
    }
    lappend lines ""
    if {[figure $burst model_rise_pulses] != [figure $burst transistor_rise_pulses]} {
        lappend lines "The rise pulse counts differ (model [format %d [figure $burst model_rise_pulses]], transistors [format %d [figure $burst transistor_rise_pulses]]), so the release peaks differ. The model's rise threshold and delay come from a ramp at the step's slope, and after the release the output's slope stays near that threshold for about the delay, so the trip is marginal in both." ""
    }
}

lappend lines "Trim codes" "----------" ""
if {$trims eq ""} {
    lappend lines "Not run yet. Run it with \`\`make trims\`\`." ""
} else {
    lappend lines "Every code is applied in turn from -8 upwards at 100 uA, through rtl/ldo_trimdec.sv, and the output is read after 2 ms. Then trim_valid is taken low. Made by \`\`make trims\`\` (\`\`signoff sim benches/records.toml trims --corner tt\`\`). [source_of $trims]" ""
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
