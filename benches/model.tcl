#!/usr/bin/env tclsh
# Model parameters and load step

set tstep 2e-3
set ilow 10e-6
set release_length 8e-3

source [file join [file dirname [file normalize [info script]]] ngspice_values.tcl]

# read a wrdata file as columns; every vector brings its own scale column, which is dropped after the first
proc read_columns {path vectors} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set columns {}
    for {set index 0} {$index <= $vectors} {incr index} {
        lappend columns {}
    }
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            error "[file tail $path]: expected [expr {2 * $vectors}] fields, read: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "[file tail $path]: not a number: $field"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set index 1} {$index <= $vectors} {incr index} {
            lset columns $index end+1 [lindex $fields [expr {2 * $index - 1}]]
        }
        incr rows
    }
    if {$rows < 2} {
        error "[file tail $path] holds $rows rows"
    }
    return $columns
}

# first time after start at which the waveform crosses level in the given direction
proc crossing {times values level direction {start -1e99}} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "crossing needs two waveforms of equal length"
    }
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 < $start} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + double($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "no $direction crossing of $level after $start"
}

proc window {times values start stop operation} {
    set picked {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend picked $v
        }
    }
    if {[llength $picked] == 0} {
        error "no samples between $start and $stop"
    }
    switch $operation {
        max {return [tcl::mathfunc::max {*}$picked]}
        min {return [tcl::mathfunc::min {*}$picked]}
        mean {return [expr {[tcl::mathop::+ {*}$picked] / [llength $picked]}]}
    }
    error "unknown operation $operation"
}

# slope of a sweep at x by a central difference over the two neighbouring points
proc slope_at {xs ys x} {
    set count [llength $xs]
    for {set index 1} {$index < $count - 1} {incr index} {
        if {[lindex $xs $index] >= $x} {
            set dx [expr {[lindex $xs [expr {$index + 1}]] - [lindex $xs [expr {$index - 1}]]}]
            return [expr {([lindex $ys [expr {$index + 1}]] - [lindex $ys [expr {$index - 1}]]) / $dx}]
        }
    }
    error "$x is outside the sweep"
}

# linear interpolation in a sweep whose y falls or rises monotonically; gives x for y
proc inverse {xs ys y} {
    set count [llength $xs]
    for {set index 1} {$index < $count} {incr index} {
        set y0 [lindex $ys [expr {$index - 1}]]
        set y1 [lindex $ys $index]
        if {($y0 - $y) * ($y1 - $y) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + double($y - $y0) / ($y1 - $y0) * ($x1 - $x0)}]
        }
    }
    error "$y is outside the sweep"
}

# Cff and the tap's own capacitance from the tap's response to vout at one frequency
proc divider_capacitance {real imaginary omega rupper rlower} {
    set gupper [expr {1.0 / $rupper}]
    set gtotal [expr {$gupper + 1.0 / $rlower}]
    if {abs($imaginary) < 1e-12} {
        error "the tap response has no imaginary part"
    }
    set ctotal [expr {($real * $gtotal - $gupper) / ($omega * $imaginary)}]
    set cff [expr {($imaginary * $gtotal + $omega * $real * $ctotal) / $omega}]
    if {$cff <= 0 || $ctotal < $cff} {
        error "divider capacitances out of order: Cff $cff, total $ctotal"
    }
    return [list $cff [expr {$ctotal - $cff}]]
}

# detector: rest level, the step's on delay and hold, the threshold slope, and the boost rates
proc detector_parameters {times vout boost vin marks} {
    lassign $marks trest tfall fall_length tramp ramp_length slope acceleration
    set half [expr {$vin / 2}]
    set rest [window $times $boost [expr {$trest - 50e-6}] $trest mean]
    if {$rest > $half} {
        return [dict create rest $rest high $vin threshold 1e9 delay 0 hold 0 rise 1e9 release 1e9 tripped 0]
    }
    set peak [window $times $boost $tfall [expr {$tfall + $fall_length + 100e-6}] max]
    if {$peak < $half} {
        return [dict create rest $rest high $vin threshold 1e9 delay 0 hold 0 rise 1e9 release 1e9 tripped 0]
    }
    set on [crossing $times $boost $half rise $tfall]
    set low [crossing $times $boost [expr {0.2 * $peak}] rise $tfall]
    set high [crossing $times $boost [expr {0.8 * $peak}] rise $tfall]
    set rise [expr {0.6 * $peak / ($high - $low)}]
    set start [crossing $times $boost [expr {0.97 * $peak}] fall $high]
    set upper [crossing $times $boost [expr {0.9 * $peak}] fall $high]
    set lower [crossing $times $boost [expr {0.6 * $peak}] fall $high]
    set release [expr {0.3 * $peak / ($lower - $upper)}]
    set hold [expr {$start - 0.03 * $peak / $release - $tfall - $fall_length}]

    # The model ramps its output from rest once the delay is over, so the ramp to half the supply is taken off.
    set climb [expr {max(0.0, $half - $rest) / $rise}]
    set delay [expr {max(0.0, $on - $tfall - $climb)}]

    # the accelerating fall trips once its slope, one delay earlier, passed the threshold
    set threshold [expr {2 * $slope}]
    if {[window $times $boost $tramp [expr {$tramp + $ramp_length}] max] > $half} {
        set trip [expr {[crossing $times $boost $half rise $tramp] - $climb}]
        set threshold [expr {$acceleration * max(0.0, $trip - $tramp - $delay)}]
    }
    return [dict create rest $rest high $peak threshold $threshold delay $delay hold [expr {max(0.0, $hold)}] \
        rise $rise release $release tripped 1]
}

# a SPICE number with its scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# name=value pairs of one line, numbers only
proc spice_assignments {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $text] {
        if {![catch {spice_number $value} number]} {
            dict set values [string tolower $name] $number
        }
    }
    return $values
}

# board capacitor and load step as the transistor step runs them: the step circuit's .param line, then the
# board_cap defaults for what that line leaves out
proc read_board {board_text circuit_text} {
    if {![regexp -line -nocase {^\.subckt\s+board_cap\s+(.*)$} $board_text -> header]} {
        error "no board_cap subcircuit in the board file"
    }
    set defaults [spice_assignments $header]
    set params [dict create]
    foreach {all line} [regexp -all -inline -line -nocase {^\.param\s+(.*)$} $circuit_text] {
        set params [dict merge $params [spice_assignments $line]]
    }
    set board [dict create]
    foreach name {cout esr istep} {
        if {[dict exists $params $name]} {
            dict set board $name [dict get $params $name]
        } elseif {$name ne "istep" && [dict exists $defaults $name]} {
            dict set board $name [dict get $defaults $name]
        } else {
            error "$name is not given in the step circuit or the board file"
        }
    }
    if {[dict get $board cout] <= 0 || [dict get $board esr] < 0 || [dict get $board istep] <= 0} {
        error "board values out of range: $board"
    }
    return $board
}

proc read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# mean of a piecewise linear waveform over consecutive bins, so the bins keep its charge
proc bin_average {times values start step points} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "bin_average needs two waveforms of equal length"
    }
    if {$start < [lindex $times 0] || $start + $step * $points > [lindex $times end] * (1 + 1e-12)} {
        error "bins from $start for [expr {$step * $points}] s leave the waveform"
    }
    set cumulative [list 0.0]
    for {set index 1} {$index < $count} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        lappend cumulative [expr {[lindex $cumulative end] + 0.5 * $dt * ([lindex $values $index] + [lindex $values [expr {$index - 1}]])}]
    }
    set averages {}
    set index 1
    set previous {}
    for {set bin 0} {$bin <= $points} {incr bin} {
        set t [expr {min($start + $step * $bin, [lindex $times end])}]
        while {$index < $count - 1 && [lindex $times $index] < $t} {
            incr index
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set fraction [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
        set level [expr {$v0 + $fraction * ($v1 - $v0)}]
        set integral [expr {[lindex $cumulative [expr {$index - 1}]] + 0.5 * ($t - $t0) * ($v0 + $level)}]
        if {$previous ne ""} {
            lappend averages [expr {($integral - $previous) / $step}]
        }
        set previous $integral
    }
    return $averages
}

# currents into the held nodes beyond their static share of the boost level, and the reference's deviation,
# from a boost edge at tedge; the deviation's tail gives the time constant the model continues it with
proc kick_tables {times boost currents reference tedge step length} {
    set points [expr {int(round($length / $step))}]
    foreach values [list $boost $reference {*}[dict values $currents]] {
        if {[llength $values] != [llength $times]} {
            error "kick waveforms of [llength $values] and [llength $times] samples"
        }
    }
    set high [window $times $boost [expr {$tedge + 0.9 * $length}] [expr {$tedge + $length}] mean]
    if {$high <= 0} {
        error "the boost edge did not rise: $high V"
    }
    set levels [lmap level $boost {expr {min(1.0, max(0.0, $level / $high))}}]
    set tables [dict create kick_time [list 0 $step $points]]
    dict for {name values} $currents {
        set before [window $times $values [expr {$tedge - 5e-6}] $tedge mean]
        set after [window $times $values [expr {$tedge + 0.9 * $length}] [expr {$tedge + $length}] mean]
        set excess [lmap value $values level $levels {expr {$value - $before - ($after - $before) * $level}}]
        dict set tables $name [bin_average $times $excess $tedge $step $points]
    }
    set before [window $times $reference [expr {$tedge - 5e-6}] $tedge mean]
    set deviation [lmap value $reference {expr {$value - $before}}]
    set table [bin_average $times $deviation $tedge $step $points]
    set early [window $times $deviation [expr {$tedge + 0.5 * $length}] [expr {$tedge + 0.6 * $length}] mean]
    set late [window $times $deviation [expr {$tedge + 0.9 * $length}] [expr {$tedge + $length}] mean]
    if {$early * $late <= 0 || abs($late) >= abs($early)} {
        error "the reference does not return after the boost edge: [format %.3g $early] V, then [format %.3g $late] V"
    }
    dict set tables kick_ref $table
    dict set tables kick_ref_tau [expr {0.4 * $length / log($early / $late)}]
    return $tables
}

# sink threshold and current from a sweep of the pass gate: the pass current at which the sink reaches half of
# the current it pulls with the pass off
proc sink_parameters {gates pass sink} {
    set count [llength $gates]
    if {$count < 3 || [llength $pass] != $count || [llength $sink] != $count} {
        error "sink sweep of [llength $gates], [llength $pass] and [llength $sink] points"
    }
    if {[lindex $gates 0] > [lindex $gates end]} {
        set gates [lreverse $gates]
        set pass [lreverse $pass]
        set sink [lreverse $sink]
    }
    set full [lindex $sink end]
    if {$full <= 0} {
        error "the sink pulls [format %.3g $full] A with the pass off"
    }
    if {[lindex $sink 0] > 0.1 * $full} {
        error "the sink still pulls [format %.3g [lindex $sink 0]] A at the lowest gate of the sweep"
    }
    set half [expr {0.5 * $full}]
    for {set index 1} {$index < $count} {incr index} {
        set s0 [lindex $sink [expr {$index - 1}]]
        set s1 [lindex $sink $index]
        if {$s0 < $half && $s1 >= $half} {
            set fraction [expr {($half - $s0) / ($s1 - $s0)}]
            set p0 [lindex $pass [expr {$index - 1}]]
            set p1 [lindex $pass $index]
            set threshold [expr {$p0 + $fraction * ($p1 - $p0)}]
            if {$threshold <= 0} {
                error "the sink turns on with the pass at [format %.3g $threshold] A"
            }
            return [dict create threshold $threshold current $full]
        }
    }
    error "the sink never reaches half its current"
}

# output through one burst: the level before it, the lowest point during it, the highest after its release, the
# time spent above top after the release, and the time from the release until the output stays within band of its
# level before the burst (-1 when it is not back by the end of length)
proc burst_figures {times values tburst trelease length top band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "burst_figures needs two waveforms of equal length"
    }
    set stop [expr {$trelease + $length}]
    if {[lindex $times 0] > $tburst - 50e-6 || [lindex $times end] < $stop - 1e-9} {
        error "the waveform does not cover [format %.3g [expr {$tburst - 50e-6}]] to [format %.3g $stop] s"
    }
    set before [window $times $values [expr {$tburst - 50e-6}] $tburst mean]
    set lowest [window $times $values $tburst $trelease min]
    set highest [window $times $values $trelease $stop max]
    set above 0.0
    set back $trelease
    set previous {}
    foreach t $times v $values {
        if {$t > $trelease && $t <= $stop && $previous ne ""} {
            lassign $previous t0 v0
            set dt [expr {$t - $t0}]
            if {$v0 > $top && $v > $top} {
                set above [expr {$above + $dt}]
            } elseif {$v0 > $top || $v > $top} {
                set part [expr {$dt * (max($v0, $v) - $top) / abs($v - $v0)}]
                set above [expr {$above + $part}]
            }
            set outside0 [expr {abs($v0 - $before) > $band}]
            set outside [expr {abs($v - $before) > $band}]
            if {$outside0 && !$outside} {
                set edge [expr {$v0 > $before ? $before + $band : $before - $band}]
                set back [expr {$t0 + ($edge - $v0) / ($v - $v0) * $dt}]
            } elseif {$outside} {
                set back -1
            }
        }
        set previous [list $t $v]
    }
    set settle [expr {$back < 0 ? -1 : $back - $trelease}]
    return [dict create before $before lowest $lowest highest $highest above $above settle $settle]
}

# current of each row of a sweep less its value at rest, for rows of equal, evenly spaced sweeps
proc junction_shift {levels currents rest rows} {
    set count [llength $levels]
    if {$count != [llength $currents] || $count % $rows != 0 || $count / $rows < 3} {
        error "junction sweep of $count levels and [llength $currents] currents in $rows rows"
    }
    set points [expr {$count / $rows}]
    set row [lrange $levels 0 [expr {$points - 1}]]
    set step [expr {[lindex $row 1] - [lindex $row 0]}]
    for {set index 0} {$index < $count} {incr index} {
        set expected [expr {[lindex $row 0] + ($index % $points) * $step}]
        if {abs([lindex $levels $index] - $expected) > 1e-3 * abs($step)} {
            error "junction sweep point $index at [lindex $levels $index] V against $expected V"
        }
    }
    if {$rest < [lindex $row 0] || $rest > [lindex $row end]} {
        error "the rest level $rest V is outside the junction sweep"
    }
    set shifts {}
    for {set first 0} {$first < $count} {incr first $points} {
        set values [lrange $currents $first [expr {$first + $points - 1}]]
        set position [expr {($rest - [lindex $row 0]) / $step}]
        set index [expr {min($points - 2, int(floor($position)))}]
        set fraction [expr {$position - $index}]
        set base [expr {[lindex $values $index] + $fraction * ([lindex $values [expr {$index + 1}]] - [lindex $values $index])}]
        foreach value $values {
            lappend shifts [expr {$value - $base}]
        }
    }
    return $shifts
}

# rising crossings of level from start on
proc pulses {times values level start} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pulses needs two waveforms of equal length"
    }
    set count 0
    set previous {}
    foreach t $times v $values {
        if {![string is double -strict $v]} {
            error "pulses: not a number: $v"
        }
        if {$t >= $start && $previous ne "" && $previous < $level && $v >= $level} {
            incr count
        }
        set previous $v
    }
    return $count
}

proc error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor] || $transistor <= 0} {
        error "undershoots must be numbers and the transistors' positive: $model, $transistor"
    }
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
}

# parameter file of the model: a name, a count and the values on each line
proc write_parameters {path parameters} {
    set file [open $path w]
    dict for {name values} $parameters {
        foreach item $values {
            if {![string is double -strict $item]} {
                close $file
                error "parameter $name holds $item"
            }
        }
        puts $file "$name [llength $values] [join $values]"
    }
    close $file
}

proc run_ngspice {work name text} {
    set file [open $work/$name.sp w]
    puts $file $text
    close $file
    catch {exec sh -c "cd '$work' && ngspice -b $name.sp > $name.log 2>&1"}
    set file [open $work/$name.log]
    set log [read $file]
    close $file
    return [read_values $log]
}

proc uniform {start stop step} {
    set points [expr {int(round(($stop - $start) / $step)) + 1}]
    return [list $start $step $points]
}

proc circuit_header {} {
    global env
    return ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
}

# bias and reference at the end of a supply ramp
proc extract_bandgap {work vdd} {
    puts "model: bandgap run"
    set values [run_ngspice $work bandgap "* Model parameters, bandgap
[circuit_header]
vsup vin 0 pwl(0 0 10u $vdd)
xbg vin 0 vref vbn vbp ready ldo_bandgap
.save v(vref) v(vbn) v(vbp) v(ready) i(vsup)
.control
tran 1u 2m 0 2u
let last = length(time) - 1
let vref = v(vref)\[last\]
let vbn = v(vbn)\[last\]
let vbp = v(vbp)\[last\]
let ready = v(ready)\[last\]
let iq = -i(vsup)\[last\]
echo \"vref = \$&vref\"
echo \"vbn = \$&vbn\"
echo \"vbp = \$&vbp\"
echo \"ready = \$&ready\"
echo \"iq = \$&iq\"
.endc
.end"]
    # Allow 10 mV beyond the rails, because ready can end a fraction of a millivolt above vin.
    foreach name {vref vbn vbp ready} {
        set v [value $values $name]
        if {$v < -0.01 || $v > $vdd + 0.01} {
            error "bandgap $name = $v is outside the supply"
        }
    }
    if {[value $values ready] < 0.9 * $vdd} {
        error "the bandgap's ready is [value $values ready] V at the end of its run"
    }
    return $values
}

# divider taps, Cff, and the compensation network
proc extract_passives {work vdd vamp} {
    puts "model: divider and compensation run"
    set sources {}
    for {set tap 0} {$tap < 16} {incr tap} {
        lappend sources "vsel$tap sel$tap 0 [expr {$tap == 8 ? $vdd : 0}]"
    }
    set taps {}
    for {set tap 0} {$tap < 16} {incr tap} {
        lappend taps "let tap = v(xdiv.tap$tap)" "echo \"tap$tap = \$&tap\""
    }
    set values [run_ngspice $work passives "* Model parameters, divider and compensation
[circuit_header]
vin vin 0 $vdd
vdo dout 0 dc 1.2 ac 1
xdiv dout 0 vfb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ldo_divider
[join $sources \n]
va camp 0 dc $vamp ac 0
vj cjunc 0 dc [expr {$vamp - 0.05}] ac 0
xcomp camp cjunc vin 0 ldo_comp
.control
op
echo \"vfb = \$&v(vfb)\"
echo \"tap8 = \$&v(xdiv.tap8)\"
let idiv = -i(vdo)
echo \"idiv = \$&idiv\"
let irc = -i(va)
echo \"irc = \$&irc\"
[join $taps \n]
ac lin 1 20k 20k
let tapr = real(v(xdiv.tap8))
let tapi = imag(v(xdiv.tap8))
echo \"tap_real = \$&tapr\"
echo \"tap_imag = \$&tapi\"
alter va ac = 1
ac lin 1 1k 1k
let camp = -imag(i(va))/(2*pi*1k)
echo \"comp_vamp_c = \$&camp\"
alter va ac = 0
alter vj ac = 1
ac lin 1 1k 1k
let cjunc = -imag(i(vj))/(2*pi*1k)
echo \"comp_junc_c = \$&cjunc\"
.endc
.end"]
    set vout 1.2
    set idiv [value $values idiv]
    set tap8 [value $values tap8]
    if {$idiv <= 0 || $tap8 <= 0 || $tap8 >= $vout} {
        error "divider operating point out of range: idiv $idiv, tap8 $tap8"
    }
    set ratios {}
    for {set tap 0} {$tap < 16} {incr tap} {
        set level [value $values tap$tap]
        if {$level <= 0 || $level >= $vout} {
            error "tap$tap at $level V is outside the string"
        }
        lappend ratios [expr {$level / $vout}]
    }
    set rupper [expr {($vout - $tap8) / $idiv}]
    set rlower [expr {$tap8 / $idiv}]
    lassign [divider_capacitance [value $values tap_real] [value $values tap_imag] [expr {2 * acos(-1) * 20e3}] $rupper $rlower] cff ctap
    set irc [value $values irc]
    if {$irc <= 0} {
        error "no current through Rc: $irc"
    }
    set rc [expr {0.05 / $irc}]
    set cc [value $values comp_junc_c]
    set cvamp [value $values comp_vamp_c]
    if {$cc <= 0 || $cvamp < 0} {
        error "compensation capacitances out of range: Cc $cc, vamp side $cvamp"
    }
    return [dict create ratio $ratios rdiv [expr {$vout / $idiv}] rupper $rupper rlower $rlower cff $cff ctap $ctap \
        rc $rc cc $cc cvamp $cvamp]
}

# pass current against its gate at the regulated output, and the gate capacitance over a falling ramp
proc extract_pass {work vdd vout} {
    puts "model: pass device run"
    set ramp 18e-6
    set values [run_ngspice $work pass "* Model parameters, pass device
[circuit_header]
vin vin 0 $vdd
vpo pout 0 $vout
vg gate 0 pwl(0 $vdd 1u $vdd [expr {1e-6 + $ramp}] 0)
xpass vin gate pout ldo_pass
.control
dc vg 0 $vdd 0.01
wrdata pass_dc.dat i(vpo)
tran 10n [expr {2e-6 + $ramp}] 0 10n
wrdata pass_gate.dat v(gate) i(vg)
echo \"pass_done = 1\"
.endc
.end"]
    value $values pass_done
    lassign [read_columns $work/pass_dc.dat 1] gates currents
    lassign [read_columns $work/pass_gate.dat 2] times levels charge
    return [dict create gates $gates currents $currents levels $levels charge $charge slope [expr {$vdd / $ramp}]]
}

# sink against the pass current, with the output at its regulated level and the bandgap's own bias
proc extract_sink {work vdd bias vout} {
    puts "model: sink run"
    set values [run_ngspice $work sink "* Model parameters, sink
[circuit_header]
vin vin 0 $vdd
vbn vbn 0 [value $bias vbn]
vg gate 0 $vdd
vpo pout 0 $vout
vso sout 0 $vout
xpass vin gate pout ldo_pass
xsink vin 0 gate sout vbn ldo_sink
.control
dc vg [expr {$vdd - 1.2}] $vdd 0.002
wrdata sink_dc.dat i(vpo) i(vso)
echo \"sink_done = 1\"
.endc
.end"]
    value $values sink_done
    lassign [read_columns $work/sink_dc.dat 2] gates pass sink
    return [sink_parameters $gates $pass [lmap current $sink {expr {-$current}}]]
}

# follower and amplifier tables of the drawn core, and its supply current
proc extract_core {work vdd bias vout vamp} {
    puts "model: core run"
    set vref [value $bias vref]
    set vgs_low -0.3
    set vgs_high [expr {min(1.0, $vamp)}]
    set junc_low [expr {max(0.02, 0.02 * round(($vamp - 0.9) / 0.02))}]
    set junc_high [expr {$junc_low + 0.02 * floor((min($vdd, $vamp + 0.2) - $junc_low) / 0.02 + 1e-9)}]
    set values [run_ngspice $work core "* Model parameters, core
[circuit_header]
vin vin 0 $vdd
vrefs vref 0 $vref
vbn vbn 0 [value $bias vbn]
vbp vbp 0 [value $bias vbp]
vout vout 0 $vout
vfb vfb 0 dc $vref ac 0
vamp vamp 0 dc $vamp ac 0
vjunc junc 0 $vamp
vboost boost 0 0
vrise rise 0 0
xcore vin 0 vref vfb vbn vbp vamp vgate vout junc vin boost rise ldo_core
vinp vinp 0 $vdd
xpass vinp vgate vout ldo_pass
vgsrc gsrc 0 0
rgate gsrc vgate 1e15
.control
* free gate: supply current and the amplifier's tables
op
let iq = -i(vin)
echo \"iq_idle = \$&iq\"
let vgs = v(vamp) - v(vgate)
echo \"vgs_idle = \$&vgs\"
alter vboost dc = $vdd
op
let iq = -i(vin)
echo \"iq_boost = \$&iq\"
alter vboost dc = 0
alter vrise dc = $vdd
op
let iq = -i(vin)
echo \"iq_rise = \$&iq\"
alter vrise dc = 0
dc vfb [expr {$vref - 0.06}] [expr {$vref + 0.06}] 0.0025 vboost 0 $vdd [expr {$vdd / 12}]
wrdata core_amp.dat i(vamp) i(vjunc)
alter vboost dc = 0
dc vfb [expr {$vref - 0.06}] [expr {$vref + 0.06}] 0.0025 vrise 0 $vdd [expr {$vdd / 12}]
wrdata core_amp_rise.dat i(vamp) i(vjunc)
alter vrise dc = 0
dc vjunc $junc_low $junc_high 0.02 vboost 0 $vdd [expr {$vdd / 12}]
wrdata core_junc.dat i(vjunc)
alter vboost dc = 0
dc vjunc $junc_low $junc_high 0.02 vrise 0 $vdd [expr {$vdd / 12}]
wrdata core_junc_rise.dat i(vjunc)
alter vrise dc = 0
dc vamp [expr {$vamp - 0.2}] [expr {$vamp + 0.05}] 0.01
wrdata core_ro_idle.dat i(vamp)
alter vboost dc = $vdd
dc vamp [expr {$vamp - 0.2}] [expr {$vamp + 0.05}] 0.01
wrdata core_ro_boost.dat i(vamp)
alter vboost dc = 0
alter vrise dc = $vdd
dc vamp [expr {$vamp - 0.2}] [expr {$vamp + 0.05}] 0.01
wrdata core_ro_rise.dat i(vamp)
alter vrise dc = 0
alter vamp ac = 1
ac lin 1 10k 10k
let camp = -imag(i(vamp))/(2*pi*10k)
echo \"camp = \$&camp\"
alter vamp ac = 0
alter vfb ac = 1
ac lin 1 10k 10k
let cfb = -imag(i(vfb))/(2*pi*10k)
echo \"cfb = \$&cfb\"
alter vfb ac = 0

* gate held through a low resistance: the follower's net current
alter rgate = 1e-3
alter vboost dc = 0
dc vgsrc [expr {$vamp - $vgs_high}] [expr {$vamp - $vgs_low}] 0.01
wrdata core_follower_idle.dat i(vgsrc)
alter vboost dc = $vdd
dc vgsrc [expr {$vamp - $vgs_high}] [expr {$vamp - $vgs_low}] 0.01
wrdata core_follower_boost.dat i(vgsrc)
.endc
.end"]
    foreach name {iq_idle iq_boost iq_rise camp cfb} {
        if {[value $values $name] <= 0} {
            error "core $name = [value $values $name] must be positive"
        }
    }

    # amplifier currents into vamp and junc; rows of the table are boost levels
    lassign [read_columns $work/core_amp.dat 2] sweep amp junc
    lassign [read_columns $work/core_amp_rise.dat 2] sweep_rise amp_rise junc_rise
    set points [expr {int(round(0.12 / 0.0025)) + 1}]
    if {[llength $sweep] != 13 * $points || [llength $sweep_rise] != 13 * $points} {
        error "amplifier tables hold [llength $sweep] and [llength $sweep_rise] points against [expr {13 * $points}]"
    }
    set ro {}
    foreach mode {idle boost rise} {
        lassign [read_columns $work/core_ro_$mode.dat 1] levels currents
        set conductance [expr {-[slope_at $levels $currents $vamp]}]
        if {$conductance <= 0} {
            error "amplifier output conductance $conductance with boost $mode"
        }
        lappend ro [expr {1.0 / $conductance}]
    }

    # the boost pair's output conductance at the junction: its current at each junction level less the current at
    # the level the amplifier tables were taken at, by boost and by rise level
    set shifts {}
    foreach name {core_junc core_junc_rise} {
        lassign [read_columns $work/$name.dat 1] levels currents
        lappend shifts [junction_shift $levels $currents $vamp 13]
    }
    set junc_points [expr {[llength $levels] / 13}]

    # follower tables in vgs = vamp - vgate, rising; the sweep ran in vgate
    set follower {}
    foreach mode {idle boost} {
        lassign [read_columns $work/core_follower_$mode.dat 1] gates currents
        lappend follower [lreverse $currents]
    }
    set vgs_points [llength [lindex $follower 0]]
    set vgs_start [expr {$vamp - [lindex $gates end]}]
    return [dict create amp_vd [list -0.06 0.0025 $points] amp_boost [list 0 [expr {$vdd / 12.0}] 13] \
        amp_current $amp junc_current $junc amp_rise_current $amp_rise junc_rise_current $junc_rise \
        junc_level [list [lindex $levels 0] 0.02 $junc_points] junc_shift [lindex $shifts 0] junc_rise_shift [lindex $shifts 1] \
        ro $ro camp [value $values camp] cfb [value $values cfb] follower_vgs [list $vgs_start 0.01 $vgs_points] \
        follower_idle [lindex $follower 0] follower_boosted [lindex $follower 1] \
        iq [list [value $values iq_idle] [value $values iq_boost] [value $values iq_rise]] vgs_idle [value $values vgs_idle]]
}

# detector on the drawn core: rest, a ramp at the step's own slope, then a ramp whose slope grows; a falling
# output is read on boost, a rising one on rise
proc extract_detector {work vdd bias vout vamp slope direction} {
    puts "model: detector run, $direction"
    set trest 1e-3
    set fall_length 20e-6
    set tramp 1.6e-3
    set ramp_length 200e-6
    set sign [dict get {fall -1 rise 1} $direction]
    set node [dict get {fall boost rise rise} $direction]
    set acceleration [expr {2 * $slope / $ramp_length}]
    set points [list 0 0 10e-6 $vout $trest $vout]
    set level [expr {$vout + $sign * $slope * $fall_length}]
    lappend points [expr {$trest + $fall_length}] $level $tramp $level
    for {set index 1} {$index <= 40} {incr index} {
        set t [expr {$ramp_length * $index / 40.0}]
        lappend points [expr {$tramp + $t}] [expr {$level + $sign * 0.5 * $acceleration * $t * $t}]
    }
    set stop [expr {$tramp + $ramp_length + 20e-6}]
    set values [run_ngspice $work detector_$direction "* Model parameters, detector
[circuit_header]
vsup vin 0 pwl(0 0 10u $vdd)
vrefs vref 0 [value $bias vref]
vbn vbn 0 [value $bias vbn]
vbp vbp 0 [value $bias vbp]
vout vout 0 pwl([join $points])
vfb vfb 0 [value $bias vref]
vamp vamp 0 $vamp
vjunc junc 0 $vamp
xcore vin 0 vref vfb vbn vbp vamp vgate vout junc vin boost rise ldo_core
xpass vin vgate vout ldo_pass
.save v(vout) v($node)
.control
tran 0.1u $stop 0 0.1u
wrdata detector_$direction.dat v(vout) v($node)
echo \"detector_done = 1\"
.endc
.end"]
    value $values detector_done
    lassign [read_columns $work/detector_$direction.dat 2] times outputs levels
    return [detector_parameters $times $outputs $levels $vdd \
        [list $trest $trest $fall_length $tramp $ramp_length $slope $acceleration]]
}

# boost edge on the drawn core with the bandgap's own bias and reference, every other node held at rest; vfb
# follows vref, so the pair sees no input difference
proc extract_kick {work vdd vout vamp gate rise} {
    puts "model: boost edge run"
    set tedge 2e-3
    set length 300e-6
    set ramp [expr {max(10e-9, $vdd / $rise)}]
    set values [run_ngspice $work kick "* Model parameters, boost edge
[circuit_header]
vsup vin 0 pwl(0 0 10u $vdd)
xbg vin 0 vref vbn vbp ready ldo_bandgap
vout vout 0 $vout
efb vfbe 0 vref 0 1
vfbm vfb vfbe 0
vamp vamp 0 $vamp
vjunc junc 0 $vamp
vgate vgate 0 $gate
vboost boost 0 pwl(0 0 $tedge 0 [expr {$tedge + $ramp}] $vdd)
xcore vin 0 vref vfb vbn vbp vamp vgate vout junc vin boost rise ldo_core
xpass vin vgate vout ldo_pass
.save i(vamp) i(vjunc) i(vgate) i(vfbm) v(vref) v(boost) v(ready)
.control
tran 0.05u [expr {$tedge + $length}] [expr {$tedge - 10e-6}] 0.05u
wrdata kick.dat i(vamp) i(vjunc) i(vgate) i(vfbm) v(vref) v(boost)
let ready = v(ready)\[0\]
echo \"ready = \$&ready\"
.endc
.end"]
    if {[value $values ready] < 0.9 * $vdd} {
        error "the bandgap's ready is [value $values ready] V at the boost edge"
    }
    lassign [read_columns $work/kick.dat 6] times amp junc gates feedback reference boost
    return [kick_tables $times $boost [dict create kick_amp $amp kick_junc $junc kick_gate $gates kick_fb $feedback] \
        $reference $tedge 0.05e-6 $length]
}

# the transistors' own step, as the step bench runs it, up to 300 us after the step
proc transistor_step {work} {
    global env tstep
    puts "model: transistor step run"
    set root [pwd]
    set values [run_ngspice $work transistors "* Load step on transistors
[circuit_header]
.include $root/ip/ldo.spice
.include $root/benches/board.spice
.include $root/benches/step_circuit.inc
.save v(vout) v(boost) v(xdut.vgate) v(xdut.vamp) v(xdut.junc)
.control
tran 0.2u [expr {$tstep + 300e-6}] 0 0.25u uic
wrdata transistors.dat v(vout) v(boost)
wrdata transistors_wave.dat v(xdut.vgate) v(xdut.vamp) v(xdut.junc)
echo \"transistors_done = 1\"
.endc
.end"]
    value $values transistors_done
    lassign [read_columns $work/transistors.dat 2] times outputs boosts
    set before [window $times $outputs [expr {$tstep - 50e-6}] $tstep mean]
    set lowest [window $times $outputs $tstep [expr {$tstep + 300e-6}] min]
    return [expr {($before - $lowest) * 1e3}]
}

# one burst on the transistors: 10 uA, 1 mA from tburst to trelease with 1 us edges, through a load resistor
# whose conductance follows the burst, as the model's burst testbench draws it
proc transistor_burst {work tburst trelease stop} {
    global env
    puts "model: transistor burst run"
    set root [pwd]
    set vdd $env(SIGNOFF_VDD)
    set board [read_board [read_text benches/board.spice] [read_text benches/step_circuit.inc]]
    set low [expr {10e-6 / 1.2}]
    set high [expr {1e-3 / 1.2}]
    set values [run_ngspice $work transistor_burst "* Load burst on transistors
[circuit_header]
.include $root/ip/ldo.spice
.include $root/benches/board.spice
vsup sup 0 pwl(0 0 10u $vdd)
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code=0 valid=0
xcap vout 0 board_cap cout=[dict get $board cout] esr=[dict get $board esr]
vgload gload 0 pwl(0 $low $tburst $low [expr {$tburst + 1e-6}] $high $trelease $high [expr {$trelease + 1e-6}] $low)
rload vout 0 r={1/v(gload)}
.save v(vout) v(xdut.boost) v(xdut.rise)
.control
* Halving the maximum step to 0.25 us moved the level before the burst, its lowest point and the release peak by
* 0.03 mV at most at tt.
tran 0.2u $stop 0 0.5u uic
wrdata transistor_burst.dat v(vout) v(xdut.boost) v(xdut.rise)
echo \"transistor_burst_done = 1\"
.endc
.end"]
    value $values transistor_burst_done
    return [read_columns $work/transistor_burst.dat 3]
}

# build the model and its testbench into the run folder
proc build_model {work top sources} {
    global env
    puts "model: verilator build of $top"
    set root [pwd]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec sh -c "cd '$work' && verilator --binary -j 1 --timing -Wno-fatal --Mdir obj_$top --top-module $top \
            -CFLAGS -O1 [join $paths] > build_$top.log 2>&1"} message]} {
        error "verilator build of $top failed, see $work/build_$top.log"
    }
    return $work/obj_$top/V$top
}

proc run_model {work binary arguments} {
    if {[catch {exec sh -c "cd '$work' && '$binary' $arguments > [file tail $binary].log 2>&1"}]} {
        error "model run failed, see $work/[file tail $binary].log"
    }
    set file [open $work/[file tail $binary].log]
    set log [read $file]
    close $file
    if {[regexp -line {^.*(%Error|%Fatal|fatal).*$} $log line]} {
        error "model run failed: $line"
    }
    return [read_values $log]
}

# every parameter of the model at the corner in SIGNOFF_*
proc extract {work} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set board [read_board [read_text benches/board.spice] [read_text benches/step_circuit.inc]]
    set istep [dict get $board istep]
    set file [open $work/.spiceinit w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $file

    set bias [extract_bandgap $work $vdd]
    set vref [value $bias vref]

    # start from Rc's operating level near vin - 0.5 V, then take the level the core gives
    set passives [extract_passives $work $vdd [expr {$vdd - 0.5}]]
    set vout [expr {$vref / [lindex [dict get $passives ratio] 8]}]
    set pass [extract_pass $work $vdd $vout]

    # gate level at the settled 10 uA load and its capacitance between 10 uA and 1 mA
    set gates [dict get $pass gates]
    set currents [dict get $pass currents]
    set rest_gate [inverse $gates $currents [expr {10e-6 + $vout / [dict get $passives rdiv]}]]
    set full_gate [inverse $gates $currents [expr {$istep + $vout / [dict get $passives rdiv]}]]
    set capacitance {}
    foreach level [dict get $pass levels] charge [dict get $pass charge] {
        if {$level <= $rest_gate && $level >= $full_gate} {
            lappend capacitance [expr {$charge / [dict get $pass slope]}]
        }
    }
    if {[llength $capacitance] < 3} {
        error "too few gate samples between $full_gate and $rest_gate V"
    }
    set cgate [expr {[tcl::mathop::+ {*}$capacitance] / [llength $capacitance]}]
    if {$cgate <= 0} {
        error "pass gate capacitance $cgate"
    }

    # amplifier tables at the amplifier's rest level
    set guess [expr {min($vdd - 0.1, $rest_gate + 0.6)}]
    set core [extract_core $work $vdd $bias $vout $guess]
    set vamp [expr {$rest_gate + [dict get $core vgs_idle]}]
    set core [extract_core $work $vdd $bias $vout $vamp]

    set sink [extract_sink $work $vdd $bias $vout]

    set slope [expr {$istep / [dict get $board cout]}]
    set detector [extract_detector $work $vdd $bias $vout $vamp $slope fall]
    set rising [extract_detector $work $vdd $bias $vout $vamp $slope rise]
    set kick [extract_kick $work $vdd $vout $vamp $rest_gate [dict get $detector rise]]

    set parameters [dict create vin $vdd vref $vref]
    foreach name {ratio rdiv rupper rlower cff} {
        dict set parameters $name [dict get $passives $name]
    }

    # the tap also carries the amplifier's inputs
    dict set parameters ctap [expr {[dict get $passives ctap] + [dict get $core cfb]}]
    foreach name {amp_vd amp_boost amp_current junc_current amp_rise_current junc_rise_current junc_level junc_shift junc_rise_shift} {
        dict set parameters $name [dict get $core $name]
    }
    dict set parameters vamp_rest $vamp
    dict set parameters ro [dict get $core ro]
    dict set parameters camp [expr {[dict get $core camp] + [dict get $passives cvamp]}]
    dict set parameters rc [dict get $passives rc]
    dict set parameters cc [dict get $passives cc]
    foreach name {follower_vgs follower_idle follower_boosted} {
        dict set parameters $name [dict get $core $name]
    }
    dict set parameters pass_vgate [list [lindex $gates 0] [expr {[lindex $gates 1] - [lindex $gates 0]}] [llength $gates]]
    dict set parameters pass_current $currents
    dict set parameters cgate $cgate
    dict set parameters sink [list [dict get $sink threshold] [dict get $sink current]]
    dict set parameters board [list [dict get $board cout] [dict get $board esr]]
    dict set parameters detector [list [dict get $detector threshold] [dict get $detector delay] [dict get $detector hold]]
    dict set parameters boost [list [dict get $detector rise] [dict get $detector release] [dict get $detector high] [dict get $detector rest]]
    dict set parameters rise_detector [list [dict get $rising threshold] [dict get $rising delay] [dict get $rising hold]]
    dict set parameters rise [list [dict get $rising rise] [dict get $rising release] [dict get $rising high] [dict get $rising rest]]
    dict for {name values} $kick {
        dict set parameters $name $values
    }
    dict set parameters iq [lmap current [dict get $core iq] {expr {$current + [value $bias iq]}}]
    write_parameters $work/model_params.txt $parameters

    # report the parameters that the loop rests on
    puts [format "model: vref %.4f V, vout %.4f V, Rc %.3g, Cc %.3g, Camp %.3g, Cgate %.3g, Cff %.3g, Ctap %.3g with %.3g of the amplifier, Ro %s" \
        $vref $vout [dict get $passives rc] [dict get $passives cc] [dict get $parameters camp] $cgate \
        [dict get $passives cff] [dict get $parameters ctap] [dict get $core cfb] [dict get $core ro]]
    puts [format "model: gates %.3f to %.3f V, vamp %.3f V, detector threshold %.3g V/s, delay %.3g s, hold %.3g s, boost rest %.3g V" \
        $rest_gate $full_gate $vamp [dict get $detector threshold] [dict get $detector delay] [dict get $detector hold] [dict get $detector rest]]
    puts [format "model: rise threshold %.3g V/s, delay %.3g s, hold %.3g s, rise rest %.3g V, release %.3g V/s" \
        [dict get $rising threshold] [dict get $rising delay] [dict get $rising hold] [dict get $rising rest] [dict get $rising release]]
    puts [format "model: sink on under %.3g A of pass current, pulling %.3g A" [dict get $sink threshold] [dict get $sink current]]
    return $parameters
}

# the commit the run is made on, and whether the circuit, the model or this bench differ from it
proc source_state {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "outside a git checkout"
    }
    if {[catch {exec git status --porcelain -- ip model benches/model.tcl} changes]} {
        return "commit $commit"
    }
    return [expr {$changes eq "" ? "commit $commit" : "commit $commit with local changes"}]
}

proc main {mode} {
    global env tstep release_length
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)
    puts "model: run on [source_state]"
    extract $work

    switch $mode {
        step {
            set binary [build_model $work ldo_step_tb {model/ldo_model.sv model/ldo_step_tb.sv}]
            set board [read_board [read_text benches/board.spice] [read_text benches/step_circuit.inc]]
            set model [run_model $work $binary "+tstep=$tstep +istep=[dict get $board istep] +wave=model_wave.dat"]
            set transistors [transistor_step $work]
            set undershoot [value $model model_undershoot_mv]
            puts "model_undershoot_mv = [format %.3f $undershoot]"
            puts "transistor_undershoot_mv = [format %.3f $transistors]"
            puts "undershoot_error_pct = [format %.3f [error_pct $undershoot $transistors]]"
            puts "boost_pulses = [format %d [value $model model_boost_pulses]]"
            puts "model_overshoot_mv = [format %.3f [value $model model_overshoot_mv]]"
            puts "rise_pulses = [format %d [value $model model_rise_pulses]]"
        }
        logic {
            set binary [build_model $work ldo_trim_tb {rtl/ldo_trimdec.sv model/ldo_model.sv model/ldo_trim_tb.sv}]
            set log [run_model $work $binary ""]
            set file [open $work/[file tail $binary].log]
            puts -nonewline [regsub -all -line {^(failures = .*|- .*)\n} [read $file] ""]
            close $file
            puts "failures = [format %d [value $log failures]]"
        }
        burst {
            set binary [build_model $work ldo_burst_tb {model/ldo_model.sv model/ldo_burst_tb.sv}]
            set log [run_model $work $binary "+wave=model_burst.dat +wave_end=[expr {3.1e-3 + $release_length}]"]
            foreach name {isupply_avg_ua vout_min_mv vout_max_mv bursts} {
                puts "$name = [value $log $name]"
            }

            # the model's first burst beside one burst on the transistors, with the detector's pulses from 50 us
            # before each burst
            set half [expr {$env(SIGNOFF_VDD) / 2}]
            lassign [read_columns $work/model_burst.dat 3] times outputs boosts rises
            set model [burst_figures $times $outputs 1e-3 3e-3 $release_length 1.224 1e-3]
            dict set model boost_pulses [pulses $times $boosts $half 0.95e-3]
            dict set model rise_pulses [pulses $times $rises $half 0.95e-3]
            lassign [transistor_burst $work 3e-3 5e-3 [expr {5e-3 + $release_length}]] times outputs boosts rises
            set transistors [burst_figures $times $outputs 3e-3 5e-3 $release_length 1.224 1e-3]
            dict set transistors boost_pulses [pulses $times $boosts $half 2.95e-3]
            dict set transistors rise_pulses [pulses $times $rises $half 2.95e-3]
            foreach {source figures} [list model $model transistor $transistors] {
                puts "${source}_boost_pulses = [dict get $figures boost_pulses]"
                puts "${source}_rise_pulses = [dict get $figures rise_pulses]"
                puts "${source}_before_mv = [format %.3f [expr {[dict get $figures before] * 1e3}]]"
                puts "${source}_burst_low_mv = [format %.3f [expr {[dict get $figures lowest] * 1e3}]]"
                puts "${source}_release_peak_mv = [format %.3f [expr {[dict get $figures highest] * 1e3}]]"
                puts "${source}_above_us = [format %.1f [expr {[dict get $figures above] * 1e6}]]"
                set settle [dict get $figures settle]
                puts "${source}_return_us = [format %.1f [expr {$settle < 0 ? -1 : $settle * 1e6}]]"
            }
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set mode [expr {[llength $argv] ? [lindex $argv 0] : "step"}]
    if {$mode ni {step logic burst}} {
        puts stderr "usage: model.tcl step|logic|burst"
        exit 2
    }
    if {[catch {main $mode} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
