#!/usr/bin/env tclsh
# Datasheet tables from a sign-off run

# usage: tclsh scripts/datasheet.tcl RUN CORE_RUN "where the runs were made"
# RUN and CORE_RUN are the folders of `signoff run signoff/ldo.toml` and `signoff run signoff/ldo_core.toml`.
# The tables between the markers of doc/datasheet.rst are replaced. A missing table, figure or marker is an error.

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# map each row's description to its figure, from the locked and the project's rows
proc row_figures {paths} {
    set figures [dict create]
    foreach path $paths {
        set text [slurp $path]
        foreach chunk [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            if {[regexp {\nfigure = "([^"]+)"} $chunk -> figure] && [regexp {\nabout = "([^"]+)"} $chunk -> about]} {
                dict set figures $about $figure
            }
        }
    }
    return $figures
}

# name the view a figure comes from
proc source_of {figure} {
    switch -glob -- $figure {
        model.* {return "model, with the transistor step on the extracted core"}
        logic.* - reset.* {return "RTL simulation"}
        flow.* {return "routed logic"}
        core_detect.* {return "extracted core alone"}
        default {return "extracted core, other blocks schematic"}
    }
}

# read one results table of signoff, with a source column added
proc rows {table figures} {
    set lines [split [string trim [slurp $table]] \n]
    if {[llength $lines] < 3 || ![string match "| Row |*" [lindex $lines 0]]} {
        fail "$table is not a results table"
    }
    set out {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "unexpected row in $table: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![dict exists $figures $about]} {
            fail "no row of the configuration is described as \"$about\""
        }
        lappend out [list $about $limit $worst $unit $where [source_of [dict get $figures $about]] $status]
    }
    return $out
}

# collect the name = value lines of one run's log
# A command bench prints its figures to command.log and its own decks' output to run.log.
proc printed {run bench folder} {
    set folder $run/spec/$bench/$folder
    set log [expr {[file exists $folder/command.log] ? "$folder/command.log" : "$folder/run.log"}]
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp $log]] {
        dict set values $name $value
    }
    return $values
}

proc figure {run bench folder name} {
    set values [printed $run $bench $folder]
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        fail "$name was not printed in $run/spec/$bench/$folder"
    }
    return [dict get $values $name]
}

proc list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] [expr {$cell eq "" ? "\\ " : $cell}] \n
            set first 0
        }
    }
    return $text
}

proc replace {text name body} {
    set begin ".. $name begin: written by scripts/datasheet.tcl"
    set end ".. $name end"
    set i [string first $begin $text]
    set j [string first $end $text]
    if {$i < 0 || $j < $i} {
        fail "doc/datasheet.rst lacks the markers of $name"
    }
    return "[string range $text 0 [expr {$i - 1}]]$begin\n\n$body\n[string range $text $j end]"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/datasheet.tcl RUN CORE_RUN WHERE"
    exit 2
}
lassign $argv run core where

# every row, from both configurations
set figures [row_figures {signoff/ldo.limits.toml signoff/ldo.toml signoff/ldo_core.toml}]
set all [concat [rows $run/spec/table.md $figures] [rows $core/spec/table.md $figures]]
set rowtable "Figures from $where.\n\n"
append rowtable [list_table {Row Limit Worst Unit Where Source Status} $all]

# typical characteristics at the three corners
set corners {tt ss_cold ff_hot}
set typical {
    {"Quiescent current, no load" iq {} iq_ua uA}
    {"Output at no load, untrimmed" iq {} vout_mv mV}
    {"Supply rejection at DC, 1 mA" psrr _vdd_1.8 psrr_db dB}
    {"Supply rejection at 1 kHz, 1 mA" psrr _vdd_1.8 psrr_1khz_db dB}
    {"Supply rejection at 10 kHz, 1 mA" psrr _vdd_1.8 psrr_10khz_db dB}
    {"Load regulation, 10 uA to 1 mA" regulation {} load_mv mV}
    {"Line regulation, 1.62 to 1.98 V, settled" regulation {} line_settled_mv mV}
    {"Output shift 1 ms after a 1.62 to 1.98 V step, 1 mA" regulation {} line_mv mV}
    {"Undershoot, 10 uA to 1 mA in 1 us" step {} undershoot_mv mV}
    {"Undershoot with boost and rise held low" step {} undershoot_plain_mv mV}
    {"Overshoot, 1 mA to 10 uA in 1 us" step {} overshoot_mv mV}
    {"Overshoot with boost and rise held low" step {} overshoot_plain_mv mV}
    {"Output 100 us after the step" step {} vout_100us_mv mV}
    {"Output 1 ms after the step" step {} vout_1ms_mv mV}
    {"Boost asserted after the step start" step {} detect_us us}
    {"Start-up settling, 10 us ramp" startup {} settle_us us}
    {"Start-up settling, 1 mA load" startload _rload_1.2k settle_us us}
    {"Dip of a 1 mA step before ready" startload _rstep_1.2k dip_mv mV}
    {"Start-up settling after 1.62 V, 1 ms ramp" ramp _tramp_0.001 settle_us us}
    {"Start-up settling after 1.62 V, 10 ms ramp" ramp _tramp_0.01 settle_us us}
    {"Start-up peak, 10 ms ramp" ramp _tramp_0.01 peak_pct %}
    {"Phase margin, 10 uA" loop _iload_1e-05 pm_deg deg}
    {"Phase margin, 1 mA" loop _iload_0.001 pm_deg deg}
    {"Crossover, 1 mA" loop _iload_0.001 crossover_khz kHz}
    {"Phase margin, no load" loop _iload_1e-05 pm_noload_deg deg}
    {"Phase margin, 1 mA, rise held on" loop _iload_0.001 pm_rise_deg deg}
}
set lines {}
foreach item $typical {
    lassign $item label bench suffix name unit
    set row [list $label]
    foreach corner $corners {
        lappend row [format %.4g [figure $run $bench $corner$suffix $name]]
    }
    lappend row $unit
    lappend lines $row
}
set typicaltable "Figures from $where. Corners: tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with the\npassives high, ff_hot is ff at 1.98 V and 70 C with the passives low.\n\n"
append typicaltable [list_table [concat Quantity $corners Unit] $lines]

# bursts, unload and supply steps at both boards
set boards {0.8u 1.2u}
set burst {
    {"Burst deviation from 1200 mV" burst_deviation_mv mV}
    {"Time outside 1176 to 1224 mV" burst_outside_us us}
    {"Hold rise" burst_hold_rise_mv mV}
    {"Release peak" burst_release_peak_mv mV}
    {"Unload peak above the no-load level" unload_peak_mv mV}
    {"Highest output after the fall to no load" unload_high_mv mV}
    {"Unload return" unload_return_mv mV}
    {"Supply step" supply_step_mv mV}
}
set burstlines {}
foreach item $burst {
    lassign $item label name unit
    set row [list $label]
    foreach corner $corners {
        foreach board $boards {
            lappend row [format %.4g [figure $run burst ${corner}_cout_$board $name]]
        }
    }
    lappend row $unit
    lappend burstlines $row
}
set bursttable "Figures from $where, with 0.8 uF and 10 mOhm and with 1.2 uF and 100 mOhm at each corner.\n\n"
set burstheader [list Figure]
foreach corner $corners {
    foreach board $boards {
        lappend burstheader "$corner, $board"
    }
}
append bursttable [list_table [concat $burstheader Unit] $burstlines]

set text [slurp doc/datasheet.rst]
set text [replace $text rows $rowtable]
set text [replace $text typical $typicaltable]
set text [replace $text burst $bursttable]
set file [open doc/datasheet.rst w]
puts -nonewline $file $text
close $file
puts "datasheet: [llength $all] rows and [llength $lines] typical figures from $run and $core"
