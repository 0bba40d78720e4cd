#!/usr/bin/env tclsh
# Trim decoder reset test

set root [file dirname [file dirname [file normalize [info script]]]]

# list the kit's cell models for a gate-level run
proc kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    return [list $folder/primitives.v $folder/sky130_fd_sc_hd.v]
}

# compile and run one Icarus testbench, and return what it printed
proc run_icarus {work name sources {defines {}}} {
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is missing"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            error "missing input file $source"
        }
    }
    file mkdir $work
    set image [file join $work $name.vvp]
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    if {[catch {exec iverilog -g2012 {*}$flags -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec timeout 120 vvp -n $image 2>@1} log]} {
        error "vvp failed on $name: $log"
    }
    return $log
}

# read one whole count that a testbench printed exactly once
proc read_count {log name} {
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $lines] != 2} {
        error "$name printed [expr {[llength $lines] / 2}] times"
    }
    set value [lindex $lines 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count: $value"
    }
    return $value
}

# run the reset testbench on one view of the decoder
proc reset_test {work name sources {defines {}}} {
    global root
    set log [run_icarus $work $name [concat [list $root/benches/reset_tb.sv] $sources] $defines]
    foreach line [split $log \n] {
        if {[string match "reset: sel*" $line]} {
            puts "$name: [string range $line 7 end]"
        }
    }
    return [dict create unknown [read_count $log unknown_outputs] wrong [read_count $log wrong_outputs]]
}

# run the RTL, or a gate-level netlist with the kit's cell models
proc main {netlist} {
    global root env
    set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? "$env(SIGNOFF_DIR)/reset" : "$root/build/reset"}]]
    if {$netlist eq ""} {
        puts "reset: RTL, trim unknown, trim_valid low"
        set result [reset_test $work rtl [list $root/rtl/ldo_trimdec.sv]]
    } else {
        puts "reset: gate-level netlist $netlist, trim unknown, trim_valid low"
        set result [reset_test $work gate [concat [list $netlist] [kit_models]] {FUNCTIONAL UNIT_DELAY=}]
    }
    puts "unknown_outputs = [dict get $result unknown]"
    puts "wrong_outputs = [dict get $result wrong]"
    return [expr {[dict get $result unknown] == 0 && [dict get $result wrong] == 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "reset.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: reset.tcl \[netlist.v\]"
        exit 2
    }
    if {[catch {main [lindex $argv 0]} passed]} {
        puts stderr "reset: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
