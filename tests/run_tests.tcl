#!/usr/bin/env tclsh
# Measurement tests

# Each deck in tests/cases feeds a known signal to one of the project's measurements and states what it must
# print, in lines such as "* expect undershoot_mv 30 0.3" (name, value, tolerance), "* absent pm_deg" (must not be
# printed) or "* expect failure" (ngspice must report an error). Tcl cases of the trim bench follow the decks.
# A case listed in tests/misses may fail without failing the run; every failure is printed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set failures {}
set passes 0

proc listed_misses {path} {
    set misses [dict create]
    if {[file exists $path]} {
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {[regexp {^(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
                dict set misses $name $reason
            }
        }
        close $file
    }
    return $misses
}

proc check {name ok detail} {
    global failures passes
    if {$ok} {
        incr passes
        puts "  pass  $name"
    } else {
        lappend failures $name
        puts "  FAIL  $name: $detail"
    }
}

# simulation cases
puts "measurement decks:"
foreach deck [lsort [glob -directory $here/cases *.sp]] {
    set case [file rootname [file tail $deck]]
    set file [open $deck]
    set text [read $file]
    close $file
    set expected [regexp -all -inline -line {^\* expect (\w+) (\S+) (\S+)$} $text]
    set absent [regexp -all -inline -line {^\* absent (\w+)$} $text]
    set must_fail [regexp -line {^\* expect failure$} $text]
    if {[llength $expected] == 0 && [llength $absent] == 0 && !$must_fail} {
        check $case 0 "states no expectation"
        continue
    }
    set log [exec sh -c "cd '$here/cases' && ngspice -b '[file tail $deck]' 2>&1 || true"]
    set failed [regexp -line {^\s*(Error|error:)|simulation\(s\) aborted|failed!} $log]
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set values $name $value
    }
    if {$must_fail} {
        check $case $failed "ngspice reported no error"
        continue
    }
    if {$failed} {
        check $case 0 "ngspice reported an error: [lindex [regexp -inline -line {^.*(Error|error:|aborted|failed!).*$} $log] 0]"
        continue
    }
    set problems {}
    foreach {all name value tolerance} $expected {
        if {![dict exists $values $name]} {
            lappend problems "$name not printed"
        } elseif {![string is double -strict [dict get $values $name]] || abs([dict get $values $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $values $name], expected $value within $tolerance"
        }
    }
    foreach {all name} $absent {
        if {[dict exists $values $name]} {
            lappend problems "$name printed although it must not be"
        }
    }
    check $case [expr {[llength $problems] == 0}] [join $problems "; "]
}

# trim bench procedures
puts "trim bench procedures:"
source $root/benches/trim.tcl
proc taps {vout vfb fractions} {
    set values [dict create vout $vout vfb $vfb]
    set tap 0
    foreach fraction $fractions {
        dict set values tap$tap [expr {$vout * $fraction}]
        incr tap
    }
    return $values
}
# taps 8 mV apart at a 1.2 V output, tap 0 highest in the string
set fractions {}
for {set tap 0} {$tap < 16} {incr tap} {
    lappend fractions [expr {0.7 / (1.2 + ($tap - 8) * 0.008)}]
}
check trim_code_nominal [expr {[choose_code [taps 1.2 0.7 $fractions] 1.2] == 0}] "nominal output chose another code"
check trim_code_low [expr {[choose_code [taps 1.176 0.686 $fractions] 1.2] == 3}] "24 mV low should choose +3"
check trim_code_high [expr {[choose_code [taps 1.232 0.7186667 $fractions] 1.2] == -4}] "32 mV high should choose -4"
check trim_code_floor [expr {[choose_code [taps 1.3 0.758333 $fractions] 1.2] == -8}] "far high should stop at -8"
check trim_error_order_a [expr {abs([figure error {1.212 1.194} 1.2] - 1.0) < 1e-9}] "worst of 12 and -6 mV is 1 %"
check trim_error_order_b [expr {abs([figure error {1.194 1.212} 1.2] - 1.0) < 1e-9}] "worst of -6 and 12 mV is 1 %"
check trim_error_sign [expr {abs([figure error {1.176} 1.2] - 2.0) < 1e-9}] "24 mV low is 2 %"
check trim_drift_box [expr {abs([figure drift {1.2 1.2042 1.1958} 1.2] - 100.0) < 1e-6}] "8.4 mV over 70 C is 100 ppm/C"
check trim_no_outputs [catch {figure error {} 1.2}] "an empty list must fail"
check trim_missing_tap [catch {choose_code [dict create vout 1.2 vfb 0.7 tap0 1.0] 1.2}] "a missing tap must fail"
check trim_failed_run [catch {read_values "vout = 1.2\nError: no such vector\n"}] "an ngspice error must fail"
check trim_garbled_value [catch {read_values "vout = 1.2x3\n"}] "a garbled number must fail"
set coefficients [resistor_coefficients $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_resistors.spice]
check trim_kit_coefficients [expr {[llength $coefficients] == 3 && [lindex $coefficients 2] == 25}] "kit coefficients not read: $coefficients"
set missing [file join [file dirname $here] build missing_models.spice]
check trim_kit_missing [catch {resistor_coefficients $missing}] "a missing model file must fail"

# summary
set misses [listed_misses $here/misses]
set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        puts "listed miss now passes: $name"
    }
}
puts "[expr {$passes}] passed, [llength $failures] failed, [llength $unlisted] of them unlisted"
exit [expr {[llength $unlisted] > 0}]
