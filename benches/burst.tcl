#!/usr/bin/env tclsh
# Load bursts, unload and supply steps

source [file join [file dirname [file normalize [info script]]] trim.tcl]

set light_load 10e-6
set heavy_load 1e-3
set window_low 1.176
set window_high 1.224

# read the columns that wrdata wrote with one time scale
proc read_waveform {path names} {
    if {![file exists $path]} {
        error "no waveform in $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set width [expr {[llength $names] + 1}]
    set times {}
    array set columns {}
    set previous -Inf
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "[llength $fields] columns in $path where $width were written: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$field in $path is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "time runs backwards in $path at $time"
        }
        set previous $time
        lappend times $time
        foreach name $names field [lrange $fields 1 end] {
            lappend columns($name) $field
        }
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than two points"
    }
    set wave [dict create time $times]
    foreach name $names {
        dict set wave $name $columns($name)
    }
    return $wave
}

# value at a time, linear between points
proc value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# points of a window, both ends interpolated
proc window {times values from to} {
    if {!($from < $to)} {
        error "empty window from $from to $to"
    }
    set start [value_at $times $values $from]
    set stop [value_at $times $values $to]
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last [lsearch -sorted -real -bisect $times $to]
    set window_times [list $from]
    set window_values [list $start]
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $from && $time < $to} {
            lappend window_times $time
            lappend window_values [lindex $values $index]
        }
    }
    lappend window_times $to
    lappend window_values $stop
    return [list $window_times $window_values]
}

proc average {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    return [expr {$area / ($to - $from)}]
}

proc highest {times values from to} {
    return [tcl::mathfunc::max {*}[lindex [window $times $values $from $to] 1]]
}

proc lowest {times values from to} {
    return [tcl::mathfunc::min {*}[lindex [window $times $values $from $to] 1]]
}

# time of the lowest point of a window
proc lowest_time {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    set index [lsearch -exact -real $window_values [tcl::mathfunc::min {*}$window_values]]
    return [lindex $window_times $index]
}

# time spent outside low to high, each segment taken as a straight line
proc outside_time {times values from to low high} {
    lassign [window $times $values $from $to] window_times window_values
    set outside 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set span [expr {$t1 - $t0}]
        set top [expr {max($v0, $v1)}]
        set bottom [expr {min($v0, $v1)}]
        foreach excess [list [expr {$top - $high}] [expr {$low - $bottom}]] {
            if {$excess <= 0} {
                continue
            }
            if {$top == $bottom} {
                set outside [expr {$outside + $span}]
            } else {
                set outside [expr {$outside + $span * min(1.0, $excess / ($top - $bottom))}]
            }
        }
    }
    return $outside
}

# first crossing of a level in one direction after a time
proc crossing {times values level direction after} {
    set start [lsearch -sorted -real -bisect $times $after]
    if {$start < 0} {
        set start 0
    }
    for {set index $start} {$index < [llength $times] - 1} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        if {$t1 <= $after} {
            continue
        }
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$time > $after} {
                return $time
            }
        }
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level after $after"
}

# refuse a run whose load or supply left its planned level inside a window
proc require_level {times values from to low high what} {
    lassign [window $times $values $from $to] window_times window_values
    set top [tcl::mathfunc::max {*}$window_values]
    set bottom [tcl::mathfunc::min {*}$window_values]
    if {$bottom < $low || $top > $high} {
        error "$what lies between $bottom and $top from $from to $to, outside $low to $high"
    }
}

# The burst is the first rise of the load through half the heavy load after a time, and its fall back to the
# light load, with the output followed for runon after the fall. The hold figure is the highest output from the
# bottom of the dip to the release, above the output's settled level at the heavy load.
proc burst_case {wave after runon settled} {
    global light_load heavy_load target window_low window_high
    set times [dict get $wave time]
    set out [dict get $wave out]
    set load [dict get $wave load]
    set half [expr {$heavy_load / 2}]

    # find the step and its release on the load
    set step [crossing $times $load $half rise $after]
    set release [crossing $times $load $half fall $step]
    set before [expr {$step - 50e-6}]
    set end [expr {$release + $runon}]
    require_level $times $load $before [expr {$step - 1e-6}] [expr {$light_load / 2}] [expr {$light_load * 2}] "load before the burst"
    require_level $times $load [expr {$step + 1e-6}] [expr {$release - 1e-6}] [expr {$heavy_load * 0.8}] [expr {$heavy_load * 1.2}] "load in the burst"
    require_level $times $load [expr {$release + 1e-6}] $end [expr {$light_load / 2}] [expr {$light_load * 2}] "load after the burst"

    # output figures
    set pre [average $times $out $before $step]
    set deviation [expr {max([highest $times $out $before $end] - $target, $target - [lowest $times $out $before $end])}]
    set bottom [lowest_time $times $out $step $release]
    return [dict create \
        deviation_mv [expr {$deviation * 1e3}] \
        outside_us [expr {[outside_time $times $out $before $end $window_low $window_high] * 1e6}] \
        hold_rise_mv [expr {([highest $times $out $bottom $release] - $settled) * 1e3}] \
        release_peak_mv [expr {([highest $times $out $release $end] - $pre) * 1e3}] \
        end $end]
}

# fall of the heavy load to none after a time, judged against the settled no-load level
proc unload_case {wave after runon noload} {
    global heavy_load
    set times [dict get $wave time]
    set out [dict get $wave out]
    set load [dict get $wave load]

    # find the fall on the load
    set fall [crossing $times $load [expr {$heavy_load / 2}] fall $after]
    set end [expr {$fall + $runon}]
    require_level $times $load [expr {$fall - 50e-6}] [expr {$fall - 1e-6}] [expr {$heavy_load * 0.8}] [expr {$heavy_load * 1.2}] "load before the unload"
    require_level $times $load [expr {$fall + 1e-6}] $end -1e-9 1e-9 "load after the unload"

    # output figures
    set highest [highest $times $out $fall $end]
    return [dict create \
        unload_peak_mv [expr {($highest - $noload) * 1e3}] \
        unload_high_mv [expr {$highest * 1e3}] \
        unload_return_mv [expr {abs([value_at $times $out $end] - $noload) * 1e3}] \
        loaded_mv [expr {[average $times $out [expr {$fall - 50e-6}] $fall] * 1e3}] \
        end $end]
}

# supply step through the middle of its range after a time, with the load steady
proc supply_case {wave direction after dwell middle} {
    set times [dict get $wave time]
    set out [dict get $wave out]
    set supply [dict get $wave supply]
    set load [dict get $wave load]

    # find the step on the supply
    set step [crossing $times $supply $middle $direction $after]
    set before [expr {$step - 50e-6}]
    set end [expr {$step + $dwell}]
    set level [value_at $times $load $before]
    require_level $times $load $before $end [expr {$level * 0.98}] [expr {$level * 1.02}] "load around the supply step"
    if {$direction eq "rise"} {
        require_level $times $supply [expr {$step + 1e-6}] $end $middle Inf "supply after the step"
    } else {
        require_level $times $supply [expr {$step + 1e-6}] $end 0 $middle "supply after the step"
    }

    # output figure against the level before the step
    set pre [average $times $out $before $step]
    set deviation [expr {max([highest $times $out $step $end] - $pre, $pre - [lowest $times $out $step $end])}]
    return [dict create supply_step_mv [expr {$deviation * 1e3}] end $end]
}

# worst of one figure over the cases, refusing a missing one
proc worst {cases name} {
    if {[llength $cases] == 0} {
        error "no cases for $name"
    }
    set values {}
    foreach case $cases {
        if {![dict exists $case $name]} {
            error "a case lacks $name"
        }
        lappend values [dict get $case $name]
    }
    return [tcl::mathfunc::max {*}$values]
}

# piecewise-linear points from a start level through timed changes, each change taking one edge
proc pwl_points {start changes edge} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        if {$next != $level} {
            lappend points [format %.9g $time] $level [format %.9g [expr {$time + $edge}]] $next
            set level $next
        }
    }
    return $points
}

# regulator on its board, with the supply and the load conductance as piecewise-linear sources
proc circuit {root supply load} {
    global env
    return "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/ip/ldo.spice
.include $root/benches/board.spice

.param trimcode=0 valid=0 cout=0.8u esr=10m
vsup sup 0 pwl($supply)
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code={trimcode} valid={valid}
xcap vout 0 board_cap cout={cout} esr={esr}

* Load as a conductance in siemens, so that a resistor load switches with a 1 us edge.
vconductance conductance 0 pwl($load)
bload vout 0 i = v(conductance)*v(vout)
"
}

# Settled level at the end of a run, as the mean of its last 1 ms. The slope, in V/s (mV/ms), is taken between
# the means of the last 1 ms and of the 1 ms that ends 4 ms earlier, and a run still drifting past limit fails.
proc settled_level {times values limit} {
    set end [lindex $times end]
    set level [average $times $values [expr {$end - 1e-3}] $end]
    set earlier [average $times $values [expr {$end - 5e-3}] [expr {$end - 4e-3}]]
    set slope [expr {($level - $earlier) / 4e-3}]
    if {abs($slope) > $limit} {
        error "the output still drifts by [format %.3f $slope] mV/ms at the end of the settling run"
    }
    return [list $level $slope]
}

proc burst_main {{maximum_step 0.5e-6}} {
    global env target light_load heavy_load
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_COUT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set work $env(SIGNOFF_DIR)
    set temp $env(SIGNOFF_TEMP)
    set vdd $env(SIGNOFF_VDD)
    set cout $env(SIGNOFF_COUT)
    set boards {0.8u 10m 1.2u 100m}
    if {![dict exists $boards $cout]} {
        error "no board with a $cout capacitor; the boards are [dict keys $boards]"
    }
    set esr [dict get $boards $cout]
    set light [expr {$light_load / $target}]
    set heavy [expr {$heavy_load / $target}]
    set search_load [expr {100e-6 / $target}]

    # Event times: two bursts at 10 uA, supply steps at 10 uA, the unload from 1 mA at the corner supply, then
    # supply steps at 1 mA. A short gap separates each run-on from the next event, because the run-on counts from
    # the middle of an edge.
    set first_step 3e-3
    set short_hold 0.3e-3
    set long_hold 1e-3
    set runon 3e-3
    set dwell 1e-3
    set loaded_dwell 1.5e-3
    set unload_runon 5e-3
    set gap 50e-6
    set second_step [expr {$first_step + $short_hold + $runon + $gap}]
    set light_low [expr {$second_step + $long_hold + $runon + $gap}]
    set light_up [expr {$light_low + $dwell}]
    set light_down [expr {$light_up + $dwell}]
    set light_back [expr {$light_down + $dwell}]
    set heavy_on [expr {$light_back + $dwell}]
    set unload [expr {$heavy_on + $loaded_dwell}]
    set heavy_low [expr {$unload + $unload_runon + $gap}]
    set heavy_up [expr {$heavy_low + $loaded_dwell}]
    set heavy_down [expr {$heavy_up + $dwell}]
    set stop [expr {$heavy_down + $dwell}]

    # supply ramp in 10 us, then every edge in 1 us
    set supply [concat {0 0 10e-6} $vdd [lrange [pwl_points $vdd [list $light_low 1.62 $light_up 1.98 $light_down 1.62 \
        $light_back $vdd $heavy_low 1.62 $heavy_up 1.98 $heavy_down 1.62] 1e-6] 2 end]]
    set load [pwl_points $light [list $first_step $heavy [expr {$first_step + $short_hold}] $light \
        $second_step $heavy [expr {$second_step + $long_hold}] $light $heavy_on $heavy $unload 0 $heavy_low $heavy] 1e-6]

    # search at 27 C, 1.8 V and 100 uA with the nominal tap
    puts "burst: trim search"
    set search [run_ngspice $work search [search_deck "Trim search" [circuit $root {0 0 10e-6 1.8} [list 0 $search_load]] ""]]
    set code [choose_code $search $target]
    puts "code = $code"

    # Take the no-load level from a 40 ms run at no load, because the output takes 20 to 30 ms to reach it after
    # start-up. An operating point at no load fell into the bandgap's zero-current state at ss_cold.
    # The level is 1200.912 mV at tt with a maximum step of 20 us and 1200.913 mV with 10 us.
    puts "burst: settling run at no load"
    set started [clock milliseconds]
    run_ngspice $work noload "* Output at no load
[circuit $root [list 0 0 10e-6 $vdd] {0 0}]
.control
alterparam trimcode = $code
alterparam valid = 1
reset
option temp = $temp
save v(vout)
tran 10u 40m 0 20u uic
set wr_singlescale
wrdata $work/noload.dat v(vout)
.endc
.end"
    puts "burst: settling run took [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"
    set wave [read_waveform $work/noload.dat out]
    lassign [settled_level [dict get $wave time] [dict get $wave out] 0.1] noload slope
    puts "noload_mv = [format %.3f [expr {$noload * 1e3}]]"
    puts "noload_slope_mv_per_ms = [format %.4f $slope]"

    # Run the events with a maximum step of 0.5 us. At tt, 1 us against 0.5 us moved the 10 uA supply steps by up
    # to 3.5 mV and the release peaks at 1.2 uF by up to 1.3 mV, because the detector's fade after a supply step
    # or a release follows the step size. Halving 0.5 us moved every printed figure by 0.06 mV or less at 0.8 uF,
    # and at 1.2 uF by 0.29 mV at most (release peak of the 1 ms hold 7.473 to 7.187 mV, unload peak 8.634 to
    # 8.420 mV, 10 uA supply step down 4.096 to 3.892 mV) and 0.06 mV or less for the others.
    puts "burst: run with $cout and $esr, maximum step $maximum_step s"
    set started [clock milliseconds]
    run_ngspice $work run "* Bursts, unload and supply steps, $cout with $esr
[circuit $root $supply $load]
.control
alterparam trimcode = $code
alterparam valid = 1
alterparam cout = $cout
alterparam esr = $esr
reset
option temp = $temp
save v(vout) v(vin) v(conductance)
tran 1u [format %.6g $stop] 0 $maximum_step uic
let load = v(conductance)*v(vout)
set wr_singlescale
wrdata $work/run.dat v(vout) v(vin) load
.endc
.end"
    puts "burst: run took [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"
    set wave [read_waveform $work/run.dat {out supply load}]

    # unload, whose level before the fall is the settled 1 mA output at the corner supply
    set fall [unload_case $wave $heavy_on $unload_runon $noload]
    set loaded [expr {[dict get $fall loaded_mv] / 1e3}]
    puts "loaded_mv = [format %.3f [dict get $fall loaded_mv]]"
    foreach name {unload_peak_mv unload_high_mv unload_return_mv} {
        puts "$name = [format %.3f [dict get $fall $name]]"
    }

    # bursts
    set short [burst_case $wave 0 $runon $loaded]
    set long [burst_case $wave [dict get $short end] $runon $loaded]
    foreach case [list $short $long] hold {300us 1ms} {
        foreach name {deviation outside hold_rise release_peak} unit {mv us mv mv} {
            puts "burst_${name}_${hold}_$unit = [format %.3f [dict get $case ${name}_$unit]]"
        }
    }
    foreach name {deviation_mv outside_us hold_rise_mv release_peak_mv} {
        puts "burst_$name = [format %.3f [worst [list $short $long] $name]]"
    }

    # supply steps at 10 uA and at 1 mA
    set supplies {}
    foreach level {10ua 1ma} after [list [dict get $long end] [dict get $fall end]] {
        set up [supply_case $wave rise $after [expr {$dwell - 10e-6}] 1.8]
        set down [supply_case $wave fall [dict get $up end] [expr {$dwell - 10e-6}] 1.8]
        puts "supply_step_${level}_up_mv = [format %.3f [dict get $up supply_step_mv]]"
        puts "supply_step_${level}_down_mv = [format %.3f [dict get $down supply_step_mv]]"
        lappend supplies $up $down
    }
    puts "supply_step_mv = [format %.3f [worst $supplies supply_step_mv]]"
}

if {[info exists argv0] && [file tail $argv0] eq "burst.tcl"} {
    if {[llength $argv] > 1 || ([llength $argv] == 1 && ![string is double -strict [lindex $argv 0]])} {
        puts stderr "usage: burst.tcl ?maximum_step?"
        exit 2
    }
    if {[catch {burst_main {*}$argv} message]} {
        puts stderr "burst: $message"
        exit 1
    }
}
