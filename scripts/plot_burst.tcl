#!/usr/bin/env tclsh
# Burst plot

# usage: tclsh scripts/plot_burst.tcl RUN_FOLDER OUT.png
lassign $argv run out
if {$out eq ""} {
    puts stderr "usage: plot_burst.tcl RUN_FOLDER OUT.png (RUN_FOLDER holds run.dat of a burst bench run)"
    exit 2
}
set data [file normalize $run/run.dat]
if {![file exists $data] || [file size $data] == 0} {
    puts stderr "plot: $data is missing or empty"
    exit 1
}

# plot the output against the 2 % window through both bursts, and the load current
puts "plot: writing $out from $run"
set script "set terminal pngcairo size 800,500 font ',10'
set output '[file normalize $out]'
set multiplot layout 2,1
set xrange \[2.5:10.5\]
set grid
set ylabel 'vout (mV)'
unset xlabel
set yrange \[1170:1230\]
set key top left
plot '$data' using (\$1*1e3):(\$2*1e3) with lines lw 1.5 title 'trimmed output', \\
     1224 with lines dt 2 lc rgb 'gray40' title '1200 mV +- 2 %', 1176 with lines dt 2 lc rgb 'gray40' notitle
set ylabel 'load (mA)'
set xlabel 'time (ms)'
set autoscale y
plot '$data' using (\$1*1e3):(\$4*1e3) with lines lw 1.5 notitle
unset multiplot"
exec gnuplot << $script
