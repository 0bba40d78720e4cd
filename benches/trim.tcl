#!/usr/bin/env tclsh
# Trim search and trimmed output

set target 1.2

# read the kit's temperature coefficients of res_xhigh_po, which ngspice drops
proc resistor_coefficients {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set start [string first "sky130_fd_pr__res_xhigh_po r0" $text]
    if {$start < 0 || ![regexp {\.model resbody r tc1 = \{([^\}]+)\} tc2 = (\S+) tnom = (\S+)} \
            [string range $text $start end] -> tc1 tc2 tnom]} {
        error "no res_xhigh_po body coefficients in $path"
    }
    return [list $tc1 $tc2 $tnom]
}

source [file join [file dirname [file normalize [info script]]] ngspice_values.tcl]

# choose the code whose tap gives the output nearest the target; the loop holds vfb whatever tap is chosen
proc choose_code {values target} {
    set vfb [value $values vfb]
    set vout [value $values vout]
    set best ""
    for {set tap 0} {$tap < 16} {incr tap} {
        set predicted [expr {$vfb * $vout / [value $values tap$tap]}]
        set miss [expr {abs($predicted - $target)}]
        if {$best eq "" || $miss < $bestmiss} {
            set best $tap
            set bestmiss $miss
        }
    }
    return [expr {$best - 8}]
}

# error: the worst output error over the points, in percent; drift: the box over 70 C, in ppm/C
proc figure {mode outputs target} {
    if {[llength $outputs] == 0} {
        error "no outputs to judge"
    }
    if {$mode eq "error"} {
        set worst 0
        foreach vout $outputs {
            set worst [expr {max($worst, abs($vout - $target) / $target * 100)}]
        }
        return $worst
    }
    set span [expr {[tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs]}]
    return [expr {$span / $target / 70.0 * 1e6}]
}

# deck of the code search at 27 C: settle with the nominal tap, then print vfb, vout and every tap
proc search_deck {title circuit setup} {
    return "* $title
$circuit
.control
${setup}option temp = 27
tran 1u 2.2m 0 2u uic
let last = length(time) - 1
let vfb = v(xdut.vfb)\[last\]
let vout = v(vout)\[last\]
echo \"vfb = \$&vfb\"
echo \"vout = \$&vout\"
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tapv = v(xdut.xloop.xdiv.tap\$tap)\[last\]
  echo \"tap\$tap = \$&tapv\"
end
.endc
.end"
}

proc run_ngspice {work name text} {
    set file [open $work/$name.sp w]
    puts $file $text
    close $file
    catch {exec ngspice -b $work/$name.sp >& $work/$name.log}
    set file [open $work/$name.log]
    set log [read $file]
    close $file
    return [read_values $log]
}

proc main {mode} {
    global env target
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set work $env(SIGNOFF_DIR)
    lassign [resistor_coefficients $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_resistors.spice] tc1 tc2 tnom
    if {$mode eq "error"} {
        set points [list [list $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) 10e-6] [list $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) 1e-3]]
    } else {
        set points {{0 1.8 100e-6} {27 1.8 100e-6} {70 1.8 100e-6}}
    }

    # circuit shared by every session, so a mismatch sample draws the same values each time
    # Every run starts from zero with uic, because the operating point at zero supply diverged in the poly
    # resistors of a few mismatch samples.
    set circuit "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/ip/ldo.spice
.include $root/benches/board.spice

.param vsupply=1.8 iout=100e-6 trimcode=0 valid=0 tdelta=0 usetc=0
.param tc1x={$tc1} tc2x=$tc2
.param rscale={usetc ? 1 + tc1x*tdelta + tc2x*tdelta*tdelta : 1}

vsup sup 0 pwl(0 0 10u {vsupply})
rsup sup vin 0.5
xdut vin 0 vout trim0 trim1 trim2 trim3 trim_valid ldo rscale={rscale}
xtrim vin 0 trim0 trim1 trim2 trim3 trim_valid board_trim code={trimcode} valid={valid}
xcap vout 0 board_cap
iload vout 0 pwl(0 0 10u {iout})
"
    set worst 0
    foreach usetc {0 1} {
        set model [expr {$usetc ? "tc" : "plain"}]

        # search at 27 C, 1.8 V and 100 uA with the nominal tap
        puts "trim: search with the $model resistor model"
        set search [run_ngspice $work search_$model [search_deck "Trim search, $model resistors" $circuit \
            "alterparam tdelta = [expr {27 - $tnom}]\nalterparam usetc = $usetc\nreset\n"]]
        set code [choose_code $search $target]
        puts "code_$model = $code"
        puts "untrimmed_${model}_mv = [format %.2f [expr {[value $search vout] * 1e3}]]"

        # hold the code and run each point from a supply ramp
        set lines {}
        set index 0
        foreach point $points {
            lassign $point temp vdd load
            lappend lines "alterparam vsupply = $vdd" "alterparam iout = $load" "alterparam tdelta = [expr {$temp - $tnom}]" \
                "reset" "option temp = $temp" "tran 1u 2.2m 0 2u uic" "meas tran vpoint avg v(vout) from=2m to=2.2m" \
                "echo \"point$index = \$&vpoint\""
            incr index
        }
        puts "trim: [llength $points] points with code $code"
        set held [run_ngspice $work held_$model "* Trimmed output, $model resistors
$circuit
.control
alterparam trimcode = $code
alterparam valid = 1
alterparam usetc = $usetc
[join $lines \n]
.endc
.end"]
        set outputs {}
        for {set index 0} {$index < [llength $points]} {incr index} {
            lappend outputs [value $held point$index]
        }
        set result [figure $mode $outputs $target]
        puts "[expr {$mode eq "error" ? "error_${model}_pct" : "drift_${model}_ppm_per_c"}] = [format %.4g $result]"
        set worst [expr {max($worst, $result)}]
    }
    puts "[expr {$mode eq "error" ? "error_pct" : "ppm_per_c"}] = [format %.4g $worst]"
}

if {[info exists argv0] && [file tail $argv0] eq "trim.tcl"} {
    set mode [lindex $argv 0]
    if {$mode ni {error drift}} {
        puts stderr "usage: trim.tcl error|drift"
        exit 2
    }
    if {[catch {main $mode} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
