#!/usr/bin/env tclsh
# Slow-ramp step comparison

# tolerances between a coarse run and its 5 us run
set tolerance {vout_mv 2 vref_mv 2 ready_mv 50}

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ngspice_values.tcl]

# Read the figures a run printed, failing on an ngspice error, a garbled number or a missing figure.
proc read_run {log} {
    set values [read_values $log]
    foreach name {vout_mv vref_mv ready_mv outside_mv} {
        if {![dict exists $values $name]} {
            error "$name not printed"
        }
    }
    return $values
}

# Compare a coarse run with its fine run, returning the differences and the problems found.
proc compare {coarse fine} {
    global tolerance
    set differences [dict create]
    set problems {}
    dict for {name limit} $tolerance {
        set difference [expr {[dict get $coarse $name] - [dict get $fine $name]}]
        dict set differences $name $difference
        if {abs($difference) > $limit} {
            lappend problems "$name differs by [format %.3f $difference]"
        }
    }
    foreach {label run} [list coarse $coarse fine $fine] {
        if {[dict get $run outside_mv] > 0} {
            lappend problems "Rc leaves the rails by [format %.1f [dict get $run outside_mv]] mV in the $label run"
        }
    }
    return [list $differences $problems]
}

proc run_log {folder tramp tmax} {
    set path [file join $folder ${tramp}_$tmax spec ramps ss_cold_tmax_${tmax}_tramp_${tramp} run.log]
    if {![file exists $path]} {
        error "no run at $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set values [read_run $text]
    set timing [file join $folder ${tramp}_$tmax.seconds]
    if {[file exists $timing]} {
        set file [open $timing]
        dict set values seconds [string trim [read $file]]
        close $file
    }
    return $values
}

proc main {cases} {
    set failed 0
    puts [format "%-7s %-6s %10s %10s %10s %11s %6s %8s" tramp tmax vout_mv vref_mv ready_mv outside_mv steps seconds]
    foreach {folder tramp coarse_step} $cases {
        set coarse [run_log $folder $tramp $coarse_step]
        set fine [run_log $folder $tramp 5u]
        foreach {step run} [list $coarse_step $coarse 5u $fine] {
            puts [format "%-7s %-6s %10.2f %10.2f %10.1f %11.1f %6d %8s" $tramp $step [dict get $run vout_mv] \
                [dict get $run vref_mv] [dict get $run ready_mv] [dict get $run outside_mv] \
                [expr {int([dict get $run steps])}] [expr {[dict exists $run seconds] ? [dict get $run seconds] : "-"}]]
        }
        lassign [compare $coarse $fine] differences problems
        puts [format "%-7s %-6s %10.3f %10.3f %10.1f" $tramp diff [dict get $differences vout_mv] \
            [dict get $differences vref_mv] [dict get $differences ready_mv]]
        foreach problem $problems {
            puts "  FAIL  $tramp: $problem"
            set failed 1
        }
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "ramps.tcl"} {
    if {[llength $argv] == 0 || [llength $argv] % 3 != 0} {
        puts stderr "usage: ramps.tcl FOLDER TRAMP COARSE_STEP ..."
        exit 2
    }
    if {[catch {main $argv} failed]} {
        puts stderr "ramps: $failed"
        exit 1
    }
    exit $failed
}
