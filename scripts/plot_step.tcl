#!/usr/bin/env tclsh
# Step plot

# usage: tclsh scripts/plot_step.tcl RUN_FOLDER OUT.png
lassign $argv run out
if {$out eq ""} {
    puts stderr "usage: plot_step.tcl RUN_FOLDER OUT.png (RUN_FOLDER holds the waveforms of a step bench run)"
    exit 2
}
set detector [file normalize $run/step_detector.dat]
set plain [file normalize $run/step_plain.dat]
foreach data [list $detector $plain] {
    if {![file exists $data] || [file size $data] == 0} {
        puts stderr "plot: $data is missing or empty"
        exit 1
    }
}

# plot the output with and without the detector, and boost, around the step and the release
puts "plot: writing $out from $run"
set script "set terminal pngcairo size 800,500 font ',10'
set output '[file normalize $out]'
set multiplot layout 2,1
set xrange \[1.9:3.7\]
set grid
set ylabel 'vout (V)'
unset xlabel
set key bottom right
plot '$detector' using (\$1*1e3):2 with lines lw 1.5 title 'with the detector', \\
     '$plain' using (\$1*1e3):2 with lines lw 1.5 dt 2 title 'boost and rise held low'
set ylabel 'boost (V)'
set xlabel 'time (ms)'
plot '$detector' using (\$1*1e3):4 with lines lw 1.5 notitle
unset multiplot"
exec gnuplot << $script
