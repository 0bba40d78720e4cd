#!/usr/bin/env tclsh
# Trim decoder flow

set root [file dirname [file dirname [file normalize [info script]]]]
set outputs 16

# netlist generator, and its reader that refuses a missing file
source $root/flow/netlist_spice.tcl

# find the worst setup and hold slack over both corners in the timing report
# Every output must appear in each section, so an output that no clock bounds fails.
proc read_slack {text} {
    global outputs
    set worst [dict create]
    foreach {check corner} {setup slow hold slow setup fast hold fast} {
        set heading "section $check $corner\n"
        set start [string first $heading $text]
        if {$start < 0} {
            error "no $check section at the $corner corner"
        }
        set body [string range $text [expr {$start + [string length $heading]}] end]
        set end [string first "\nsection " "\n$body"]
        if {$end < 0} {
            error "the report ends inside the $check section at the $corner corner"
        }
        set body [string range $body 0 [expr {$end - 1}]]
        set endpoints {}
        set table 0
        foreach line [split $body \n] {
            set line [string trim $line]
            if {$line eq "" || [string match "*group*" $line] || [string match "Required*" $line] ||
                    [string match "Endpoint*" $line]} {
                continue
            }
            if {[regexp {^-+$} $line]} {
                set table 1
                continue
            }
            if {!$table || ![regexp {^(\S+) \(\w+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} \
                    $line -> endpoint required actual slack status]} {
                error "unread line in the $check section at the $corner corner: $line"
            }
            if {![string is double -strict $slack]} {
                error "slack of $endpoint is not a number: $slack"
            }
            lappend endpoints $endpoint
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
        if {[llength [lsort -unique $endpoints]] != $outputs} {
            error "[llength [lsort -unique $endpoints]] of $outputs outputs timed for $check at the $corner corner"
        }
    }
    return [list [dict get $worst setup] [dict get $worst hold]]
}

# count the detailed router's violations in its log and its report
proc read_violations {log report} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no violation count"
    }
    set logged [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed == 0 && [string trim $report] ne ""} {
        error "the router's report lists no violation but is not empty"
    }
    if {$listed != $logged} {
        error "the router's log gives $logged violations and its report $listed"
    }
    return $logged
}

# count the lines of each netlist that the other lacks
proc netlist_differences {expected actual} {
    set differences 0
    foreach {one other} [list $expected $actual $actual $expected] {
        set remaining [split $other \n]
        foreach line [split $one \n] {
            set index [lsearch -exact $remaining $line]
            if {$index < 0} {
                incr differences
            } else {
                set remaining [lreplace $remaining $index $index]
            }
        }
    }
    return $differences
}

proc main {} {
    global root env
    foreach tool {make yosys openroad iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is missing"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "$name does not name a folder"
        }
    }
    set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? "$env(SIGNOFF_DIR)/flow" : "$root/build/flow"}]]
    set results $work/results/sky130hd/ldo_trimdec/base
    set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

    # start from an empty folder
    file delete -force $work
    file mkdir $work

    # run the stock flow to GDS
    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, so TMPDIR is set to /tmp.
    set env(TMPDIR) /tmp
    set start [clock seconds]
    set log $work/make.log
    puts "flow: OpenROAD flow on sky130hd, log in $log"
    if {[catch {exec timeout 900 make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work NUM_CORES=2 >$log 2>@1} message]} {
        error "the flow failed, see $log: $message"
    }
    puts "flow_seconds = [expr {[clock seconds] - $start}]"
    foreach name {6_final.odb 6_final.spef 6_final.v 6_final.gds} {
        if {![file isfile $results/$name]} {
            error "the flow left no $name"
        }
    }

    # time both corners on the extracted wires
    puts "flow: timing the slow and fast corners"
    set env(TRIMDEC_RESULTS) $results
    set env(TRIMDEC_SDC) $root/flow/ldo_trimdec.sdc
    set env(TRIMDEC_SLOW_LIB) $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib
    set env(TRIMDEC_FAST_LIB) $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
    if {[catch {exec timeout 300 openroad -exit -no_init -threads 1 $root/flow/timing.tcl >$work/timing.rpt 2>@1} message]} {
        error "timing failed, see $work/timing.rpt: $message"
    }
    lassign [read_slack [read_text $work/timing.rpt]] setup hold
    set violations [read_violations [read_text $work/logs/sky130hd/ldo_trimdec/base/5_2_route.log] \
        [read_text $work/reports/sky130hd/ldo_trimdec/base/5_route_drc.rpt]]
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"

    # compare the committed transistor netlist with the routed logic
    set generated [netlist_spice $results/6_final.v $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set file [open $work/ldo_trimdec.spice w]
    puts -nonewline $file $generated
    close $file
    set differences [netlist_differences [read_text $root/ip/ldo_trimdec.spice] $generated]
    puts "flow: ip/ldo_trimdec.spice against $work/ldo_trimdec.spice"
    puts "netlist_differences = $differences"
    if {$differences > 0} {
        puts "flow: ip/ldo_trimdec.spice is not the routed logic, and make flow trimdec-netlist regenerates it"
    }

    # check the routed logic in Icarus with the kit's cell models
    uplevel #0 [list source $root/benches/reset.tcl]
    set reset [reset_test $work/icarus gate [concat [list $results/6_final.v] [kit_models]] {FUNCTIONAL UNIT_DELAY=}]
    set rule [read_count [run_icarus $work/icarus onehot [concat [list $root/benches/onehot_tb.sv $results/6_final.v] \
        [kit_models]] {FUNCTIONAL UNIT_DELAY=}] mismatches]
    puts "gate_unknown_outputs = [dict get $reset unknown]"
    puts "gate_wrong_outputs = [dict get $reset wrong]"
    puts "gate_mismatches = $rule"

    return [expr {$setup >= 0 && $hold >= 0 && $violations == 0 && $differences == 0 &&
        [dict get $reset unknown] == 0 && [dict get $reset wrong] == 0 && $rule == 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {main} passed]} {
        puts stderr "flow: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
