# biquad_hi layout

set kit sky130::sky130_fd_pr__

# make one device cell with the kit's draw procedure
proc device {name type params} {
    global kit
    load $name -silent
    box values 0 0 0 0
    set values [dict merge [${kit}${type}_defaults] $params]
    ${kit}${type}_draw [${kit}${type}_check $values]
}

puts "making device cells"
device pfet_unit pfet_01v8 {w 6.6 l 0.22 nf 1 guard 0 topc 1 botc 0}
device nfet_unit nfet_01v8_lvt {w 0.5 l 2 nf 1 guard 0 topc 1 botc 0}

# take the MIM unit sides that the fit wrote into the schematic
set source [open design/biquad_hi.sp]
set schematic [read $source]
close $source
foreach instance {XD1 XD2} {
    if {![regexp -line "^$instance .*side=(\\S+)" $schematic -> found]} {
        error "design/biquad_hi.sp: no side= on $instance"
    }
    set side_of($instance) $found
}
set shunt_side 9.85
foreach side [list $side_of(XD1) $shunt_side $side_of(XD2)] {
    device mim_[string map {. _} $side] cap_mim_m3_1 [list w $side l $side]
}

load biquad_hi -silent
snap internal

# paint and place in um; the left half mirrors x
set mirror 1
proc area {x1 y1 x2 y2} {
    global mirror
    set xa [expr {round($x1 * $mirror * 200)}]
    set xb [expr {round($x2 * $mirror * 200)}]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    box values $xa [expr {round($y1 * 200)}] $xb [expr {round($y2 * 200)}]
}
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}
# via with pads on both metals, 0.1 um past the cut area
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
proc via {layer x y size} {
    global via_metals
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.1}]
    foreach metal [dict get $via_metals $layer] {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc place {cell name x y} {
    global mirror
    set at [expr {round($x * $mirror * 200)}]
    box values $at [expr {round($y * 200)}] $at [expr {round($y * 200)}]
    getcell $cell child 0 0
    identify $name
    if {$mirror < 0} {sideways}
}

# vertical strap from y1 to a track at y2, with its via there
proc strap {layer x y1 y2 width via size} {
    set half [expr {$width / 2.0}]
    set edge [expr {$y2 > $y1 ? $y2 + $size / 2.0 : $y2 - $size / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $edge
    via $via $x $y2 $size
}

# place the transistor rows and their channel tracks
set pitch 3.0
set pfet_pitch 1.1
set first 11.0
set nfet_y 0.0
set pfet_y 15.0
set track_y [dict create y1 2.6 y2 4.1 z 5.6 in 7.1 x2 8.6 out 10.1]

# one well a node that drives pfet bulks, each unit is {name input output fingers}
set groups {
    in {{xd1_xx in in 3}}
    y1 {{xd1_xy y1 y1 3} {xo12 y1 x2 13} {xob y1 z 6} {xow1 y1 out 4}}
    x2 {{xd2_xx x2 x2 3}}
    y2 {{xd2_xy y2 y2 3} {xoc y2 z 7} {xow2 y2 out 2}}
    z {{xz z z 4} {xzo z in 8}}
}

# common-centroid MIM array, rows from the bottom; c1 of D1, c2 of D2, cx the X1 shunt, d dummy
set mim_rows {
    {cx d c2 cx}
    {c2 c1 c1 d}
    {d c1 c1 c2}
    {cx c2 d cx}
}
set mim_cell [dict create c1 mim_[string map {. _} $side_of(XD1)] c2 mim_[string map {. _} $side_of(XD2)] \
    cx mim_[string map {. _} $shunt_side] d mim_[string map {. _} $shunt_side]]
set mim_top {c1 y1 c2 y2 cx in d vss}
set mim_bottom {c1 in c2 x2 cx vss d vss}
set mim_x 8.75
set mim_base 21.0
set mim_pitch 19.0
set mim_row_y {7.6 32.4 49.6 74.4}
set mim_channel_y {17.0 59.0}
set mim_track {x2 0 in 1.5 y1 3 vss 4.5 y2 6}
set riser_x {x2 1.5 in 3.5 y1 5.5 vss 7.5 y2 9.5}

proc half {sign suffix} {
    puts "drawing half $suffix"
    global mirror pitch pfet_pitch first nfet_y pfet_y track_y groups
    global mim_rows mim_cell mim_top mim_bottom mim_x mim_base mim_pitch mim_row_y mim_channel_y
    global mim_track riser_x
    set mirror $sign

    # pfet wells, each with its taps, fingers at the dense pitch
    set x $first
    foreach {node units} $groups {
        set tap [expr {$x + 0.6}]
        rect nsubdiff [expr {$tap - 0.25}] [expr {$pfet_y - 3.3}] [expr {$tap + 0.25}] [expr {$pfet_y + 3.0}]
        rect nsubdiffcont [expr {$tap - 0.085}] [expr {$pfet_y - 3.1}] [expr {$tap + 0.085}] [expr {$pfet_y + 2.8}]
        rect locali [expr {$tap - 0.17}] [expr {$pfet_y - 3.3}] [expr {$tap + 0.17}] [expr {$pfet_y + 4.6}]
        rect viali [expr {$tap - 0.085}] [expr {$pfet_y - 3.1}] [expr {$tap + 0.085}] [expr {$pfet_y + 2.8}]
        rect metal1 [expr {$tap - 0.2}] [expr {$pfet_y - 3.3}] [expr {$tap + 0.2}] [expr {$pfet_y + 3.0}]
        strap metal1 $tap [expr {$pfet_y - 3.3}] [dict get $track_y $node] 0.4 via1 0.26
        set c [expr {$x + 1.6}]
        set left [expr {[::tcl::mathop::+ {*}[lmap unit $units {lindex $unit 3}]] - 1}]
        set shared 0
        foreach unit $units {
            lassign $unit name input output fingers
            for {set finger 0} {$finger < $fingers} {incr finger} {
                place pfet_unit ${name}_p${finger}_$suffix $c $pfet_y

                # odd fingers are faced drain to drain and source to source with their neighbours, so that no
                # drain lies beside a VL source; facing sources share one via
                set face [expr {$finger % 2 == 0 ? 1 : -1}]
                set drop [expr {$pfet_y - 3.48}]
                if {$face > 0 && !$shared} {
                    via via1 [expr {$c - 0.255}] [expr {$pfet_y - 0.3}] 0.26
                }
                set shared 0
                if {$face < 0} {
                    rect metal1 [expr {$c - $pfet_pitch + 0.14}] [expr {$drop - 0.3}] [expr {$c - 0.14}] $drop
                    strap metal1 [expr {$c - $pfet_pitch / 2.0}] [expr {$drop - 0.3}] [dict get $track_y $output] 0.23 via1 0.26
                    if {$left > 0} {
                        rect metal1 [expr {$c + 0.14}] [expr {$pfet_y - 0.53}] [expr {$c + $pfet_pitch - 0.14}] [expr {$pfet_y - 0.07}]
                        via via1 [expr {$c + $pfet_pitch / 2.0}] [expr {$pfet_y - 0.3}] 0.26
                        set shared 1
                    } else {
                        via via1 [expr {$c + 0.255}] [expr {$pfet_y - 0.3}] 0.26
                    }
                } elseif {$finger == $fingers - 1} {
                    strap metal1 [expr {$c + 0.255}] $drop [dict get $track_y $output] 0.23 via1 0.26
                }
                incr left -1
                set c [expr {$c + $pfet_pitch}]
            }
        }

        # tap strip above the gate bar keeps every pfet within reach of a tap
        set well_end [expr {$c - $pfet_pitch + 0.7}]
        rect nsubdiff $tap [expr {$pfet_y + 4.1}] [expr {$well_end - 0.3}] [expr {$pfet_y + 4.6}]
        rect nsubdiffcont [expr {$tap + 0.2}] [expr {$pfet_y + 4.265}] [expr {$well_end - 0.5}] [expr {$pfet_y + 4.435}]
        rect locali $tap [expr {$pfet_y + 4.1}] [expr {$well_end - 0.3}] [expr {$pfet_y + 4.6}]
        rect nwell $x [expr {$pfet_y - 3.8}] $well_end [expr {$pfet_y + 4.9}]
        set x [expr {$well_end + 1.4}]
    }
    set pfet_end $x

    # nfet row; gate and drain rise on metal3 so that they cross the pfet drains
    set c [expr {$first + $pitch / 2.0}]
    foreach {node units} $groups {
        foreach unit $units {
            lassign $unit name input output fingers
            for {set finger 0} {$finger < $fingers} {incr finger} {
                place nfet_unit ${name}_n${finger}_$suffix $c $nfet_y
                rect metal1 [expr {$c - 1.26}] -1.6 [expr {$c - 1.03}] [expr {$nfet_y - 0.405}]
                via via1 [expr {$c - 0.485}] [expr {$nfet_y + 0.37}] 0.26
                strap metal3 [expr {$c - 0.485}] [expr {$nfet_y + 0.37}] [dict get $track_y $input] 0.3 via2 0.28
                via via2 [expr {$c - 0.485}] [expr {$nfet_y + 0.37}] 0.28
                rect metal1 [expr {$c + 1.03}] [expr {$nfet_y - 0.405}] [expr {$c + 1.53}] [expr {$nfet_y + 0.095}]
                via via1 [expr {$c + 1.3}] [expr {$nfet_y - 0.155}] 0.26
                strap metal3 [expr {$c + 1.3}] [expr {$nfet_y - 0.155}] [dict get $track_y $output] 0.3 via2 0.28
                via via2 [expr {$c + 1.3}] [expr {$nfet_y - 0.155}] 0.28
                set c [expr {$c + $pitch}]
            }
        }
    }
    set end [expr {max($pfet_end, $c - $pitch / 2.0)}]

    # channel tracks
    dict for {node y} $track_y {
        rect metal2 1.3 [expr {$y - 0.2}] [expr {$end + 0.8}] [expr {$y + 0.2}]
    }

    # MIM units with their plates strapped to the channel tracks
    set array_end [expr {$mim_x + 4 * $mim_pitch}]
    foreach y $mim_channel_y {
        dict for {node track} $mim_track {
            set ty [expr {$mim_base + $y + $track}]
            rect metal2 1.3 [expr {$ty - 0.2}] $array_end [expr {$ty + 0.2}]
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        set cy [expr {$mim_base + [lindex $mim_row_y $row]}]
        set channel [expr {$mim_base + [lindex $mim_channel_y [expr {$row / 2}]]}]
        set offset [expr {$row % 2 == 0 ? 0.0 : 1.2}]
        for {set column 0} {$column < 4} {incr column} {
            set cap [lindex $mim_rows $row $column]
            set cx [expr {$mim_x + ($column + 0.5) * $mim_pitch}]
            place [dict get $mim_cell $cap] c${row}${column}_$suffix $cx $cy
            set top [expr {$channel + [dict get $mim_track [dict get $mim_top $cap]]}]
            set bottom [expr {$channel + [dict get $mim_track [dict get $mim_bottom $cap]]}]
            strap metal4 [expr {$cx - 3.0 + $offset}] $cy $top 0.4 via3 0.32
            via via2 [expr {$cx - 3.0 + $offset}] $top 0.28
            strap metal3 [expr {$cx + 0.6 + $offset}] $cy $bottom 0.4 via2 0.28
        }
    }

    # risers from the MIM channels down to the transistor channel, VSS to the ring
    dict for {node rx} $riser_x {
        set high [expr {$mim_base + [lindex $mim_channel_y 1] + [dict get $mim_track $node]}]
        set low [expr {$node eq "vss" ? -1.85 : [dict get $track_y $node]}]
        strap metal3 $rx $high $low 0.4 via2 0.28
        foreach y $mim_channel_y {
            via via2 $rx [expr {$mim_base + $y + [dict get $mim_track $node]}] 0.28
        }
    }
    via via1 [dict get $riser_x vss] -1.85 0.26
    return $end
}

set end [half 1 p]
half -1 n
set mirror 1

# draw the shared rails: VGP gate bar, VL bus, substrate ring
set ring [expr {$end + 2.0}]
rect metal1 -$end [expr {$pfet_y + 3.325}] $end [expr {$pfet_y + 3.8}]
rect metal2 -$end [expr {$pfet_y - 0.7}] $end [expr {$pfet_y + 0.1}]
foreach {x1 y1 x2 y2} [list -$ring -2.1 $ring -1.6 -$ring 1.0 $ring 1.5 \
        -$ring -2.1 [expr {0.5 - $ring}] 1.5 [expr {$ring - 0.5}] -2.1 $ring 1.5] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {0.3 - $ring}] -1.935 [expr {$ring - 0.3}] -1.765 \
        [expr {0.3 - $ring}] 1.165 [expr {$ring - 0.3}] 1.335 \
        [expr {0.165 - $ring}] -1.5 [expr {0.335 - $ring}] 0.9 \
        [expr {$ring - 0.335}] -1.5 [expr {$ring - 0.165}] 0.9] {
    rect psubdiffcont $x1 $y1 $x2 $y2
}
rect viali [expr {0.3 - $ring}] -1.935 [expr {$ring - 0.3}] -1.765
rect metal1 -$ring -2.1 $ring -1.6

# label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vl metal2 -1 [expr {$pfet_y - 0.7}] 1 [expr {$pfet_y + 0.1}]
pin vss metal1 -1 -2.1 1 -1.6
pin vgp metal1 -1 [expr {$pfet_y + 3.325}] 1 [expr {$pfet_y + 3.8}]
foreach {name sign node} {inp 1 in inn -1 in outp 1 out outn -1 out} {
    set mirror $sign
    set y [dict get $track_y $node]
    pin $name metal2 [expr {$end - 2}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
}
set mirror 1

# check and write the GDS
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "  [llength $boxes] x $rule"
}
file mkdir build/gds
gds write build/gds/biquad_hi.gds
puts "wrote build/gds/biquad_hi.gds"
quit -noprompt
