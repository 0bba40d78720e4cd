# Regulator core layout

# Each device is one line: instance, kit generator, total W, L, fingers, row, then the drain, gate, source and
# body nets (top and bottom plate for a capacitor). A device split into units (xm1a, xm1b) is merged back by
# the LVS match, which adds the widths of parallel devices of equal length. A dummy has every terminal on vss
# (vin for PMOS), and the LVS match drops it as a shorted device. Rows are packed left to right in the order
# given, and the space column is the gap before the device in um.
set devices {
    {xm1     nfet_01v8_lvt  8   0.5  2  0  1.0  vin      vamp     vgate    vgate}
    {xm2     nfet_01v8      8   4    8  0  1.0  vgate    vbn      vss      vss}

    {xm5     nfet_01v8      6   4    6  1  1.0  amp_tail vbn      vss      vss}
    {xm11    nfet_01v8      1   20   1  1  1.0  amp_tailx boost   amp_tails vss}
    {xm22    nfet_01v8      1   20   1  1  1.0  amp_tails boost   amp_tailb vss}
    {xm30    nfet_01v8      1   20   1  1  1.0  amp_tailx rise    amp_tailr vss}
    {xm31    nfet_01v8      1   20   1  1  1.0  amp_tailr rise    amp_tailb vss}
    {xm32    nfet_01v8      1   4    1  1  1.0  amp_bt   amp_bt   vss      vss}
    {xm33    nfet_01v8      1   4    1  1  1.0  amp_tail amp_bt   vss      vss}

    {xdum7   nfet_01v8_lvt  5   0.5  1  2  1.0  vss      vss      vss      vss}
    {xm6a    nfet_01v8_lvt  5   0.5  1  2  1.0  amp_d6   vfb      amp_tailx vss}
    {xm7a    nfet_01v8_lvt  5   0.5  1  2  1.0  junc     vref     amp_tailx vss}
    {xm7b    nfet_01v8_lvt  5   0.5  1  2  1.0  junc     vref     amp_tailx vss}
    {xm6b    nfet_01v8_lvt  5   0.5  1  2  1.0  amp_d6   vfb      amp_tailx vss}
    {xdum8   nfet_01v8_lvt  5   0.5  1  2  1.0  vss      vss      vss      vss}
    {xm12    nfet_01v8      1   0.5  1  2  1.0  amp_tailb ready   vss      vss}
    {xm13    nfet_01v8_lvt  2   1    1  2  1.0  amp_d13  vamp     amp_tail2 vss}
    {xm14    nfet_01v8_lvt  2   1    1  2  1.0  junc     junc     amp_tail2 vss}
    {xm17    nfet_01v8      0.42 8   1  2  1.0  amp_tail2 amp_readyb vss   vss}
    {xm21    nfet_01v8      0.42 0.5 1  2  1.0  amp_readyb ready  vss      vss}

    {xdum1   nfet_01v8_lvt  5   10   1  3  1.0  vss      vss      vss      vss}
    {xm1a    nfet_01v8_lvt  5   10   1  3  1.0  amp_d1   vfb      amp_tail vss}
    {xm2a    nfet_01v8_lvt  5   10   1  3  1.0  vamp     vref     amp_tail vss}
    {xdum2   nfet_01v8_lvt  5   10   1  3  1.0  vss      vss      vss      vss}

    {xdum3   nfet_01v8_lvt  5   10   1  4  1.0  vss      vss      vss      vss}
    {xm2b    nfet_01v8_lvt  5   10   1  4  1.0  vamp     vref     amp_tail vss}
    {xm1b    nfet_01v8_lvt  5   10   1  4  1.0  amp_d1   vfb      amp_tail vss}
    {xdum4   nfet_01v8_lvt  5   10   1  4  1.0  vss      vss      vss      vss}

    {xdum5   pfet_01v8      4   8    1  5  1.0  vin      vin      vin      vin}
    {xm3a    pfet_01v8      4   8    1  5  1.0  amp_d1   amp_d1   vin      vin}
    {xm4a    pfet_01v8      4   8    1  5  1.0  vamp     amp_d1   vin      vin}
    {xm4b    pfet_01v8      4   8    1  5  1.0  vamp     amp_d1   vin      vin}
    {xm3b    pfet_01v8      4   8    1  5  1.0  amp_d1   amp_d1   vin      vin}
    {xdum6   pfet_01v8      4   8    1  5  1.0  vin      vin      vin      vin}

    {xm8     pfet_01v8      2   1    1  6  1.0  amp_d6   amp_d6   vin      vin}
    {xm9     pfet_01v8      2   1    1  6  1.0  junc     amp_d6   vin      vin}
    {xm28    pfet_01v8      4   1    1  6  1.0  amp_pg   amp_pg   vin      vin}
    {xm29    pfet_01v8      1   10   1  6  1.0  amp_bt   amp_pg   vin      vin}
    {xm15    pfet_01v8_lvt  4   1    1  6  1.0  amp_d13  amp_d13  amp_head vin}
    {xm16    pfet_01v8_lvt  4   1    1  6  1.0  junc     amp_d13  amp_head vin}
    {xm18    pfet_01v8      4   0.5  1  6  1.0  amp_head ready    vin      vin}
    {xm19    pfet_01v8      0.42 0.5 1  6  1.0  amp_d13  amp_readyb amp_head vin}
    {xm20    pfet_01v8      0.42 0.5 1  6  1.0  amp_readyb ready  vin      vin}

    {xmp11   pfet_01v8      1   4    1  7  1.0  det_s1   vbp      vin      vin}
    {xmp12   pfet_01v8      1   4    1  7  1.0  det_s2   vbp      det_s1   vin}
    {xmp13   pfet_01v8      1   4    1  7  1.0  det_s3   vbp      det_s2   vin}
    {xmp14   pfet_01v8      1   4    1  7  1.0  det_c    vbp      det_s3   vin}
    {xmn1    nfet_01v8_lvt  1   1    1  7  2.0  det_c    vbn      det_b    vss}
    {xmd     nfet_01v8      2   0.5  2  7  1.0  det_b    det_c    det_c    vss}
    {xmn2    nfet_01v8      1   1    1  7  1.0  det_b    det_c    vss      vss}
    {xmn6    nfet_01v8      1   1    1  7  1.0  det_f6   det_c    vss      vss}
    {xmn3    nfet_01v8      2   1    2  7  1.0  vss      det_c    det_d    vss}
    {xmn6c   nfet_01v8_lvt  1   1    1  7  1.0  det_f    vbn      det_f6   vss}
    {xmn4    nfet_01v8_lvt  0.42 0.5 1  7  1.0  det_e    det_d    vss      vss}
    {xmp34   pfet_01v8      1   4    1  7  2.0  det_d    vbp      det_t3   vin}
    {xmp33   pfet_01v8      1   4    1  7  1.0  det_t3   vbp      det_t2   vin}
    {xmp32   pfet_01v8      1   4    1  7  1.0  det_t2   vbp      det_t1   vin}
    {xmp31   pfet_01v8      1   4    1  7  1.0  det_t1   vbp      vin      vin}
    {xmp4    pfet_01v8      1   4    1  7  1.0  det_e    vbp      vin      vin}
    {xmp5    pfet_01v8      1   0.5  1  7  1.0  boost    det_e    vin      vin}
    {xmn5    nfet_01v8      1   4    1  7  2.0  boost    vbn      vss      vss}

    {xm23    nfet_01v8_lvt  1   8    1  8  1.0  amp_pg   boost    amp_lb   vss}
    {xm24    nfet_01v8_lvt  1   8    1  8  1.0  amp_lb   boost    vss      vss}
    {xm25    nfet_01v8_lvt  1   20   1  8  1.0  amp_pg   rise     amp_lr1  vss}
    {xm26    nfet_01v8_lvt  1   20   1  8  1.0  amp_lr1  rise     amp_lr2  vss}
    {xm27    nfet_01v8      1   0.5  1  8  1.0  amp_lr2  ready    vss      vss}

    {xmp61   pfet_01v8      1   4    1  9  1.0  det_f1   vbp      vin      vin}
    {xmp62   pfet_01v8      1   4    1  9  1.0  det_f2   vbp      det_f1   vin}
    {xmp63   pfet_01v8      1   4    1  9  1.0  det_f3   vbp      det_f2   vin}
    {xmp64   pfet_01v8      1   4    1  9  1.0  det_f    vbp      det_f3   vin}
    {xmp68   pfet_01v8      1   4    1  9  1.0  det_f    vbp      det_g3   vin}
    {xmp67   pfet_01v8      1   4    1  9  1.0  det_g3   vbp      det_g2   vin}
    {xmp66   pfet_01v8      1   4    1  9  1.0  det_g2   vbp      det_g1   vin}
    {xmp65   pfet_01v8      1   4    1  9  1.0  det_g1   vbp      vin      vin}
    {xmp7    pfet_01v8      1   0.5  1  9  1.0  rise     det_f    vin      vin}
    {xmn7    nfet_01v8      1   4    1  9  2.0  rise     vbn      vss      vss}

    {xccap   cap_mim_m3_1   51  51   1  10 1.0  vout     det_b    -        -}
    {xc1     cap_mim_m3_1   31  31   1  10 3.0  boost    vss      -        -}
    {xc2     cap_mim_m3_1   22  22   1  10 3.0  rise     vss      -        -}
}

# Devices in their own p-well over deep n-well, with the n-well ring on vin
set isolated {xm1}

set ports {vin vss vref vfb vbn vbp vamp vgate vout junc ready boost rise}

# Nets with narrow tracks next to their devices
# The detector's inner nodes move on a few nA, so every fF of wiring on them delays boost. For the same
# reason xmd and xmn3 list them as source, which puts them on the middle stripe of the two fingers.
set quiet {det_c det_d det_e det_f}
set output build/layout/ldo_core.gds

# Convert um to the internal grid of 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1]i [grid $y1]i [grid $x2]i [grid $y2]i
    paint $layer
}

proc paint_centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Draw a via1 landing with its metal1 and metal2 pads
proc via1_stack {x y} {
    paint_centred metal1 $x $y 0.26 0.32
    paint_centred via1 $x $y 0.26 0.26
    paint_centred metal2 $x $y 0.32 0.32
}

proc via2_stack {x y} {
    paint_centred metal2 $x $y 0.37 0.37
    paint_centred via2 $x $y 0.28 0.28
    paint_centred metal3 $x $y 0.4 0.4
}

proc via3_stack {x y} {
    paint_centred metal3 $x $y 0.5 0.5
    paint_centred via3 $x $y 0.32 0.32
    paint_centred metal4 $x $y 0.4 0.4
}

# Set up the top cell
file mkdir [file dirname $output]
cellname create ldo_core
load ldo_core
snap internal
puts "ldo_core: generating [llength $devices] devices"

# Generate each device and measure its footprint
set rows {}
foreach line $devices {
    lassign $line name generator width length fingers row space net1 net2 net3 net4
    if {$generator eq "cap_mim_m3_1"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator w $width l $length]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator \
            w [expr {$width / double($fingers)}] l $length nf $fingers \
            viagl 100 viagr 0 viagt 0 viagb 0]
    }
    lassign [cellname list property $cell FIXED_BBOX] left bottom right top
    set left [expr {$left / 200.0}]
    set bottom [expr {$bottom / 200.0}]
    set right [expr {$right / 200.0}]
    set top [expr {$top / 200.0}]
    set margin 0.3
    if {[lsearch $isolated $name] >= 0} {
        set margin 2.2
    } elseif {$generator eq "cap_mim_m3_1"} {
        set margin 2.6
    }
    dict set device $name [dict create cell $cell generator $generator width $width length $length \
        fingers $fingers row $row space $space nets [list $net1 $net2 $net3 $net4] \
        frame [list $left $bottom $right $top] margin $margin]
    dict lappend rows $row $name
}

# Place rows bottom up, each between its source-drain channel and its gate channel
set terminals {}
set channel_y {}
set y 0.0
set right_edge 0.0
foreach row [lsort -integer [dict keys $rows]] {
    set names [dict get $rows $row]

    # Collect the nets of this row's channels
    set down_nets {}
    set up_nets {}
    set half_height 0.0
    foreach name $names {
        set info [dict get $device $name]
        lassign [dict get $info frame] left bottom right top
        set margin [dict get $info margin]
        set half_height [expr {max($half_height, max(-$bottom, $top) + $margin)}]
        lassign [dict get $info nets] drain gate source body
        if {[dict get $info generator] eq "cap_mim_m3_1"} {
            lappend down_nets $drain $gate
        } else {
            lappend down_nets $drain $source $body
            lappend up_nets $gate
        }
    }
    set down_nets [lsort -unique $down_nets]
    set up_nets [lsort -unique $up_nets]

    # Move the quiet nets to the tracks nearest the devices
    foreach net $quiet {
        if {[lsearch $down_nets $net] >= 0} {
            set down_nets [concat [lsearch -all -inline -not $down_nets $net] [list $net]]
        }
        if {[lsearch $up_nets $net] >= 0} {
            set up_nets [concat [list $net] [lsearch -all -inline -not $up_nets $net]]
        }
    }

    # Lay out the source-drain channel
    set index 0
    foreach net $down_nets {
        dict set channel_y $row.down $net [expr {$y + 0.6 + 0.8 * $index}]
        incr index
    }
    set y [expr {$y + 0.8 * [llength $down_nets] + 0.8}]
    set centre [expr {$y + $half_height}]
    set y [expr {$y + 2.0 * $half_height}]
    set index 0
    foreach net $up_nets {
        dict set channel_y $row.up $net [expr {$y + 0.6 + 0.8 * $index}]
        incr index
    }
    set y [expr {$y + 0.8 * [llength $up_nets] + 1.2}]

    # Place the devices and record their terminals
    set x 0.0
    foreach name $names {
        set info [dict get $device $name]
        lassign [dict get $info frame] left bottom right top
        set margin [dict get $info margin]
        set x [expr {$x + [dict get $info space] + $margin - $left}]
        box values [grid $x]i [grid $centre]i [grid $x]i [grid $centre]i
        getcell [dict get $info cell] child 0 0
        identify $name
        lassign [dict get $info nets] drain gate source body
        set width [dict get $info width]
        set length [dict get $info length]
        set fingers [dict get $info fingers]

        if {[dict get $info generator] eq "cap_mim_m3_1"} {
            # Bring the bottom plate down on metal3 at its right-hand via column
            set plate_bottom [expr {$centre + $bottom}]
            set tab_x [expr {$x + $right + 0.09}]
            paint_box metal3 [expr {$tab_x - 0.2}] [expr {$plate_bottom - 1.6}] [expr {$tab_x + 0.2}] $plate_bottom
            lappend terminals [list $gate $tab_x [expr {$plate_bottom - 1.4}] $row.down metal3]

            # Bring the top plate down on metal4, with its via stack 1.34 um clear of the capacitor (capm.11)
            set top_x [expr {$x + ($left + $right) / 2.0}]
            paint_box metal4 [expr {$top_x - 0.3}] [expr {$plate_bottom - 1.9}] [expr {$top_x + 0.3}] [expr {$plate_bottom + 1.0}]
            via3_stack $top_x [expr {$plate_bottom - 1.6}]
            lappend terminals [list $drain $top_x [expr {$plate_bottom - 1.6}] $row.down metal3]
        } else {
            set pitch [expr {$length + 0.29}]
            set finger_width [expr {$width / double($fingers)}]
            if {[string match pfet* [dict get $info generator]]} {
                set gate_y [expr {$centre + $finger_width / 2.0 + 0.32}]
            } else {
                set gate_y [expr {$centre + $finger_width / 2.0 + 0.275}]
            }

            # Drains on even stripes, sources on odd ones, gates above every finger
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set stripe_x [expr {$x + ($stripe - $fingers / 2.0) * $pitch}]
                set net [expr {$stripe % 2 == 0 ? $drain : $source}]
                lappend terminals [list $net $stripe_x $centre $row.down metal1]
            }
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set finger_x [expr {$x + ($finger - ($fingers - 1) / 2.0) * $pitch}]
                lappend terminals [list $gate $finger_x $gate_y $row.up metal1]
            }

            # Tie the guard ring on its left side
            lappend terminals [list $body [expr {$x + $left}] $centre $row.down metal1]

            # Surround isolated devices with deep n-well and tie its ring to vin
            if {[lsearch $isolated $name] >= 0} {
                set well_left [expr {$x + $left - 1.6}]
                box values [grid $well_left]i [grid [expr {$centre + $bottom - 1.6}]]i \
                    [grid [expr {$x + $right + 1.6}]]i [grid [expr {$centre + $top + 1.6}]]i
                sky130::deep_nwell_draw
                set tie_x [expr {$well_left - 0.03}]
                paint_centred mcon $tie_x $centre 0.17 0.17
                lappend terminals [list vin $tie_x $centre $row.down metal1]
            }
        }
        dict set device $name left_edge [expr {$x + $left - $margin}]
        dict set device $name right_edge [expr {$x + $right + $margin}]
        set x [expr {$x + $right + $margin}]
    }
    set right_edge [expr {max($right_edge, $x)}]

    # Join the n-wells of each run of PMOS devices
    set run_left {}
    foreach name [concat $names {{}}] {
        set pmos [expr {$name ne {} && [string match pfet* [dict get $device $name generator]]}]
        if {$pmos && $run_left eq {}} {
            set run_left [expr {[dict get $device $name left_edge] + 0.1}]
        } elseif {!$pmos && $run_left ne {}} {
            paint_box nwell $run_left [expr {$centre - $half_height}] $run_right [expr {$centre + $half_height}]
            set run_left {}
        }
        if {$pmos} {
            set run_right [expr {[dict get $device $name right_edge] - 0.1}]
        }
    }
}
puts "ldo_core: placed [dict size $rows] rows, [format %.1f $right_edge] um wide"

# Give every net found in more than one channel a metal4 trunk just right of its last terminal
# The capacitor row is the top row, so no trunk crosses a capacitor's metal4.
set spans {}
set last_x {}
foreach terminal $terminals {
    lassign $terminal net x
    if {![dict exists $last_x $net] || $x > [dict get $last_x $net]} {
        dict set last_x $net $x
    }
}
dict for {channel nets} $channel_y {
    dict for {net track} $nets {
        dict lappend spans $net $track
    }
}
set trunk_x {}
set trunks {}
foreach net [lsort [dict keys $spans]] {
    set tracks [lsort -real [dict get $spans $net]]
    if {[llength $tracks] < 2} {
        continue
    }
    set low [expr {[lindex $tracks 0] - 0.5}]
    set high [expr {[lindex $tracks end] + 0.5}]
    set x [dict get $last_x $net]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach other $trunks {
            lassign $other other_x other_low other_high
            if {abs($x - $other_x) < 1.0 && $low < $other_high && $high > $other_low} {
                set x [expr {$x + 1.0}]
                set clear 0
            }
        }
    }
    dict set trunk_x $net $x
    lappend trunks [list $x $low $high]
}

# Drop every terminal to its track on metal2
set reach {}
foreach terminal $terminals {
    lassign $terminal net x y channel layer
    set track [dict get $channel_y $channel $net]
    if {$layer eq "metal1"} {
        via1_stack $x $y
    }
    paint_box metal2 [expr {$x - 0.1}] [expr {min($y, $track)}] [expr {$x + 0.1}] [expr {max($y, $track)}]
    via2_stack $x $track
    if {$layer eq "metal3"} {
        via2_stack $x $y
    }
    dict lappend reach $channel.$net $x
}

# Draw the tracks, each out to its net's trunk
dict for {channel nets} $channel_y {
    dict for {net track} $nets {
        set xs [dict get $reach $channel.$net]
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
            via3_stack [dict get $trunk_x $net] $track
        }
        set xs [lsort -real $xs]
        if {[lindex $xs end] - [lindex $xs 0] < 0.6} {
            lappend xs [expr {[lindex $xs 0] + 0.6}]
        }
        set half_width [expr {[lsearch $quiet $net] >= 0 ? 0.15 : 0.2}]
        paint_box metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$track - $half_width}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$track + $half_width}]
    }
}
dict for {net x} $trunk_x {
    set tracks [lsort -real [dict get $spans $net]]
    set half_width [expr {[lsearch $quiet $net] >= 0 ? 0.15 : 0.2}]
    paint_box metal4 [expr {$x - $half_width}] [expr {[lindex $tracks 0] - 0.2}] \
        [expr {$x + $half_width}] [expr {[lindex $tracks end] + 0.2}]
}

# Label the ports on their trunks, or on their only track
set index 0
foreach net $ports {
    if {![dict exists $spans $net]} {
        error "ldo_core: port $net has no track"
    }
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        set y [lindex [lsort -real [dict get $spans $net]] 0]
        set layer metal4
    } else {
        set y [lindex [dict get $spans $net] 0]
        dict for {channel nets} $channel_y {
            if {[dict exists $nets $net]} {
                set x [lindex [lsort -real [dict get $reach $channel.$net]] 0]
            }
        }
        set layer metal3
    }
    box values [grid [expr {$x - 0.1}]]i [grid [expr {$y - 0.1}]]i [grid [expr {$x + 0.1}]]i [grid [expr {$y + 0.1}]]i
    label $net c $layer
    port make [incr index]
}

# Check and write
select top cell
drc catchup
drc check
puts "ldo_core: Magic DRC count [drc list count total]"
box values 0 0 0 0
gds write $output
puts "ldo_core: wrote $output"
quit -noprompt
