#!/usr/bin/env tclsh
# Crossing runs page

proc fail {message} {
    puts stderr "crossings_doc: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/crossings_doc.tcl COMMAND FOLDER ?FOLDER ...?"
}

# Read the corners and rows of a configuration. Only the keys that this page shows are kept.
proc read_config {path} {
    if {![file readable $path]} {
        fail "no configuration at $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set corners {}
    set rows {}
    set table ""
    set record {}
    foreach line [concat $lines {[[end]]}] {
        set line [string trim $line]
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> header]} {
            if {$table eq "corner"} {
                lappend corners $record
            } elseif {$table eq "spec"} {
                lappend rows $record
            }
            set table $header
            set record {}
        } elseif {[regexp {^(\w+) = (.+)$} $line -> key value]} {
            dict set record $key [parse_value $value]
        }
    }
    return [list $corners $rows]
}

proc parse_value {text} {
    if {[regexp {^"(.*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            lappend list [string trim [string trim $item] \"]
        }
        return $list
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set pairs {}
        foreach {all key items} [regexp -all -inline {(\w+) = \[([^\]]*)\]} $body] {
            dict set pairs $key [parse_value "\[$items\]"]
        }
        return $pairs
    }
    return $text
}

# Read the figures of one run folder: a dict of row, then condition, to value and unit.
proc read_values {folder values} {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        fail "no results at $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header of signoff's values.csv"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "garbled line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail "value that is not a number in $path: $line"
        }
        dict set values $row $where [list $value $unit $netlist]
    }
    return $values
}

# Read the figures that each trim run printed, by condition, from its log
proc read_trim_runs {folder corners} {
    set runs {}
    set names [lsort -decreasing [lmap corner $corners {dict get $corner name}]]
    foreach log [lsort [glob -nocomplain [file join $folder spec trimvalid * run.log]]] {
        set run [file tail [file dirname $log]]
        set condition ""
        foreach name $names {
            if {$run eq $name || [string match ${name}_* $run]} {
                set condition $name
                foreach {key value} [split [string range $run [string length $name]+1 end] _] {
                    append condition " $key=$value"
                }
                break
            }
        }
        if {$condition eq ""} {
            fail "trim run $run names no corner of the configuration"
        }
        set file [open $log]
        set text [read $file]
        close $file
        set figures [dict create]
        foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
            dict set figures $key $value
        }
        set cells [list $condition]
        foreach key {vbefore_mv vfinal_mv change_mv settle_us overshoot_mv fall_mv_per_ms} {
            if {[dict exists $figures $key]} {
                lappend cells [number [dict get $figures $key]]
            } else {
                lappend cells "-"
            }
        }
        lappend runs $cells
    }
    return $runs
}

# Give each row the conditions that the configuration asks for, as signoff writes them.
proc conditions {row corners} {
    set names [dict get $row corners]
    if {$names eq ""} {
        foreach corner $corners {
            lappend names [dict get $corner name]
        }
    }
    set points [list {}]
    if {[dict exists $row at]} {
        foreach key [lsort [dict keys [dict get $row at]]] {
            set next {}
            foreach point $points {
                foreach item [dict get $row at $key] {
                    lappend next [concat $point [list "$key=$item"]]
                }
            }
            set points $next
        }
    }
    set list {}
    foreach name $names {
        foreach point $points {
            lappend list [string trim "$name [join $point { }]"]
        }
    }
    return $list
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] == [dict get $row max]} {
        return [string trim "exactly [dict get $row min] [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]"]
    }
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    return $text
}

proc judge {row value} {
    set met 1
    if {[dict exists $row min] && $value < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        set met 0
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        return [expr {$met ? "met (stretch)" : "missed (stretch)"}]
    }
    return [expr {$met ? "met" : "missed"}]
}

proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

proc number {value} {
    return [format %.5g $value]
}

# Find the widest cell of each column.
proc column_widths {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $i]} {
                lset widths $i [string length $cell]
            }
            incr i
        }
    }
    return $widths
}

# Write an RST grid table from a header and rows of cells.
proc grid_table {header rows} {
    set widths [column_widths $header $rows]
    set rule "+"
    set double "+"
    foreach width $widths {
        append rule "[string repeat - [expr {$width + 2}]]+"
        append double "[string repeat = [expr {$width + 2}]]+"
    }
    set text "$rule\n[grid_line $header $widths]\n$double\n"
    foreach row $rows {
        append text "[grid_line $row $widths]\n$rule\n"
    }
    return $text
}

# Write an RST simple table, for long tables whose first column is never empty.
proc simple_table {header rows} {
    set widths [column_widths $header $rows]
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set text "$rule\n[simple_line $header $widths]\n$rule\n"
    foreach row $rows {
        append text "[simple_line $row $widths]\n"
    }
    return "$text$rule\n"
}

proc simple_line {cells widths} {
    set line {}
    foreach cell $cells width $widths {
        lappend line [format %-${width}s $cell]
    }
    return [string trimright [join $line "  "]]
}

# Distance of a value inside its nearest limit, negative outside
proc margin {row value} {
    set margin {}
    if {[dict exists $row min]} {
        lappend margin [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margin [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margin]
}

proc grid_line {cells widths} {
    set line "|"
    foreach cell $cells width $widths {
        append line " [format %-${width}s $cell] |"
    }
    return $line
}

# Page text
set introduction {
The crossing runs close the corners outside CI. Each block's shortest bench runs once at the crossings that the
specification's ranges allow: slow and cold, fast and hot at the low supply, the skewed corners at the low
supply, and the passives against the transistors. The regulator as a whole is covered by its start-up and step
benches, with the board capacitor at both ends of its range, by a trim code raised after power-up, by a 100 ms
supply ramp and by supply dips. CI runs none of this. You start it with ``make crossings`` (``JOBS=N`` sets how
many simulations run at once), which runs ``signoff run benches/crossings.toml`` and then writes this page from
the results.

The rows hold each figure to the specification's limit or to the project's own row, as in signoff/ldo.toml and
benches/blocks.toml. A row that is missed here is mended in the circuit and kept as a row, or listed in
signoff/pending.
}

set conditions_text {
The corners of CI (tt, ss_cold and ff_hot) are repeated only where a run needs them. The process crossings keep
the passives of CI's pairing (res and cap high with ss, low with ff), the skewed corners keep typical passives,
and the four passive crossings pair them the other way round.
}

set budget_text {
The whole of ``make crossings`` should stay under about 1.5 core-hours. The times below were measured here, one
simulation a core, while other jobs loaded the machine to 9 to 16 runnable processes on 8 cores. They add up to
about 1.6 core-hours, of which the step bench takes half. A run on a lighter load is shorter (the start-up
bench took 40 s at a load of about 5 against 76 s at 12 to 16).
}

set budget_table {
    {step "11 crossings, and tt, ss_cold, ff_hot at 0.8 and 1.2 uF" 17 "2.5 to 3 min"}
    {startup "11 crossings" 11 "40 to 76 s"}
    {trimvalid "tt, ss_cold, ff_hot at 2 ms, tt at 0.2 ms" 8 "1.3 to 3.5 min"}
    {bandgap "11 crossings" 11 "70 to 80 s"}
    {detector "11 crossings" 11 "5 s"}
    {taps "11 crossings" 11 "38 to 48 s"}
}

set budget_after {
The step bench takes most of the time, because it runs 4 ms with a 0.25 us maximum step. It still runs at
every crossing, because the undershoot and the single boost pulse depend on the transistors and on Ccap, Rc and
Cc, which move with the passive corners. The board capacitor is off-chip and does not move with the process, so
0.8 and 1.2 uF with 100 mOhm run only at the corners of CI. The trim runs last 4 to 18 ms, because a downward
code is followed only as fast as 10 uA discharges the capacitor, so they also run only at the corners of CI. A
code raised at 0.2 ms is in place before the start-up hold ends and only moves the level that the output rises
to, so those two runs are made at tt alone. The block benches are short and run at every crossing, and
``make blocks`` covers them at the corners of CI.

The trim bench (benches/trimvalid.sp) powers up with the code already on the pins and trim_valid low, raises
trim_valid through 1 kOhm at 0.2 or 2 ms, and runs on for 4 to 16 ms. It prints the output just before the
edge and at the end, the change, the time from the edge until the output stays within half a trim step (4 mV)
of its final value, the excursion past the final value in the direction of the change, and for a downward code
the fall rate between a quarter and three quarters of the change.
}

set unrun_text {
The step bench with 1.2 uF runs with mismatch samples in CI (ten samples at tt), not here. Rows that the blocks
judge at tt alone (the bandgap's idle current and the decoder's leakage) and the bandgap loop bench are not
repeated at the crossings. signoff gives a row no value at any crossing once one of its runs has failed, so a
row listed below as having no value may still have figures from its other runs in their run logs.
}

# Likely causes of the missed rows, read from the node voltages that the benches print
set causes [dict create]
dict set causes trim_down_overshoot {
While the output falls at 16 to 18 mV/ms, the load's 12.6 mV/ms and the sink path's few microamps, the pass
device is nearly off and the amplifier output stays near the supply, so the Rc-Cc junction charges towards it
through Rc. In a tt run of this bench without the sink path that also wrote out its waveforms, vamp sat at
1.77 V and the junction rose from 1.27 V to 1.74 V, 0.43 V above its level at the new output (1.31 V). When the
output reaches the new level the junction has to return through Rc, so the loop lets the output fall 14 to
15 mV further and brings it back over several ms. The end state printed by the bench (vref and vgate back at
their settled values) shows that the loop does recover.
}
dict set causes trim_down_settle {
This is the same wind-up of the Rc-Cc junction as under trim_down_overshoot. The fall itself runs at the
stated rate (trim_down_fall is met), and the extra 3 to 4 ms after it is the recovery from the dip below the
new level.
}
dict set causes board_detect_time {
The detector trips when Ccap times dV/dt takes half of its bias, at about 0.37 mV/us at ff_hot with the 5.2 pF Ccap, and
1 mA into 1.2 uF slews the output at most 0.83 mV/us, two thirds of the rate at 0.8 uF, so the trip comes later.
The step bench prints the output drop at detection (detect_drop_mv) beside the delay.
}
dict set causes detect_time {
The detector fires once, but after the detection budget. The step bench prints the output drop at detection
(detect_drop_mv) beside the delay.
}
dict set causes bandgap_core_up {
The same miss stands in signoff/pending for the corners of CI. Its cause is not analysed yet. The regulator's start-up rows are judged on their own.
}
dict set causes bandgap_core_up_slow_ramp {
The same start-up of the bandgap core as under bandgap_core_up, here with the 1 ms supply ramp.
}
dict set causes bandgap_reference {
The bandgap bench at fs and 1.62 V gives 702.8 mV at 0 C, 703.0 mV at 27 C and 717.5 mV at 70 C, against
699.5 to 702.8 mV at every other crossing at 70 C. The printed headroom (tail 1019 mV, mirror margin 404 mV), the
bias units (10.2 nA) and the start-up device (0.0002 nA) are normal, so none of those is the cause, and the
cause inside the core is not analysed yet. The regulator's start-up bench at fs_hot_low settles at 1235.1 mV,
about 24 mV above the other crossings, which uses up the whole 2 % window for a code chosen at 27 C.
}
dict set causes bandgap_drift {
This is the step of vref between 27 and 70 C at fs and 1.62 V that is described under bandgap_reference. Both fs
crossings report it, because the drift runs sweep 0, 27 and 70 C at the corner's process and supply.
}
dict set causes bandgap_drift_with_coefficient {
The same step of vref at fs and 70 C as under bandgap_drift, with the kit's resistor coefficient applied.
}
dict set causes bandgap_ready_delay_slow_ramp {
The hold after the core starts is set by the timer's RC, and high resistors lengthen it. The bracket was set
around the first cut at the corners of CI, and 953 us at ff_hot_passives_high lies 3 us above it.
}
dict set causes detector_release {
The same miss stands in signoff/pending for the corners of CI. The release was slowed (C1 2 pF, about 180 us)
so that boost fires once a step, also in mismatch samples with 1.2 uF.
}
dict set causes detector_trip_end {
The same miss stands in signoff/pending for the corners of CI. The 5.2 pF Ccap, sized so that half the slope
of a 1 mA step into 1.2 uF still fires it at ff_hot, holds the trip longer on the bench's 20 us fall.
}
dict set causes detector_boost_rest {
The same miss stands in signoff/pending for the corners of CI. The bench reads boost at 390 us, where it is
still fading from the pulse at power-up with the 2 pF C1. In the regulator boost rests low before the step.
}
dict set causes dip_recovery {
The bandgap's mirror needs about 1.45 V, so in a dip to 1.2 V the reference is held on its soft-start
capacitor. At tt and ss_cold the output then recovers within a few us. At ff_hot boost fades after the dip
and the boost pair drags the Rc-Cc junction below vamp, so the output stays high until Rc recharges it. The
behaviour is stated in the README and listed in signoff/pending.
}
dict set causes dip_lowest {
With 1.2 V across the regulator and its gate at ground, the pass device carries only 0.15 to 0.27 mA, so the
output falls at 1 mA whatever the loop does. At 10 uA the row is met.
}
dict set causes divider_flatness {
The same miss stands in signoff/pending for the corners of CI. The 5.7 pF Cff makes the divider a phase-advance network
above a few kHz, and the loop margins are met with it.
}

if {[llength $argv] < 2} {
    usage
}
set command [lindex $argv 0]
set folders [lrange $argv 1 end]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the configuration and the results
puts "crossings_doc: reading benches/crossings.toml"
lassign [read_config benches/crossings.toml] corners rows
if {[llength $rows] == 0} {
    fail "benches/crossings.toml has no rows"
}
set by_name [dict create]
foreach row $rows {
    dict set by_name [dict get $row name] $row
}
set values [dict create]
set trim_runs {}
foreach folder $folders {
    puts "crossings_doc: reading $folder"
    set values [read_values $folder $values]
    lappend trim_runs {*}[read_trim_runs $folder $corners]
}

# Judge every row at every condition it asks for
set results {}
set failures {}
set unrun {}
set counts [dict create met 0 missed 0 stretch 0 unrun 0]
foreach row $rows {
    set name [dict get $row name]
    foreach where [conditions $row $corners] {
        if {[dict exists $values $name $where]} {
            lassign [dict get $values $name $where] value unit netlist
            set status [judge $row $value]
            lappend results [list $name $where [number $value] $unit [limit_text $row] $status]
            if {$status eq "missed"} {
                lappend failures [list $name $where [number $value] $unit [limit_text $row]]
                dict incr counts missed
            } elseif {[string match *stretch* $status]} {
                dict incr counts stretch
            } else {
                dict incr counts met
            }
        } else {
            lappend results [list $name $where "" "" [limit_text $row] "not run"]
            lappend unrun [list $name $where]
            dict incr counts unrun
        }
    }
}
# Sum up each row over its conditions
set summary {}
foreach row $rows {
    set name [dict get $row name]
    set worst ""
    set tally [dict create met 0 missed 0 unrun 0]
    foreach result $results {
        lassign $result result_name where value unit limit status
        if {$result_name ne $name} {
            continue
        }
        if {$status eq "not run"} {
            dict incr tally unrun
            continue
        }
        if {[string match met* $status]} {
            dict incr tally met
        } else {
            dict incr tally missed
        }
        if {$worst eq "" || [margin $row $value] < [margin $row [lindex $worst 0]]} {
            set worst [list $value $unit $where]
        }
    }
    lassign $worst value unit where
    lappend summary [list $name [limit_text $row] [string trim "$value $unit"] $where [dict get $tally met] [dict get $tally missed] [dict get $tally unrun]]
}

puts "crossings_doc: [dict get $counts met] met, [dict get $counts missed] missed,\
    [dict get $counts stretch] stretch, [dict get $counts unrun] not run"

# Write the page
set page {}
lappend page "Crossing runs"
lappend page "============="
lappend page ""
lappend page ".. This page is generated by scripts/crossings_doc.tcl, which make crossings runs after the runs."
lappend page "   Edit the script, not this page."
lappend page ""
lappend page [string trim $introduction]
lappend page ""
lappend page "Conditions"
lappend page "----------"
lappend page ""
lappend page [string trim $conditions_text]
lappend page ""
set table {}
foreach corner $corners {
    set passives "typical"
    if {[dict exists $corner res]} {
        set passives "res [dict get $corner res], cap [dict get $corner cap]"
    }
    lappend table [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives]
}
lappend page [grid_table {Corner Process Supply Temperature Passives} $table]
lappend page "Benches and budget"
lappend page "------------------"
lappend page ""
lappend page [string trim $budget_text]
lappend page ""
lappend page [grid_table {Bench Corners Runs "Time a run"} $budget_table]
lappend page [string trim $budget_after]
lappend page ""
lappend page "Results"
lappend page "-------"
lappend page ""
lappend page "The figures below were made by \`\`$command\`\`. All are on the schematic, with the wire-load estimates that the undrawn blocks in ip/ held at that commit."
lappend page "Of the [llength $results] figures that the rows ask for, [dict get $counts met] are met and [dict get $counts missed] missed,\
    [dict get $counts stretch] belong to stretch rows, and [dict get $counts unrun] have no value."
lappend page ""
lappend page [grid_table {Row Limit Worst Where Met Missed "Not run"} $summary]
if {[llength $trim_runs] > 0} {
    lappend page "The trim runs printed the figures below: the output before the edge and at the end, the change, the time"
    lappend page "into 4 mV of the end value, the excursion past it, and the fall rate (mV, us and mV/ms). A code raised"
    lappend page "at 0.2 ms meets an output that is still rising, so its change is that of the start-up."
    lappend page ""
    lappend page [grid_table {Condition Before After Change Settle Excursion Fall} $trim_runs]
}
lappend page "Every figure, by row and condition:"
lappend page ""
lappend page [simple_table {Row Condition Value Unit Status} [lmap result $results {lreplace $result 4 4}]]
lappend page "Failures"
lappend page "--------"
lappend page ""
if {[llength $failures] == 0} {
    lappend page "No row is missed."
    lappend page ""
} else {
    lappend page "Each missed row is listed with its figure and, where the printed node voltages tell, its likely cause."
    lappend page "The circuit was not changed for these runs."
    lappend page ""
    set missed_rows {}
    foreach failure $failures {
        lassign $failure name where value unit limit
        dict lappend missed_rows $name "$where ([string trim "$value $unit"])"
    }
    dict for {name list} $missed_rows {
        set row [dict get $by_name $name]
        set about [dict get $row figure]
        if {[dict exists $row about]} {
            set about [dict get $row about]
        }
        lappend page "$name"
        set text "$about, [limit_text $row]. Missed at [join $list {, }]."
        if {[dict exists $causes $name]} {
            append text " [string trim [dict get $causes $name]]"
        } else {
            append text " The cause is not analysed yet."
        }
        regsub -all {\s+} $text " " text
        lappend page "  [join [wrap $text 110] "\n  "]"
        lappend page ""
    }
}
lappend page "What was not run"
lappend page "----------------"
lappend page ""
lappend page [string trim $unrun_text]
if {[llength $unrun] > 0} {
    lappend page ""
    lappend page "These figures of benches/crossings.toml have no value in the results read here:"
    lappend page ""
    foreach item $unrun {
        lappend page "- [lindex $item 0] at [lindex $item 1]"
    }
}
lappend page ""

set file [open doc/crossings.rst w]
puts -nonewline $file [join $page \n]
close $file
puts "crossings_doc: wrote doc/crossings.rst"
