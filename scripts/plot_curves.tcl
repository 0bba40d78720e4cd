#!/usr/bin/env tclsh
# Datasheet curves

proc usage {} {
    puts stderr "usage: plot_curves.tcl psrr RUN OUT.png | startup RUN OUT.png | loop LIGHT_RUN HEAVY_RUN OUT.png"
    exit 2
}

# refuse a missing or empty waveform file
proc data {path} {
    set path [file normalize $path]
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "plot: $path is missing or empty"
        exit 1
    }
    return $path
}

proc gnuplot {out body} {
    puts "plot: writing $out"
    exec gnuplot << "set terminal pngcairo size 800,500 font ',10'
set output '[file normalize $out]'
set grid
$body"
}

set mode [lindex $argv 0]
switch -- $mode {
    psrr {
        lassign [lrange $argv 1 end] run out
        if {$out eq ""} usage
        set file [data $run/psrr.dat]
        gnuplot $out "set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'supply rejection (dB)'
set title 'Supply rejection at 1 mA'
plot '$file' using 1:2 with lines lw 1.5 notitle"
    }
    startup {
        lassign [lrange $argv 1 end] run out
        if {$out eq ""} usage
        set file [data $run/startup.dat]
        gnuplot $out "set xlabel 'time (ms)'
set ylabel 'voltage (V)'
set title 'Start-up from a 10 us supply ramp, 10 uA'
set key bottom right
plot '$file' using (\$1*1e3):4 with lines lw 1.5 title 'vin', \\
     '$file' using (\$1*1e3):2 with lines lw 1.5 title 'vout', \\
     '$file' using (\$1*1e3):6 with lines lw 1.5 title 'vref', \\
     '$file' using (\$1*1e3):8 with lines lw 1 dt 2 title 'ready'"
    }
    loop {
        lassign [lrange $argv 1 end] light heavy out
        if {$out eq ""} usage
        set light [data $light/loop.dat]
        set heavy [data $heavy/loop.dat]
        gnuplot $out "set multiplot layout 2,1
set logscale x
unset xlabel
set ylabel 'loop gain (dB)'
set title 'Regulation loop, boost low'
plot '$light' using 1:2 with lines lw 1.5 title '10 uA', \\
     '$heavy' using 1:2 with lines lw 1.5 title '1 mA'
unset title
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot '$light' using 1:4 with lines lw 1.5 title '10 uA', \\
     '$heavy' using 1:4 with lines lw 1.5 title '1 mA'
unset multiplot"
    }
    default usage
}
