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

# reset test
puts "reset test:"
source $root/benches/reset.tcl
set work [file join $root build tests reset]
if {[catch {reset_test $work unknown [list $here/cases/reset_unknown_output.sv]} result]} {
    check reset_counts_unknown 0 "the case did not run: $result"
} else {
    check reset_counts_unknown [expr {[dict get $result unknown] == 2 && [dict get $result wrong] == 0}] \
        "an undriven and an ungated output must give 2 unknown and 0 wrong outputs, gave $result"
}
if {[catch {reset_test $work rtl [list $root/rtl/ldo_trimdec.sv]} result]} {
    check reset_rtl_clean 0 "the RTL did not run: $result"
} else {
    check reset_rtl_clean [expr {[dict get $result unknown] == 0 && [dict get $result wrong] == 0}] "the RTL gave $result"
}
check reset_missing_input [catch {reset_test $work missing [list $here/cases/no_such_decoder.sv]}] "a missing input file must fail"
check reset_missing_count [catch {read_count "wrong_outputs = 0\n" unknown_outputs}] "an absent count must fail"
check reset_garbled_count [catch {read_count "unknown_outputs = x\n" unknown_outputs}] "a garbled count must fail"

# flow reports
puts "flow reports:"
source $root/flow/flow.tcl
proc case_text {name} {
    global here
    return [read_text $here/cases/$name]
}
lassign [read_slack [case_text flow_timing.rpt]] setup hold
check flow_slack_known [expr {$setup == 10.5584 && $hold == 8.0967}] "read setup $setup and hold $hold, expected 10.5584 and 8.0967"
lassign [read_slack [case_text flow_timing_negative.rpt]] setup hold
check flow_slack_negative [expr {$setup == -0.1234 && $hold == 8.0967}] "read setup $setup, expected -0.1234"
check flow_slack_garbled [catch {read_slack [case_text flow_timing_garbled.rpt]}] "a garbled slack line must fail"
set text [case_text flow_timing.rpt]
check flow_slack_truncated [catch {read_slack [string range $text 0 [string first "section hold fast" $text]+200]}] \
    "a report cut inside a section must fail"
set text [case_text flow_timing.rpt]
regsub -line {^sel\[13\] .*\n} $text "" text
check flow_slack_missing_output [catch {read_slack $text}] "an output missing from a section must fail"
check flow_slack_missing_report [catch {read_text $here/cases/no_such_timing.rpt}] "a missing report must fail"
check flow_violations_clean [expr {[read_violations [case_text flow_route.log] ""] == 0}] "the last count of 0 must be read"
check flow_violations_listed [expr {[read_violations [case_text flow_route_violations.log] [case_text flow_route_drc.rpt]] == 2}] \
    "two listed violations must be read"
check flow_violations_disagree [catch {read_violations [case_text flow_route.log] [case_text flow_route_drc.rpt]}] \
    "a log and a report that disagree must fail"
check flow_violations_no_count [catch {read_violations "\[INFO DRT-0194\] Start detail routing.\n" ""}] \
    "a log with no count must fail"
check flow_violations_garbled [catch {read_violations [case_text flow_route.log] "violations: some\n"}] \
    "an unread report must fail"
check flow_netlist_same [expr {[netlist_differences "a\nb\nb\n" "b\na\nb\n"] == 0}] "reordered lines are no difference"
check flow_netlist_differs [expr {[netlist_differences "a\nb\n" "a\nc\nc\n"] == 3}] "b against two c lines are 3 differences"

# routed netlist to SPICE
puts "netlist generator:"
source $root/flow/netlist_spice.tcl
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set spice [netlist_spice $here/cases/flow_netlist.v $library]
check netlist_generated_note [string match "* Trim decoder\n* Generated by flow/netlist_spice.tcl *" $spice] "no generated note"
check netlist_ports [expr {[string first ".subckt ldo_trimdec vin vss trim0 trim1 trim2 trim3 trim_valid sel0 " $spice] >= 0}] \
    "port order changed"
check netlist_cells [expr {[string first "x_01_ trim0 trim_valid vss vss vin vin _00_ sky130_fd_sc_hd__nand2_1\n" $spice] >= 0 &&
    [string first "x_02_ _00_ vss vss vin vin sel9 sky130_fd_sc_hd__inv_1\n" $spice] >= 0}] "cells or assigned net wrong:\n$spice"
check netlist_physical_dropped [expr {![string match "*tapvpwrvgnd*" $spice] && ![string match "*fill_2*" $spice]}] \
    "tap or fill cell kept"
check netlist_missing [catch {netlist_spice $here/cases/no_such_netlist.v $library}] "a missing netlist must fail"
check netlist_empty_library [catch {netlist_spice $here/cases/flow_netlist.v $here/cases/flow_route.log}] \
    "a library without subcircuits must fail"

# model bench procedures
puts "model bench procedures:"
namespace eval modelbench {
    source $::root/benches/model.tcl
}
set columns [modelbench::read_columns $here/cases/model_columns.dat 2]
check model_columns [expr {[lindex $columns 1] eq {1.0 1.5 2.0} && [lindex $columns 2] eq {2.0 2.5 3.0}}] "columns read as $columns"
check model_columns_garbled [catch {modelbench::read_columns $here/cases/model_garbled.dat 2}] "a garbled number must fail"
check model_columns_short [catch {modelbench::read_columns $here/cases/model_short.dat 2}] "a short line must fail"
check model_columns_missing [catch {modelbench::read_columns $here/cases/model_none.dat 2}] "a missing file must fail"
check model_failed_run [catch {modelbench::read_values "vref = 0.7\nError: no such vector vref\n"}] "an ngspice error must fail"
check model_missing_value [catch {modelbench::value [modelbench::read_values "vref = 0.7\n"] vbn}] "an unprinted value must fail"
check model_error_known [expr {abs([modelbench::error_pct 11.0 10.0] - 10.0) < 1e-9}] "11 against 10 mV is 10 %"
check model_error_half [expr {abs([modelbench::error_pct 5.0 10.0] - 50.0) < 1e-9}] "half the undershoot is 50 %"
check model_error_order [expr {abs([modelbench::error_pct 10.0 11.0] - 100.0 / 11) < 1e-9}] "10 against 11 mV is 9.09 %"
check model_error_sign [catch {modelbench::error_pct 10.0 -10.0}] "a negative transistor undershoot must fail"
set times {0 1 2 3 4}
set ramp {0 1 2 3 4}
check model_crossing_rise [expr {abs([modelbench::crossing $times $ramp 2.5 rise] - 2.5) < 1e-12}] "ramp crosses 2.5 at 2.5"
check model_crossing_direction [catch {modelbench::crossing $times $ramp 2.5 fall}] "a rising ramp has no falling crossing"
check model_inverse [expr {abs([modelbench::inverse {0 1 2} {10 6 2} 4] - 1.5) < 1e-12}] "falling sweep gives 1.5 for 4"
check model_inverse_outside [catch {modelbench::inverse {0 1 2} {10 6 2} 12}] "a level outside the sweep must fail"

# a tap with Cff 5 pF and 0.13 pF of its own on 5 and 7 MOhm
set omega [expr {2 * acos(-1) * 20e3}]
set numerator [list [expr {1 / 5e6}] [expr {$omega * 5e-12}]]
set denominator [list [expr {1 / 5e6 + 1 / 7e6}] [expr {$omega * 5.13e-12}]]
set magnitude [expr {[lindex $denominator 0] ** 2 + [lindex $denominator 1] ** 2}]
set real [expr {([lindex $numerator 0] * [lindex $denominator 0] + [lindex $numerator 1] * [lindex $denominator 1]) / $magnitude}]
set imaginary [expr {([lindex $numerator 1] * [lindex $denominator 0] - [lindex $numerator 0] * [lindex $denominator 1]) / $magnitude}]
lassign [modelbench::divider_capacitance $real $imaginary $omega 5e6 7e6] cff ctap
check model_divider_caps [expr {abs($cff - 5e-12) < 1e-15 && abs($ctap - 0.13e-12) < 1e-15}] "Cff $cff and tap $ctap"
check model_divider_sign [catch {modelbench::divider_capacitance $real [expr {-$imaginary}] $omega 5e6 7e6}] "a swapped phase must fail"

# detector: trip 5 us after a fall begins, 1 V/us up, held 30 us past the fall, 5 mV/us down, and a second trip 120 us into the accelerating fall
proc detector_wave {rest second} {
    set times {}
    set boosts {}
    for {set step 0} {$step < 19000} {incr step} {
        set t [expr {$step * 1e-7}]
        set level 0.0
        foreach start [list [expr {1e-3 + 5e-6}] [expr {1.6e-3 + 120e-6}]] end [list [expr {1e-3 + 50e-6}] [expr {1.6e-3 + 130e-6}]] {
            if {$t >= $start} {
                set up [expr {min(1.8, ($t - $start) * 1e6)}]
                set level [expr {max($level, $t <= $end ? $up : max(0.0, $up - ($t - $end) * 5e3))}]
            }
        }
        if {!$second && $t > 1.5e-3} {
            set level 0.0
        }
        lappend times $t
        lappend boosts [expr {max($level, $rest)}]
    }
    return [list $times $boosts]
}
set acceleration [expr {2 * 1250.0 / 200e-6}]
set marks [list 1e-3 1e-3 20e-6 1.6e-3 200e-6 1250.0 $acceleration]
lassign [detector_wave 0.0 1] times boosts
set detector [modelbench::detector_parameters $times $times $boosts 1.8 $marks]
check model_detector_delay [expr {abs([dict get $detector delay] - 5e-6) < 0.05e-6}] "delay [dict get $detector delay]"
check model_detector_rise [expr {abs([dict get $detector rise] / 1e6 - 1) < 0.01}] "rise [dict get $detector rise]"
check model_detector_release [expr {abs([dict get $detector release] / 5e3 - 1) < 0.01}] "release [dict get $detector release]"
check model_detector_hold [expr {abs([dict get $detector hold] - 30e-6) < 0.5e-6}] "hold [dict get $detector hold]"
check model_detector_threshold [expr {abs([dict get $detector threshold] / ($acceleration * 115e-6) - 1) < 0.01}] "threshold [dict get $detector threshold]"
lassign [detector_wave 0.0 0] times boosts
set detector [modelbench::detector_parameters $times $times $boosts 1.8 $marks]
check model_detector_no_second [expr {[dict get $detector threshold] == 2500.0}] "no second trip should leave the threshold at twice the slope"
lassign [detector_wave 1.8 1] times boosts
set detector [modelbench::detector_parameters $times $times $boosts 1.8 $marks]
check model_detector_resting [expr {[dict get $detector rest] > 0.9 && [dict get $detector tripped] == 0}] "a boost resting high must be carried as its rest level"

# SPICE numbers and the board values of the step
check model_number_micro [expr {abs([modelbench::spice_number 0.8u] - 0.8e-6) < 1e-18}] "0.8u read as [modelbench::spice_number 0.8u]"
check model_number_mega [expr {[modelbench::spice_number 1meg] == 1e6 && [modelbench::spice_number 1M] == 1e-3}] "meg and m confused"
check model_number_garbled [catch {modelbench::spice_number 0.8uu}] "a garbled number must fail"
set board_text ".subckt board_cap vout vss cout=1.2u esr=100m\n"
set board [modelbench::read_board $board_text "* step\n.param cout=0.8u istep=0.5m hold=1e12\n"]
check model_board_known [expr {abs([dict get $board cout] - 0.8e-6) < 1e-18 && abs([dict get $board esr] - 0.1) < 1e-15 \
    && abs([dict get $board istep] - 0.5e-3) < 1e-15}] "read $board"
check model_board_no_step [catch {modelbench::read_board $board_text ".param cout=0.8u esr=10m\n"}] "a step circuit without istep must fail"
check model_board_no_capacitor [catch {modelbench::read_board "* nothing\n" ".param istep=1m\n"}] "a board file without board_cap must fail"
check model_board_garbled [catch {modelbench::read_board $board_text ".param istep=1mx\n"}] "a garbled istep must fail"
set board [modelbench::read_board [modelbench::read_text $root/benches/board.spice] [modelbench::read_text $root/benches/step_circuit.inc]]
check model_board_files [expr {[dict get $board cout] > 0 && [dict get $board istep] > 0}] "the project's board files gave $board"
check model_board_missing [catch {modelbench::read_text $here/cases/no_such_board.spice}] "a missing board file must fail"

# boost edge at 10 us: a rising static share from -3 to -8 nA, 100 fC taken in the second microsecond, and a
# reference 4 mV low that returns with 50 us
set times {}
set boosts {}
set amp {}
set reference {}
for {set step 0} {$step <= 1200} {incr step} {
    set t [expr {$step * 1e-7}]
    set age [expr {$t - 10e-6}]
    set level [expr {$age <= 0 ? 0.0 : min(1.8, 1.8 * $age / 0.2e-6)}]
    lappend times $t
    lappend boosts $level
    lappend amp [expr {-3e-9 - 5e-9 * $level / 1.8 - ($age > 1e-6 && $age < 2e-6 ? 100e-9 : 0.0)}]
    lappend reference [expr {$age <= 0 ? 0.7 : 0.7 - 4e-3 * exp(-$age / 50e-6)}]
}
set kick [modelbench::kick_tables $times $boosts [dict create kick_amp $amp] $reference 10e-6 1e-6 100e-6]
set table [dict get $kick kick_amp]
set charge [expr {[tcl::mathop::+ {*}$table] * 1e-6}]
check model_kick_charge [expr {[llength $table] == 100 && abs($charge / -100e-15 - 1) < 0.01 && [lindex $table 1] < -90e-9 \
    && abs([lindex $table 5]) < 1e-12}] "kick charge $charge, table starts [lrange $table 0 5]"
check model_kick_reference [expr {abs([lindex [dict get $kick kick_ref] 50] / (-4e-3 * exp(-50.5 / 50)) - 1) < 0.01}] \
    "reference deviation [lindex [dict get $kick kick_ref] 50]"
check model_kick_tau [expr {abs([dict get $kick kick_ref_tau] / 50e-6 - 1) < 0.01}] "tau [dict get $kick kick_ref_tau]"
check model_kick_short [catch {modelbench::kick_tables $times $boosts [dict create kick_amp [lrange $amp 0 end-1]] $reference 10e-6 1e-6 100e-6}] \
    "a short waveform must fail"
check model_kick_no_edge [catch {modelbench::kick_tables $times [lmap level $boosts {expr {0.0}}] [dict create kick_amp $amp] $reference 10e-6 1e-6 100e-6}] \
    "a boost that never rises must fail"
check model_kick_no_return [catch {modelbench::kick_tables $times $boosts [dict create kick_amp $amp] [lmap t $times {expr {$t <= 10e-6 ? 0.7 : 0.7 - 40.0 * ($t - 10e-6)}}] 10e-6 1e-6 100e-6}] \
    "a reference that moves away must fail"
check model_kick_window [catch {modelbench::bin_average $times $amp 10e-6 1e-6 200}] "bins past the waveform must fail"

# sink: a pass current falling 10x every 60 mV of gate, a sink of 3.5 uA that turns on around 23 nA
set gates {}
set pass {}
set sink {}
for {set step 0} {$step <= 600} {incr step} {
    set gate [expr {0.6 + $step * 0.002}]
    set current [expr {1e-5 * 10 ** (-($gate - 0.6) / 0.06)}]
    lappend gates $gate
    lappend pass $current
    lappend sink [expr {3.5e-6 / (1 + ($current / 23e-9) ** 4)}]
}
set found [modelbench::sink_parameters $gates $pass $sink]
check model_sink_known [expr {abs([dict get $found threshold] / 23e-9 - 1) < 0.02 && abs([dict get $found current] / 3.5e-6 - 1) < 0.01}] \
    "threshold [dict get $found threshold], current [dict get $found current]"
set found [modelbench::sink_parameters [lreverse $gates] [lreverse $pass] [lreverse $sink]]
check model_sink_falling_sweep [expr {abs([dict get $found threshold] / 23e-9 - 1) < 0.02}] "threshold [dict get $found threshold] from a falling sweep"
check model_sink_sign [catch {modelbench::sink_parameters $gates $pass [lmap current $sink {expr {-$current}}]}] \
    "a sink current of the wrong sign must fail"
check model_sink_never_off [catch {modelbench::sink_parameters $gates $pass [lmap current $sink {expr {3.5e-6}}]}] \
    "a sink that never turns off must fail"
check model_sink_short [catch {modelbench::sink_parameters $gates [lrange $pass 0 end-1] $sink}] "a short sweep must fail"

# burst: 1.2 V, 10 mV low through the burst from 1 to 3 ms, 1.23 V 20 us after the release, then a straight fall
# back to 1.2 V over 1.98 ms
proc burst_wave {stop} {
    set times {}
    set values {}
    for {set step 0} {$step <= int(round($stop / 1e-6))} {incr step} {
        set t [expr {$step * 1e-6}]
        if {$t < 1e-3} {
            set v 1.2
        } elseif {$t < 3e-3} {
            set v [expr {1.2 - 0.01 * min(1.0, ($t - 1e-3) / 100e-6)}]
        } elseif {$t < 3.02e-3} {
            set v [expr {1.19 + 0.04 * ($t - 3e-3) / 20e-6}]
        } else {
            set v [expr {max(1.2, 1.23 - 0.03 * ($t - 3.02e-3) / 1.98e-3)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
lassign [burst_wave 8e-3] times values
set figures [modelbench::burst_figures $times $values 1e-3 3e-3 5e-3 1.224 1e-3]
check model_burst_levels [expr {abs([dict get $figures before] - 1.2) < 1e-9 && abs([dict get $figures lowest] - 1.19) < 1e-9 \
    && abs([dict get $figures highest] - 1.23) < 1e-9}] "levels $figures"
check model_burst_above [expr {abs([dict get $figures above] / 399e-6 - 1) < 0.005}] "time above [dict get $figures above]"
check model_burst_return [expr {abs([dict get $figures settle] / 1.934e-3 - 1) < 0.005}] "return [dict get $figures settle]"
set late [lmap t $times v $values {expr {$t > 6e-3 ? 1.195 : $v}}]
set figures [modelbench::burst_figures $times $late 1e-3 3e-3 5e-3 1.224 1e-3]
check model_burst_not_back [expr {[dict get $figures settle] < 0}] "an output that ends outside the band gave [dict get $figures settle]"
check model_burst_short [catch {modelbench::burst_figures $times $values 1e-3 3e-3 6e-3 1.224 1e-3}] "a waveform that ends early must fail"
check model_burst_unequal [catch {modelbench::burst_figures $times [lrange $values 0 end-1] 1e-3 3e-3 5e-3 1.224 1e-3}] "unequal waveforms must fail"

# junction shift: two rows of 0.5 and 2 uA/V about a rest level of 1.01 V, sweep 0.6 to 1.4 V
set levels {}
set currents {}
foreach slope {0.5e-6 2e-6} offset {1e-7 -3e-7} {
    for {set step 0} {$step <= 40} {incr step} {
        set level [expr {0.6 + 0.02 * $step}]
        lappend levels $level
        lappend currents [expr {$offset - $slope * ($level - 1.01)}]
    }
}
set shifts [modelbench::junction_shift $levels $currents 1.01 2]
check model_junction_known [expr {abs([lindex $shifts 0] - 0.205e-6) < 1e-12 && abs([lindex $shifts 81] + 0.78e-6) < 1e-12 \
    && abs([lindex $shifts 61] - 2e-8) < 1e-12}] "shifts [lindex $shifts 0], [lindex $shifts 81], [lindex $shifts 61]"
check model_junction_outside [catch {modelbench::junction_shift $levels $currents 1.5 2}] "a rest level outside the sweep must fail"
check model_junction_rows [catch {modelbench::junction_shift $levels $currents 1.01 3}] "a sweep that does not split into its rows must fail"
check model_junction_uneven [catch {modelbench::junction_shift [lreplace $levels 50 50 0.7] $currents 1.01 2}] "a row off the first row's levels must fail"

# pulses: two rising crossings of 0.9 V after 1 ms and one before it, three in the inverted waveform
set times {0 1 2 3 4 5 6 7 8}
set times [lmap t $times {expr {$t * 0.5e-3}}]
set levels {0 1.8 0 0 1.8 1.8 0 1.8 0.5}
check model_pulses_known [expr {[modelbench::pulses $times $levels 0.9 1e-3] == 2}] "counted [modelbench::pulses $times $levels 0.9 1e-3]"
check model_pulses_all [expr {[modelbench::pulses $times $levels 0.9 0] == 3}] "counted [modelbench::pulses $times $levels 0.9 0]"
check model_pulses_falling [expr {[modelbench::pulses $times [lmap v $levels {expr {1.8 - $v}}] 0.9 1e-3] == 3}] \
    "an inverted waveform counted [modelbench::pulses $times [lmap v $levels {expr {1.8 - $v}}] 0.9 1e-3]"
check model_pulses_unequal [catch {modelbench::pulses $times [lrange $levels 0 end-1] 0.9 0}] "unequal waveforms must fail"
check model_pulses_garbled [catch {modelbench::pulses $times [lreplace $levels 3 3 x] 0.9 0}] "a garbled sample must fail"

check model_parameters_garbled [catch {modelbench::write_parameters $root/build/model_params_test.txt [dict create vref 0.7x]}] "a garbled parameter must fail"

# slow-ramp comparison
puts "slow-ramp comparison:"
namespace eval ramps {
    source $::root/scripts/ramps.tcl
}
set agreeing "vout_mv = 1209.2\nvref_mv = 701.35\nready_mv = 1620\noutside_mv = -0.001\nsteps = 700\n"
set fine [ramps::read_run $agreeing]
check ramps_read [expr {[dict get $fine vref_mv] == 701.35 && [dict get $fine steps] == 700}] "values read as $fine"
check ramps_failed_run [catch {ramps::read_run "vout_mv = 1209.2\nError: no such vector\n"}] "an ngspice error must fail"
check ramps_garbled [catch {ramps::read_run "vout_mv = 12x09\nvref_mv = 701\nready_mv = 1620\noutside_mv = 0\n"}] "a garbled number must fail"
check ramps_missing [catch {ramps::read_run "vout_mv = 1209.2\nvref_mv = 701.35\nready_mv = 1620\n"}] "a missing figure must fail"
lassign [ramps::compare $fine $fine] differences problems
check ramps_agree [expr {[llength $problems] == 0 && [dict get $differences vout_mv] == 0}] "identical runs gave $problems"
set dead [ramps::read_run "vout_mv = 155.9\nvref_mv = 701.35\nready_mv = 1621.3\noutside_mv = 1076\n"]
lassign [ramps::compare $dead $fine] differences problems
check ramps_dead_coarse [expr {[llength $problems] == 2 && abs([dict get $differences vout_mv] + 1053.3) < 1e-6}] "a dead coarse run gave $problems"
lassign [ramps::compare $fine $dead] differences problems
check ramps_dead_fine [expr {[llength $problems] == 2 && abs([dict get $differences vout_mv] - 1053.3) < 1e-6}] "a dead fine run gave $problems"
set shifted [ramps::read_run "vout_mv = 1209.2\nvref_mv = 704.35\nready_mv = 1620\noutside_mv = -0.001\n"]
lassign [ramps::compare $shifted $fine] differences problems
check ramps_vref_shift [expr {[llength $problems] == 1 && [string match vref_mv* [lindex $problems 0]]}] "a 3 mV reference shift gave $problems"

# burst bench procedures
puts "burst bench procedures:"
source $root/benches/burst.tcl

# piecewise-linear waveform on a 1 us grid from time and level pairs
proc ramp_wave {end pairs} {
    set values {}
    for {set step 0} {$step <= round($end / 1e-6)} {incr step} {
        set t [expr {$step * 1e-6}]
        set value [lindex $pairs 1]
        foreach {t0 v0} [lrange $pairs 0 end-2] {t1 v1} [lrange $pairs 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$t >= $t0 - 1e-12 && $t <= $t1 + 1e-12} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        if {$t > [lindex $pairs end-1]} {
            set value [lindex $pairs end]
        }
        lappend values $value
    }
    return $values
}
proc grid {end} {
    set times {}
    for {set step 0} {$step <= round($end / 1e-6)} {incr step} {
        lappend times [expr {$step * 1e-6}]
    }
    return $times
}

# A burst at 1 ms held 0.3 ms: the output dips to 1.166 V, recovers to 1.190 V, rises to 1.193 V in the hold and
# peaks at 1.230 V after the release, so with a settled level of 1.190 V the deviation is 34 mV, the time outside
# 1.176 to 1.224 V is 19.608 + 19.538 us, the hold rise 3 mV and the release peak 30 mV.
set burst_load [ramp_wave 5e-3 {0 10e-6 1e-3 10e-6 1.001e-3 1e-3 1.3e-3 1e-3 1.301e-3 10e-6 5e-3 10e-6}]
set burst_wave [dict create time [grid 5e-3] load $burst_load out [ramp_wave 5e-3 {0 1.2 1e-3 1.2 1.01e-3 1.166 1.05e-3 1.19 1.2e-3 1.193
    1.301e-3 1.191 1.311e-3 1.23 1.401e-3 1.2 5e-3 1.2}]]
set burst [burst_case $burst_wave 0 3e-3 1.190]
check burst_deviation_known [expr {abs([dict get $burst deviation_mv] - 34) < 0.01}] "deviation [dict get $burst deviation_mv]"
check burst_outside_known [expr {abs([dict get $burst outside_us] - 39.146) < 0.01}] "outside [dict get $burst outside_us]"
check burst_hold_rise_known [expr {abs([dict get $burst hold_rise_mv] - 3) < 0.01}] "hold rise [dict get $burst hold_rise_mv]"
check burst_release_peak_known [expr {abs([dict get $burst release_peak_mv] - 30) < 0.01}] "release peak [dict get $burst release_peak_mv]"

# the same burst with a shallower dip and a higher peak, so the peak sets the deviation
set peak_wave [dict create time [grid 5e-3] load $burst_load out [ramp_wave 5e-3 {0 1.2 1e-3 1.2 1.01e-3 1.18 1.05e-3 1.19 1.2e-3 1.1955
    1.301e-3 1.191 1.311e-3 1.236 1.401e-3 1.2 5e-3 1.2}]]
set peak [burst_case $peak_wave 0 3e-3 1.190]
check burst_deviation_peak [expr {abs([dict get $peak deviation_mv] - 36) < 0.01}] "deviation [dict get $peak deviation_mv]"
foreach {name first second value} {deviation_mv burst peak 36 deviation_mv peak burst 36 hold_rise_mv burst peak 5.5
        hold_rise_mv peak burst 5.5 release_peak_mv burst peak 36 release_peak_mv peak burst 36} {
    check burst_worst_${name}_$first [expr {abs([worst [list [set $first] [set $second]] $name] - $value) < 0.01}] \
        "worst $name of $first then $second is not $value"
}
check burst_worst_none [catch {worst {} deviation_mv}] "no cases must fail"
check burst_worst_missing [catch {worst [list $burst [dict create deviation_mv 1]] hold_rise_mv}] "a case without the figure must fail"

# an output that stays inside the window spends no time outside it
set inside_wave [dict create time [grid 5e-3] load $burst_load out [ramp_wave 5e-3 {0 1.2 1e-3 1.2 1.01e-3 1.18 1.05e-3 1.19 5e-3 1.2}]]
check burst_outside_none [expr {[dict get [burst_case $inside_wave 0 3e-3 1.190] outside_us] == 0}] "an output inside the window was outside"

# a burst that is never released, a run that ends before the run-on, and a load that never steps must fail
set held_wave [dict create time [grid 5e-3] out [dict get $burst_wave out] load [ramp_wave 5e-3 {0 10e-6 1e-3 10e-6 1.001e-3 1e-3 5e-3 1e-3}]]
check burst_no_release [catch {burst_case $held_wave 0 3e-3 1.190}] "a burst with no release must fail"
check burst_short_run [catch {burst_case $burst_wave 0 4e-3 1.190}] "a run shorter than the run-on must fail"
set flat_wave [dict create time [grid 5e-3] out [dict get $burst_wave out] load [ramp_wave 5e-3 {0 10e-6 5e-3 10e-6}]]
check burst_no_step [catch {burst_case $flat_wave 0 3e-3 1.190}] "a load that never steps must fail"

# Unload at 1 ms from 1 mA to none: the output peaks at 1.210 V and is at 1.204 V 5 ms later, so against a no-load
# level of 1.201 V the peak is 9 mV and the return 3 mV; ending at 1.197 V it is 4 mV.
set unload_load [ramp_wave 7e-3 {0 1e-3 1e-3 1e-3 1.001e-3 0 7e-3 0}]
set unload_wave [dict create time [grid 7e-3] load $unload_load out [ramp_wave 7e-3 {0 1.194 1e-3 1.194 1.05e-3 1.21 5.9e-3 1.204 7e-3 1.204}]]
set unload [unload_case $unload_wave 0 5e-3 1.201]
check unload_peak_known [expr {abs([dict get $unload unload_peak_mv] - 9) < 0.01}] "peak [dict get $unload unload_peak_mv]"
check unload_return_known [expr {abs([dict get $unload unload_return_mv] - 3) < 0.01}] "return [dict get $unload unload_return_mv]"
set under_wave [dict create time [grid 7e-3] load $unload_load out [ramp_wave 7e-3 {0 1.194 1e-3 1.194 1.05e-3 1.21 5.9e-3 1.197 7e-3 1.197}]]
set under [unload_case $under_wave 0 5e-3 1.201]
check unload_return_below [expr {abs([dict get $under unload_return_mv] - 4) < 0.01}] "return [dict get $under unload_return_mv]"
foreach {first second} {unload under under unload} {
    check unload_worst_return_$first [expr {abs([worst [list [set $first] [set $second]] unload_return_mv] - 4) < 0.01}] \
        "worst return of $first then $second is not 4"
}
check unload_short_run [catch {unload_case $unload_wave 0 6.5e-3 1.201}] "a run shorter than 5 ms after the fall must fail"
set partial_wave [dict create time [grid 7e-3] out [dict get $unload_wave out] load [ramp_wave 7e-3 {0 1e-3 1e-3 1e-3 1.001e-3 10e-6 7e-3 10e-6}]]
check unload_not_unloaded [catch {unload_case $partial_wave 0 5e-3 1.201}] "a fall to 10 uA is no unload and must fail"
set kept_wave [dict create time [grid 7e-3] out [dict get $unload_wave out] load [ramp_wave 7e-3 {0 1e-3 7e-3 1e-3}]]
check unload_no_fall [catch {unload_case $kept_wave 0 5e-3 1.201}] "a load that never falls must fail"

# Supply from 1.62 to 1.98 V at 1 ms and back at 2 ms: the output rises 5 mV and settles 2 mV up, then falls to
# 8 mV under that; a rise that first dips 6 mV gives 6 mV.
set supply [ramp_wave 3e-3 {0 1.62 1e-3 1.62 1.001e-3 1.98 2e-3 1.98 2.001e-3 1.62 3e-3 1.62}]
set steady [ramp_wave 3e-3 {0 10e-6 3e-3 10e-6}]
set supply_wave [dict create time [grid 3e-3] supply $supply load $steady out [ramp_wave 3e-3 {0 1.2 1e-3 1.2 1.01e-3 1.205
    1.5e-3 1.202 2e-3 1.202 2.01e-3 1.194 2.5e-3 1.2 3e-3 1.2}]]
set up [supply_case $supply_wave rise 0 0.99e-3 1.8]
set down [supply_case $supply_wave fall [dict get $up end] 0.99e-3 1.8]
check supply_up_known [expr {abs([dict get $up supply_step_mv] - 5) < 0.01}] "up [dict get $up supply_step_mv]"
check supply_down_known [expr {abs([dict get $down supply_step_mv] - 8) < 0.01}] "down [dict get $down supply_step_mv]"
set dip_wave [dict create time [grid 3e-3] supply $supply load $steady out [ramp_wave 3e-3 {0 1.2 1e-3 1.2 1.01e-3 1.194
    1.1e-3 1.205 1.5e-3 1.202 3e-3 1.202}]]
set dip [supply_case $dip_wave rise 0 0.99e-3 1.8]
check supply_up_dip [expr {abs([dict get $dip supply_step_mv] - 6) < 0.01}] "dip [dict get $dip supply_step_mv]"
foreach {first second} {up down down up} {
    check supply_worst_$first [expr {abs([worst [list [set $first] [set $second]] supply_step_mv] - 8) < 0.01}] \
        "worst of $first then $second is not 8"
}
set still_wave [dict create time [grid 3e-3] supply [ramp_wave 3e-3 {0 1.62 3e-3 1.62}] load $steady out [dict get $supply_wave out]]
check supply_no_step [catch {supply_case $still_wave rise 0 0.99e-3 1.8}] "a supply that never steps must fail"
set moving_wave [dict create time [grid 3e-3] supply $supply out [dict get $supply_wave out] \
    load [ramp_wave 3e-3 {0 10e-6 1.2e-3 10e-6 1.201e-3 1e-3 3e-3 1e-3}]]
check supply_load_moves [catch {supply_case $moving_wave rise 0 0.99e-3 1.8}] "a load step inside the window must fail"
check supply_short_run [catch {supply_case $supply_wave fall [dict get $up end] 1.5e-3 1.8}] "a window past the run must fail"

# Settling run: an output that reaches 1.2 V at 5 ms and stays there gives 1.2 V and no slope; one that rises
# 0.05 mV/ms gives its mean over the last 1 ms; 0.2 mV/ms, or a run shorter than 5 ms, must fail.
set flat [settled_level [grid 10e-3] [ramp_wave 10e-3 {0 1.19 5e-3 1.2 10e-3 1.2}] 0.1]
check settled_flat [expr {abs([lindex $flat 0] - 1.2) < 1e-9 && abs([lindex $flat 1]) < 1e-9}] "flat output gave $flat"
set creeping [settled_level [grid 10e-3] [ramp_wave 10e-3 {0 1.2 10e-3 1.2005}] 0.1]
check settled_creeping [expr {abs([lindex $creeping 0] - 1.200475) < 1e-7 && abs([lindex $creeping 1] - 0.05) < 1e-6}] \
    "creeping output gave $creeping"
check settled_drifting [catch {settled_level [grid 10e-3] [ramp_wave 10e-3 {0 1.2 10e-3 1.202}] 0.1}] "a drifting output must fail"
check settled_falling [catch {settled_level [grid 10e-3] [ramp_wave 10e-3 {0 1.202 10e-3 1.2}] 0.1}] "a falling output must fail"
check settled_short [catch {settled_level [grid 3e-3] [ramp_wave 3e-3 {0 1.2 3e-3 1.2}] 0.1}] "a run shorter than 5 ms must fail"

# waveform files
set columns [read_waveform $here/cases/burst_columns.dat {out supply load}]
check burst_read_known [expr {[llength [dict get $columns time]] == 3 && [lindex [dict get $columns out] 1] == 1.19 \
    && [lindex [dict get $columns load] 2] == 10e-6}] "columns read as $columns"
check burst_read_garbled [catch {read_waveform $here/cases/burst_garbled.dat {out supply load}}] "a garbled number must fail"
check burst_read_short_line [catch {read_waveform $here/cases/burst_columns.dat {out supply load extra}}] "a missing column must fail"
check burst_read_missing [catch {read_waveform $here/cases/no_such_run.dat {out supply load}}] "a missing file must fail"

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
