#!/usr/bin/env tclsh
# Step plot

# usage: tclsh scripts/plot_step.tcl RUN_FOLDER OUT.png
lassign $argv run out
if {$out eq "" || ![file exists $run/run.sp]} {
    puts stderr "usage: plot_step.tcl RUN_FOLDER OUT.png (RUN_FOLDER holds the run.sp of a step bench)"
    exit 2
}
set run [file normalize $run]
set out [file normalize $out]
set work [file normalize build/plot_step]
file delete -force $work
file mkdir $work

# copy the deck and ask it for the waveforms
puts "plot: rerunning $run/run.sp"
set file [open $run/run.sp]
set deck [read $file]
close $file
set data $work/step.dat
set deck [string map [list ".endc" "wrdata $data v(vout) v(xdut.boost)\n.endc"] $deck]
set file [open $work/run.sp w]
puts -nonewline $file $deck
close $file
file copy $run/cells.spice $work/cells.spice
set init [file normalize [file join $run .. .. .. spice]]
set env(SPICE_USERINIT_DIR) $init
if {[catch {exec ngspice -b $work/run.sp >& $work/run.log}] && ![file exists $data]} {
    puts stderr "plot: ngspice failed, see $work/run.log"
    exit 1
}

# plot output and boost around the step and the release
puts "plot: writing $out"
set script "set terminal pngcairo size 800,500 font ',10'
set output '$out'
set multiplot layout 2,1
set xrange \[1.9:3.7\]
set grid
set ylabel 'vout (V)'
unset xlabel
plot '$data' using (\$1*1e3):2 with lines lw 1.5 notitle
set ylabel 'boost (V)'
set xlabel 'time (ms)'
plot '$data' using (\$1*1e3):4 with lines lw 1.5 notitle
unset multiplot"
exec gnuplot << $script
