set out build/layout/stack.gds
if {[info exists env(STACK_GDS)]} {set out $env(STACK_GDS)}
snap internal
drc off

# LEGS
# device, finger W, fingers per unit, base mult, resistor L from the switch outwards, far end, source, body
array set leg {
    nrz_up_p  {pfet 4   4  18 {1.89} txn_p vdd vdd}
    nrz_up_n  {pfet 4   4  18 {1.89} txn_n vdd vdd}
    nrz_dn_p  {nfet 6   8  18 {2.39} txn_p vm vm}
    nrz_dn_n  {nfet 6   8  18 {2.39} txn_n vm vm}
    hsd_up_p  {nfet 5   4  16 {1.74} txp_p vm txp_p}
    hsd_up_n  {nfet 5   4  16 {1.74} txp_n vm txp_n}
    hsd_dn_p  {nfet 3   4  18 {2.33} txp_p vss vss}
    hsd_dn_n  {nfet 3   4  18 {2.33} txp_n vss vss}
    lsd_src_p {nfet 4.5 2  17 {1.99} txp_p vr1 vr1}
    lsd_src_n {nfet 4.5 2  17 {1.99} txp_n vr1 vr1}
    lsd_snk_p {nfet 4   2  18 {2.24} txp_p vr2 vss}
    lsd_snk_n {nfet 4   2  18 {2.24} txp_n vr2 vss}
    s1_src    {nfet 4.5 1  17 {2.16 1.99} s1_mid vr1 vr1}
    s1_snk    {nfet 4   1  18 {2.42 2.24} s1_mid vr2 vss}
    s2        {nfet 3   1  18 {2.69 2.33 2.33 2.33} vm vss vss}
}

# FLOORPLAN
# Bands from the bottom up, with the trunk of buses at the star. Each band holds blocks side by side, a block
# holds the legs that share one switch row and its well, and a star inside a block splits it around the
# trunk. STACK_BANDS draws a few bands alone, for checking one block.
set bands {
    {{nrz_dn_p *}}
    {{nrz_up_p} * {nrz_up_n}}
    {{nrz_dn_n *}}
    {{hsd_dn_p *}}
    {{hsd_up_p} * {lsd_src_p}}
    {{hsd_up_n} * {lsd_src_n}}
    {{lsd_snk_p} * {lsd_snk_n}}
    {{s1_src} * {s1_snk}}
    {{s2} *}
    {{hsd_dn_n *}}
}
if {[info exists env(STACK_BANDS)]} {set bands $env(STACK_BANDS)}
# buses in the trunk from left to right, each pin on the side of its blocks
set globals {txp_p txn_p vdd vm txp_n vr1 vss vr2 s1_mid txn_n}

# Gate contacts on one side need a finger pitch of 0.54 um. The generator's own 0.48 um pitch
# alternates them top and bottom, which would leave the drains no way out.
set pitch 0.54
set res_pitch 1.48
set column 1.6      ;# met4 columns of the well ties
set column_pitch 2.0
set strap_pitch 5.0 ;# met4 straps from rails to feeders, 1.9 um or more, 12 mA
set strap_space 0.6

# Widths for 6 mA on every output and rail path, from the kit's average current limits at Tj = 90 C
# (met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, met5 10.17 mA/um, and per cut mcon 0.36, via 0.29,
# via2 and via3 0.48, via4 2.49 mA)
set rail 2.2        ;# source and pin rails on met2 and met3, 21 mA, strapped every 5 um
set drain_rail 0.8  ;# half a segment on met2, 2.2 mA for the 1.7 mA of half the base
set stub 0.9        ;# drain stubs on met2 and met4, 2.5 mA, 4 cuts of via2 or via3 (1.9 mA) at each end
set track 1.0       ;# drain channel on met3, 6.8 mA for the 3.3 mA of the base
set track_pitch 1.4
set gate_track 0.4  ;# gate on met2, whose charge reverses at every edge, so no average limit applies
set feeder 10.0     ;# met5 feeders of pins, 10 um or more, 101 mA
set ring_feeder 1.6 ;# met5 feeders of well ties, which carry no current
set bus 2.0         ;# met4 buses in the trunk, 13 mA, fed at every band

# SHAPES
set ox 0
set oy 0

proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc place_box {x1 y1 x2 y2} {
    global ox oy
    box values [grid [expr {$ox + $x1}]]um [grid [expr {$oy + $y1}]]um \
        [grid [expr {$ox + $x2}]]um [grid [expr {$oy + $y2}]]um
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# ports numbered in the schematic's order
set ports {vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n}
foreach name {nrz_up_p nrz_dn_p nrz_up_n nrz_dn_n hsd_up_p hsd_dn_p lsd_src_p lsd_snk_p
              hsd_up_n hsd_dn_n lsd_src_n lsd_snk_n s1_src s1_snk s2} {
    for {set k 0} {$k < 5} {incr k} {lappend ports ${name}_g$k}
}

proc port_label {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# a via stack from met2 up to met4 over one rectangle
proc stack_m2_m4 {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Tap ring 0.42 um wide with a closed contact loop. Met1 covers only the left and right sides, so that the
# drain and gate straps cross the top and bottom on met1.
proc tap_ring {diff contact x1 y1 x2 y2} {
    set w 0.42
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
    }
    set i [expr {($w - 0.17) / 2}]
    set u1 [expr {$x1 + $i}]; set v1 [expr {$y1 + $i}]
    set u2 [expr {$x2 - $i}]; set v2 [expr {$y2 - $i}]
    foreach {a b c d} [list $u1 $v1 $u2 [expr {$v1 + 0.17}] $u1 [expr {$v2 - 0.17}] $u2 $v2 \
                           $u1 $v1 [expr {$u1 + 0.17}] $v2 [expr {$u2 - 0.17}] $v1 $u2 $v2] {
        rect $contact $a $b $c $d
    }
    foreach u [list $u1 [expr {$u2 - 0.17}]] {
        rect m1 [expr {$u - 0.09}] [expr {$v1 + 0.2}] [expr {$u + 0.26}] [expr {$v2 - 0.2}]
        rect mcon $u [expr {$v1 + 0.3}] [expr {$u + 0.17}] [expr {$v2 - 0.3}]
    }
    return [list [expr {$u1 + 0.085}] [expr {$u2 - 0.085}]]
}

# DEVICES
# Each distinct device is one cell drawn by the kit's generator. Its top edge is the gate poly end on an nfet,
# and the generator's n-well, 0.31 um over the diffusion, on a pfet.
proc fet_cell {type w nf} {
    global fet_top
    set name [string map {. p} "${type}_w${w}_nf${nf}"]
    if {[info exists fet_top($name)]} {return $name}
    set generator sky130_fd_pr__${type}_01v8
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l 0.15 nf $nf guard 0 topc 0 botc 1 min_allc 0 min_effl 0.245]]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $params
    select top cell
    set fet_top($name) [expr {[lindex [box values] 3] / 200.0 - ($type eq "pfet" ? 0.31 : 0.13)}]
    popstack
    return $name
}

proc res_cell {l} {
    global res_made
    set name [string map {. p} "res_high_po_w1_l$l"]
    if {[info exists res_made($name)]} {return $name}
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 1.0 l $l nx 1 m 1 guard 0 vias 1]]
    cellname create $name
    pushstack $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    popstack
    set res_made($name) 1
    return $name
}

proc place_cell {name x y} {
    global ox oy
    place_box 0 0 0 0
    getcell $name child 0 0 parent [grid [expr {$ox + $x}]]um [grid [expr {$oy + $y}]]um
}

# Segments 4, 3, 2 and the base split in halves around segment 1, so that every segment's centroid is the row's.
proc centroid {counts} {
    set left {}
    set right {}
    foreach k {4 3 2 0} {
        set n [lindex $counts $k]
        set a [expr {$n / 2}]
        if {$a > 0} {lappend left [list $k $a]}
        if {$n - $a > 0} {set right [linsert $right 0 [list $k [expr {$n - $a}]]]}
    }
    return [concat $left [list [list 1 [lindex $counts 1]]] $right]
}

# BLOCK
# Gate tracks at the bottom, the switch row in its ring and well, the drain rails just over the fingers, the
# source rail, the drain channel, the resistor row and the pin rail. Returns width, height, the met4 columns to
# the feeders, the place of the gap and the spans of each group of fingers and resistors.
proc block {legs {gap 0}} {
    global leg pitch res_pitch column column_pitch rail drain_rail stub track track_pitch gate_track \
        strap_pitch strap_space
    set legs [lsearch -all -inline -not -exact $legs "*"]
    set type [lindex $leg([lindex $legs 0]) 0]
    set pin [lindex $leg([lindex $legs 0]) 5]
    set body [lindex $leg([lindex $legs 0]) 7]
    set rail_net [lindex $leg([lindex $legs 0]) 6]
    set wmax 0
    foreach name $legs {
        if {[lindex $leg($name) 6] ne $rail_net} {error "block $legs has more than one source rail"}
        set wmax [expr {max($wmax, [lindex $leg($name) 1])}]
    }
    if {$type eq "pfet"} {
        set well nwell
        set gate_pad 0.32
        set tap {nsd nsc}
    } elseif {$body eq "vss"} {
        set well sub
        set gate_pad 0.275
        set tap {psd psc}
    } else {
        set well dnw
        set gate_pad 0.275
        set tap {psd psc}
    }
    set outside [dict get {sub 0 nwell 0.18 dnw 2.2} $well]
    set ntracks [expr {5 * [llength $legs]}]

    # rows
    set yb [expr {0.4 + $ntracks * 0.8 + 0.3 + 1.1 + $outside}]
    # The drain rails sit just over the fingers, so the drain straps stay short, and the source straps pass under
    # them on met1 to the source rail.
    set yd [expr {$yb + $wmax + 0.25}]
    set ys [expr {$yd + $drain_rail + 0.5}]
    set yc [expr {$ys + $rail + 0.5}]
    set yr [expr {$yc + ($ntracks - 1) * $track_pitch + $track + 1.2}]

    # finger groups and resistor columns, with a dummy at each end
    set fingers {}
    set columns {}
    set first_source [lindex $leg([lindex $legs 0]) 6]
    set last_source [lindex $leg([lindex $legs end]) 6]
    lappend fingers [list dummy 0 2 $first_source [lindex $leg([lindex $legs 0]) 1]]
    lappend columns [list dummy 0 1 [lindex $leg([lindex $legs 0]) 4]]
    foreach name $legs {
        lassign $leg($name) device w unit base lengths far source
        set counts [list $base 1 2 4 8]
        set units {}
        foreach m $counts {lappend units [expr {$m * $unit}]}
        foreach g [centroid $units] {lappend fingers [list $name {*}$g $source $w]}
        foreach g [centroid $counts] {lappend columns [list $name {*}$g $lengths]}
    }
    lappend fingers [list dummy 0 2 $last_source [lindex $leg([lindex $legs end]) 1]]
    lappend columns [list dummy 0 1 [lindex $leg([lindex $legs end]) 4]]

    # a split block leaves a gap after segment 1 for the buses
    set gap_slots [expr {int(ceil($gap / $pitch))}]
    if {$gap > 0} {
        set i [expr {[lsearch -index 1 [lrange $fingers 1 end] 1] + 2}]
        set fingers [linsert $fingers $i [list gap 0 $gap_slots {} 0]]
        set columns [linsert $columns $i [list gap 0 0 {}]]
    }

    # Each resistor group stands over its finger group, pushed apart where it is the wider, so that the
    # drain channel carries almost no current.
    set slot 0
    set centres {}
    foreach g $fingers {
        lappend centres [expr {($slot + [lindex $g 2] / 2.0) * $pitch}]
        incr slot [expr {[lindex $g 2] + 2}]
    }
    set row_width [expr {($slot - 2) * $pitch}]
    set res_x {}
    set last -1e9
    set drift 0
    foreach g $columns centre $centres {
        set n [lindex $g 2]
        if {[lindex $g 0] eq "gap"} {
            set half [expr {$gap_slots * $pitch / 2}]
            if {$last > $centre - $half - 1.0} {error "resistors of $legs reach into the gap"}
            set last [expr {$centre + $half + 1.0 - $res_pitch}]
            lappend res_x {}
            continue
        }
        set x [expr {max($centre - ($n - 1) * $res_pitch / 2, $last + $res_pitch)}]
        set drift [expr {$drift + $x + ($n - 1) * $res_pitch / 2 - $centre}]
        set xs {}
        for {set i 0} {$i < $n} {incr i} {lappend xs [expr {$x + $i * $res_pitch}]}
        lappend res_x $xs
        set last [lindex $xs end]
    }
    set drift [expr {$gap > 0 ? 0 : $drift / [llength $columns]}]
    set margin [expr {1.0 + 0.82 + $outside + 0.5}]
    set left [expr {min(-$margin, [lindex $res_x 0 0] - $drift - 1.0)}]
    set x_row [expr {-$left}]
    set shifted {}
    foreach xs $res_x {
        set row {}
        foreach x $xs {lappend row [expr {$x - $drift - $left}]}
        lappend shifted $row
    }
    set res_x $shifted
    set res_left [expr {[lindex $res_x 0 0] - 0.45}]
    set res_right [expr {[lindex $res_x end end] + 0.45}]

    # switch row
    set slot 0
    set gate_stubs {}
    set drain_stubs {}
    set gap_x -1
    set finger_x {}
    set source_x {}
    foreach g $fingers {
        lassign $g name k nf source w
        set x0 [expr {$x_row + $slot * $pitch}]
        if {$name eq "gap"} {
            lappend finger_x {}
            set gap_x $x0
            incr slot [expr {$nf + 2}]
            continue
        }
        set cell [fet_cell $type $w $nf]
        place_cell $cell [expr {$x0 + $nf * $pitch / 2}] \
            [expr {$yb - ($::fet_top($cell) - $w)}]
        set top [expr {$yb + $w}]
        set gy [expr {$yb - $gate_pad}]
        set xg0 [expr {$x0 + $pitch / 2}]
        set xg1 [expr {$x0 + ($nf - 0.5) * $pitch}]
        rect m1 [expr {$xg0 - 0.145}] [expr {$gy - 0.115}] [expr {$xg1 + 0.145}] [expr {$gy + 0.115}]
        set rail_y $ys
        lappend finger_x [list $x0 [expr {$x0 + $nf * $pitch}] $top $rail_y]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            if {$name eq "dummy" || $i % 2 == 0} {
                rect m1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] [expr {$rail_y + $rail}]
                lappend source_x $x
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] [expr {$yd + $drain_rail}]
                rect via1 [expr {$x - 0.13}] [expr {$yd + 0.1}] [expr {$x + 0.13}] [expr {$yd + $drain_rail - 0.1}]
            }
        }
        if {$name eq "dummy"} {
            # gate tied to its own source, so the dummy is off
            rect m1 [expr {$x0 - 0.115}] [expr {$gy - 0.115}] $xg0 [expr {$yb + 0.1}]
        } else {
            set t [expr {[lsearch $legs $name] * 5 + $k}]
            set xd0 [expr {$x0 + $pitch}]
            set xd1 [expr {$x0 + (2 * (($nf + 1) / 2) - 1) * $pitch}]
            rect m2 [expr {$xd0 - 0.13}] $yd [expr {$xd1 + 0.13}] [expr {$yd + $drain_rail}]
            set xm [expr {$x0 + (2 * (($nf + 1) / 4) + 1) * $pitch}]
            if {$xm > $xd1} {set xm $xd1}
            lappend drain_stubs [list $t $xm]
            set xgm [expr {$x0 + (($nf - 1) / 2 + 0.5) * $pitch}]
            lappend gate_stubs [list $t $xgm $gy]
        }
        incr slot [expr {$nf + 2}]
    }
    set x_left [expr {$x_row - 0.34}]
    set x_right [expr {$x_row + $row_width + 0.34}]

    # gate stubs on met1 down to the met2 tracks, labelled at the block's left edge
    set gate_end {}
    foreach s $gate_stubs {
        lassign $s t x gy
        set y1 [expr {0.4 + $t * 0.8}]
        rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$gy + 0.115}]
        rect via1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y1 + $gate_track}]
        if {![dict exists $gate_end $t] || [dict get $gate_end $t] < $x} {dict set gate_end $t $x}
    }
    foreach name $legs {
        for {set k 0} {$k < 5} {incr k} {
            set t [expr {[lsearch $legs $name] * 5 + $k}]
            set y1 [expr {0.4 + $t * 0.8}]
            set y2 [expr {$y1 + $gate_track}]
            rect m2 0 $y1 [expr {[dict get $gate_end $t] + 0.15}] $y2
            port_label ${name}_g$k m2 0 $y1 0.4 $y2
        }
    }

    # drain stubs on met2 up to the met3 tracks
    foreach s $drain_stubs {
        lassign $s t x
        set y1 [expr {$yc + $t * $track_pitch}]
        set h [expr {$stub / 2}]
        rect m2 [expr {$x - $h}] $yd [expr {$x + $h}] [expr {$y1 + $track}]
        rect m3 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$y1 + $track}]
        rect via2 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y1 + $track - 0.1}]
    }

    # ring and wells
    set rx1 [expr {$x_left - 0.82}]
    set rx2 [expr {$x_right + 0.82}]
    set ry1 [expr {$yb - 1.1}]
    set ry2 [expr {$yb + $wmax + 0.82}]
    set ring_sides [tap_ring {*}$tap $rx1 $ry1 $rx2 $ry2]
    set ring_nets [list [expr {$type eq "pfet" ? "vdd" : $body}]]
    set ring_y [list [expr {$yb - 0.3}]]
    if {$well eq "nwell"} {
        rect nwell [expr {$rx1 - 0.18}] [expr {$ry1 - 0.18}] [expr {$rx2 + 0.18}] [expr {$ry2 + 0.18}]
    } elseif {$well eq "dnw"} {
        rect pwell [expr {$rx1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$ry2 + 0.4}]
        set n1 0.4
        set n2 2.2
        foreach {a b c d} [list [expr {$rx1 - $n2}] [expr {$ry1 - $n2}] [expr {$rx2 + $n2}] [expr {$ry1 - $n1}] \
                               [expr {$rx1 - $n2}] [expr {$ry2 + $n1}] [expr {$rx2 + $n2}] [expr {$ry2 + $n2}] \
                               [expr {$rx1 - $n2}] [expr {$ry1 - $n2}] [expr {$rx1 - $n1}] [expr {$ry2 + $n2}] \
                               [expr {$rx2 + $n1}] [expr {$ry1 - $n2}] [expr {$rx2 + $n2}] [expr {$ry2 + $n2}]] {
            rect nwell $a $b $c $d
        }
        set ring_sides [concat $ring_sides \
            [tap_ring nsd nsc [expr {$rx1 - 1.0}] [expr {$ry1 - 1.0}] [expr {$rx2 + 1.0}] [expr {$ry2 + 1.0}]]]
        rect dnwell [expr {$rx1 - 1.6}] [expr {$ry1 - 1.6}] [expr {$rx2 + 1.6}] [expr {$ry2 + 1.6}]
        lappend ring_nets vdd
        lappend ring_y [expr {$yb + $wmax - 0.6}]
    }

    # resistor columns, switch end at the bottom
    set res_stubs {}
    set ytop 0
    foreach g $columns xs $res_x {
        lassign $g name k n lengths
        foreach x $xs {
            set y $yr
            set previous {}
            foreach l $lengths {
                set h [expr {$l + 4.16}]
                place_cell [res_cell $l] $x [expr {$y + $h / 2}]
                if {$previous ne ""} {
                    rect m1 [expr {$x - 0.45}] [expr {$previous - 2.135}] [expr {$x + 0.45}] [expr {$y + 2.135}]
                }
                set y [expr {$y + $h}]
                set previous $y
                set y [expr {$y + 0.6}]
            }
            set ytop $previous
            # a dummy column is shorted and hangs on the pin rail, so that no node floats
            if {$name eq "dummy"} {
                rect m1 [expr {$x - 0.45}] [expr {$yr + 0.03}] [expr {$x + 0.45}] [expr {$ytop - 0.03}]
            } else {
                rect via1 [expr {$x - 0.3}] [expr {$yr + 0.43}] [expr {$x + 0.3}] [expr {$yr + 1.73}]
            }
            rect via1 [expr {$x - 0.3}] [expr {$ytop - 1.73}] [expr {$x + 0.3}] [expr {$ytop - 0.43}]
        }
        if {$name ni {dummy gap}} {
            rect m2 [expr {[lindex $xs 0] - 0.45}] [expr {$yr + 0.33}] [expr {[lindex $xs end] + 0.45}] [expr {$yr + 1.83}]
            lappend res_stubs [list [expr {[lsearch $legs $name] * 5 + $k}] [lindex $xs [expr {$n / 2}]]]
        }
    }

    # each group's finger and resistor spans, for the metal estimate
    set groups {}
    foreach g $columns fx $finger_x xs $res_x {
        lassign $g name k n
        if {$name in {dummy gap}} continue
        lassign $fx f1 f2 top rail_y
        lappend groups [list $name $k $n $f1 $f2 [expr {[lindex $xs 0] - 0.45}] [expr {[lindex $xs end] + 0.45}] \
            $top $rail_y]
    }

    # resistor groups down to the drain channel on met4
    foreach s $res_stubs {
        lassign $s t x
        set y1 [expr {$yc + $t * $track_pitch}]
        set h [expr {$stub / 2}]
        rect m2 [expr {$x - $h}] [expr {$yr + 0.33}] [expr {$x + $h}] [expr {$yr + 1.83}]
        rect m3 [expr {$x - $h}] [expr {$yr + 0.33}] [expr {$x + $h}] [expr {$yr + 1.83}]
        rect via2 [expr {$x - 0.4}] [expr {$yr + 0.43}] [expr {$x + 0.4}] [expr {$yr + 1.73}]
        rect via3 [expr {$x - 0.4}] [expr {$yr + 0.43}] [expr {$x + 0.4}] [expr {$yr + 1.73}]
        rect m4 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$yr + 1.83}]
        rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y1 + $track - 0.1}]
    }
    set ends {}
    foreach s [concat $res_stubs $drain_stubs] {
        lassign $s t x
        if {![dict exists $ends $t]} {dict set ends $t [list $x $x]}
        lassign [dict get $ends $t] a b
        dict set ends $t [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    # the drain nets keep the schematic's names, which the testbench probes
    dict for {t span} $ends {
        set y1 [expr {$yc + $t * $track_pitch}]
        set x1 [expr {[lindex $span 0] - $stub / 2}]
        rect m3 $x1 $y1 [expr {[lindex $span 1] + $stub / 2}] [expr {$y1 + $track}]
        place_box $x1 $y1 [expr {$x1 + 0.5}] [expr {$y1 + $track}]
        label [lindex $legs [expr {$t / 5}]]_m[expr {$t % 5}] c m3
    }

    # The source rail is a met1 bar under met3 and the pin rail met2 under met3, each strapped on met4 every 5 um.
    set taps {}
    set strap [expr {$strap_pitch - $strap_space}]
    set n $rail_net
    set y $ys
    set x1 [expr {$x_row - 0.13}]
    set x2 [expr {$x_row + $row_width + 0.13}]
    rect m1 $x1 $y $x2 [expr {$y + $rail}]
    rect m3 $x1 $y $x2 [expr {$y + $rail}]
    # met2 islands join the bar to met3 wherever no drain stub passes
    set last -1e9
    foreach x [lsort -real $source_x] {
        set clear [expr {$x - $last > 1.0}]
        foreach s $drain_stubs {
            if {abs($x - [lindex $s 1]) < 0.9} {set clear 0}
        }
        if {!$clear} continue
        set last $x
        rect m2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + $rail}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 0.1}] [expr {$x + 0.13}] [expr {$y + $rail - 0.1}]
        rect via2 [expr {$x - 0.2}] [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + $rail - 0.1}]
    }
    for {set x [expr {$x1 + 0.5}]} {$x + $strap < $x2} {set x [expr {$x + $strap_pitch}]} {
        if {$gap_x >= 0 && $x + $strap > $gap_x - 0.5 && $x < $gap_x + $gap_slots * $pitch + 0.5} continue
        rect m4 $x $y [expr {$x + $strap}] [expr {$y + $rail}]
        rect via3 $x [expr {$y + 0.1}] [expr {$x + $strap}] [expr {$y + $rail - 0.1}]
        lappend taps [list $n source $x [expr {$x + $strap}] $y [expr {$y + $rail}] [expr {$y + $rail}]]
    }
    set y1 [expr {$ytop - 2.13}]
    set y2 [expr {$ytop + 0.07}]
    rect m2 $res_left $y1 $res_right $y2
    rect m3 $res_left $y1 $res_right $y2
    rect via2 [expr {$res_left + 0.1}] [expr {$y1 + 0.1}] [expr {$res_right - 0.1}] [expr {$y2 - 0.1}]
    set strap [expr {$strap_pitch - $strap_space}]
    for {set x [expr {$res_left + 0.5}]} {$x + $strap < $res_right} {set x [expr {$x + $strap_pitch}]} {
        if {$gap_x >= 0 && $x + $strap > $gap_x - 0.5 && $x < $gap_x + $gap_slots * $pitch + 0.5} continue
        rect m4 $x $y1 [expr {$x + $strap}] $y2
        rect via3 $x [expr {$y1 + 0.1}] [expr {$x + $strap}] [expr {$y2 - 0.1}]
        lappend taps [list $pin pin $x [expr {$x + $strap}] $y1 $y2 [expr {$yr + 2.5}]]
    }

    # well ties on met2 to a met4 column each at the right end
    set x_tap [expr {max($rx2 + $outside, $res_right) + 1.0}]
    set sides [list [lindex $ring_sides 1] [lindex $ring_sides 3]]
    set i 0
    foreach n $ring_nets y $ring_y x [lrange $sides 0 [expr {[llength $ring_nets] - 1}]] {
        set xc [expr {$x_tap + $i * $column_pitch}]
        rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.6}]
        rect m2 [expr {$x - 0.23}] $y [expr {$xc + $column}] [expr {$y + 0.6}]
        stack_m2_m4 $xc $y [expr {$xc + $column}] [expr {$y + 0.6}]
        lappend taps [list $n ring $xc [expr {$xc + $column}] $y [expr {$y + 0.6}] $y]
        incr i
    }
    return [list [expr {$x_tap + $i * $column_pitch + 1.0}] [expr {$ytop + 1.0}] $taps $gap_x $groups]
}

# the feeder that a strap lands on: its own kind on its net, else any other on that net
proc tap_feeder {feeders n role} {
    foreach choice [list $role source pin ring] {
        set i 0
        foreach g $feeders {
            if {[lindex $g 0] eq $n && [lindex $g 1] eq $choice} {return $i}
            incr i
        }
    }
    return -1
}

# each feeder runs from its outermost strap to its bus
proc feeder_spans {taps feeders} {
    global x_bus globals bus
    set spans {}
    foreach g $feeders {
        set xb [expr {$x_bus + [lsearch $globals [lindex $g 0]] * ($bus + 0.4)}]
        lappend spans [list $xb [expr {$xb + $bus}]]
    }
    foreach t $taps {
        lassign $t n role x1 x2
        set i [tap_feeder $feeders $n $role]
        if {$i < 0} continue
        lassign [lindex $spans $i] a b
        lset spans $i [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    }
    set result {}
    foreach s $spans {lappend result [list [expr {[lindex $s 0] - 0.4}] [expr {[lindex $s 1] + 0.4}]]}
    return $result
}

# CELL
# One met4 bus per net runs up a trunk in the middle of the cell. Blocks stand left and right of it, and the
# long legs are split around it. Each band's nets run on met5 feeders to the trunk. Source straps land on
# their feeders under the source rails and pin straps over the pin rails, so that every met4 strap runs clear of
# the drain channel, while the feeders themselves may reach over it.
set trunk [expr {[llength $globals] * ($bus + 0.4) + 2.0}]

# a dry run in a scratch cell gives each block's width and the place of its gap
cellname create scratch
load scratch
set widths {}
foreach band $bands {
    foreach legs $band {
        if {$legs eq "*"} continue
        set split [expr {"*" in $legs}]
        lassign [block $legs [expr {$split ? $trunk : 0}]] w h taps gap_x
        dict set widths $legs [list $w $gap_x]
    }
}
set x_trunk 0
foreach band $bands {
    set left 0
    foreach legs $band {
        if {$legs eq "*"} break
        lassign [dict get $widths $legs] w gap_x
        set left [expr {"*" in $legs ? $gap_x : $left + $w + 2.0}]
    }
    set x_trunk [expr {max($x_trunk, $left)}]
}
cellname create stack
load stack
cellname delete scratch
set x_bus [expr {$x_trunk + 1.0}]

set y 0
set band_list {}
foreach band $bands {
    set top $y
    set taps {}
    set places {}
    set star [lsearch -exact $band "*"]
    if {$star < 0} {
        set x [expr {$x_trunk - [lindex [dict get $widths [lindex $band 0]] 1]}]
        lappend places [lindex $band 0] $x
    } else {
        set x $x_trunk
        foreach legs [lreverse [lrange $band 0 [expr {$star - 1}]]] {
            set x [expr {$x - [lindex [dict get $widths $legs] 0] - 2.0}]
            lappend places $legs $x
        }
        set x [expr {$x_trunk + $trunk}]
        foreach legs [lrange $band [expr {$star + 1}] end] {
            lappend places $legs $x
            set x [expr {$x + [lindex [dict get $widths $legs] 0] + 2.0}]
        }
    }
    foreach {legs x} $places {
        set ox $x
        set oy $y
        set split [expr {"*" in $legs}]
        set names [lsearch -all -inline -not -exact $legs "*"]
        lassign [block $legs [expr {$split ? $trunk : 0}]] w h block_taps gap_x groups
        foreach t $block_taps {
            lassign $t n role x1 x2 y1 y2 limit
            lappend taps [list $n $role [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $y1}] [expr {$y + $y2}] \
                [expr {$y + $limit}]]
        }
        puts "block $names: x [grid $x] to [grid [expr {$x + $w}]], y [grid $y] to [grid [expr {$y + $h}]]"
        foreach g $groups {
            lassign $g name k n f1 f2 r1 r2 finger_top rail_y
            puts "group $name $k: band [expr {[llength $band_list] + 1}], $n units,\
                source [lindex $leg($name) 6] x [grid [expr {$x + $f1}]] to [grid [expr {$x + $f2}]],\
                pin [lindex $leg($name) 5] x [grid [expr {$x + $r1}]] to [grid [expr {$x + $r2}]],\
                fingers up to [grid [expr {$y + $finger_top}]], source rail at [grid [expr {$y + $rail_y}]]"
        }
        set top [expr {max($top, $y + $h)}]
    }

    set sources {}
    set pins {}
    # a source feeder must end under its rail's top, a pin feeder start over its resistors' bottom bars
    foreach t $taps {
        lassign $t n role x1 x2 y1 y2 limit
        if {$role eq "source" && (![dict exists $sources $n] || [dict get $sources $n] > $limit)} {
            dict set sources $n $limit
        }
        if {$role eq "pin" && (![dict exists $pins $n] || [dict get $pins $n] < $limit)} {dict set pins $n $limit}
    }
    set ties {}
    foreach t $taps {
        lassign $t n role
        if {$role eq "ring" && ![dict exists $sources $n] && ![dict exists $pins $n] && $n ni $ties} {
            lappend ties $n
        }
    }
    # Source feeders on either side of the trunk stand side by side, each up to the highest rail's top. Those
    # that overlap share the room under the rails.
    set feeders {}
    set order [lsort -stride 2 -index 1 -real $sources]
    set tentative {}
    foreach {n limit} $order {lappend tentative [list $n source 0 0]}
    set spans [feeder_spans $taps $tentative]
    set apart 1
    foreach a $spans {
        foreach b $spans {
            if {$a ne $b && [lindex $a 0] < [lindex $b 1] + 1.6 && [lindex $b 0] < [lindex $a 1] + 1.6} {set apart 0}
        }
    }
    set fy [expr {$y + 0.5}]
    if {$apart} {
        set top_limit [lindex $order end]
        foreach {n limit} $order {lappend feeders [list $n source $fy $top_limit]}
        set fy [expr {$top_limit + 1.6}]
    } else {
        set width 12.0
        set i 0
        foreach {n limit} $order {
            set width [expr {min($width, ($limit - $y - 0.5 - 1.6 * $i) / ($i + 1))}]
            incr i
        }
        if {$width < 3.0} {error "no room for the source feeders of the band at $y"}
        foreach {n limit} $order {
            lappend feeders [list $n source $fy [expr {$fy + $width}]]
            set fy [expr {$fy + $width + 1.6}]
        }
    }
    foreach n $ties {
        lappend feeders [list $n ring $fy [expr {$fy + $ring_feeder}]]
        set fy [expr {$fy + $ring_feeder + 1.6}]
    }
    set order [lsort -stride 2 -index 1 -real -decreasing $pins]
    set band_top [expr {max($top, $fy + [dict size $pins] * ($feeder + 1.6))}]
    set i 0
    foreach {n limit} $order {
        set band_top [expr {max($band_top, $limit + ($i + 1) * $feeder + $i * 1.6 + 0.5)}]
        incr i
    }
    set i 0
    foreach {n limit} $order {
        set fy [expr {$band_top - 0.5 - ($i + 1) * $feeder - $i * 1.6}]
        lappend feeders [list $n pin $fy [expr {$fy + $feeder}]]
        incr i
    }

    # The free metal5 between the source and pin feeders goes a third to the top source feeders, with the ring
    # feeders moved up over them, and the rest to the narrower pin feeders. A pin feeder grows down to the
    # nearest feeder under its span, so pins on either side of the trunk share the room. Straps still end at
    # their limits.
    set low [expr {$y + 0.5}]
    set high $band_top
    foreach f $feeders {
        lassign $f n role fy1 fy2
        if {$role eq "pin"} {set high [expr {min($high, $fy1)}]} else {set low [expr {max($low, $fy2)}]}
    }
    set grow [expr {max(0, ($high - $low - 1.6) / 3)}]
    set source_top 0
    foreach f $feeders {
        if {[lindex $f 1] eq "source"} {set source_top [expr {max($source_top, [lindex $f 3])}]}
    }
    set i 0
    foreach f $feeders {
        lassign $f n role fy1 fy2
        if {$role eq "ring" || ($role eq "source" && $fy2 == $source_top)} {
            lset feeders $i 3 [expr {$fy2 + $grow}]
            if {$role eq "ring"} {lset feeders $i 2 [expr {$fy1 + $grow}]}
        }
        incr i
    }
    set spans [feeder_spans $taps $feeders]
    set pin_order {}
    set i 0
    foreach f $feeders {
        if {[lindex $f 1] eq "pin"} {lappend pin_order [list $i [lindex $f 2]]}
        incr i
    }
    foreach entry [lsort -index 1 -real -decreasing $pin_order] {
        set i [lindex $entry 0]
        lassign [lindex $feeders $i] n role fy1 fy2
        lassign [lindex $spans $i] x1 x2
        set floor [expr {$y + 0.5}]
        set j 0
        foreach g $feeders s $spans {
            if {$j != $i && [lindex $g 3] <= $fy1 + 1e-6 && [lindex $s 0] < $x2 + 1.6 && $x1 < [lindex $s 1] + 1.6} {
                set floor [expr {max($floor, [lindex $g 3] + 1.6)}]
            }
            incr j
        }
        lset feeders $i 2 $floor
    }
    lappend band_list [list $taps $feeders]
    set y [expr {$band_top + 1.5}]
}

# FEEDERS AND BUSES
set ox 0
set oy 0
set bus_span {}
set band_number 0
foreach b $band_list {
    lassign $b taps feeders
    incr band_number
    foreach t $taps {
        lassign $t n role x1 x2 y1 y2 limit
        set f [lindex $feeders [tap_feeder $feeders $n $role]]
        lassign $f fn frole fy1 fy2
        set a [expr {min($y1, $fy1)}]
        set b [expr {max($y2, $fy2)}]
        if {$role eq "source"} {
            set fy2 [expr {min($fy2, $limit)}]
            set b [expr {max($y2, $fy2)}]
        } elseif {$role eq "pin"} {
            set fy1 [expr {max($fy1, $limit)}]
            set a [expr {min($y1, $fy1)}]
        }
        rect m4 $x1 $a $x2 $b
        # cuts 0.31 um inside the feeder's edges
        set v1 [expr {max($fy1, [lindex $f 2] + 0.12)}]
        set v2 [expr {min($fy2, [lindex $f 3] - 0.12)}]
        rect via4 $x1 $v1 $x2 $v2
        if {$role ne "ring"} {
            puts "strap $n $role: band $band_number, x [grid $x1] to [grid $x2], rail y [grid $y1] to [grid $y2],\
                via4 y [grid $v1] to [grid $v2]"
        }
    }
    foreach f $feeders s [feeder_spans $taps $feeders] {
        lassign $f n role fy1 fy2
        lassign $s x1 x2
        set xb [expr {$x_bus + [lsearch $globals $n] * ($bus + 0.4)}]
        rect m5 $x1 $fy1 $x2 $fy2
        puts "feeder $n $role: band $band_number, x [grid $x1] to [grid $x2], bus at [grid $xb],\
            y [grid $fy1] to [grid $fy2]"
        rect via4 $xb [expr {$fy1 + 0.12}] [expr {$xb + $bus}] [expr {$fy2 - 0.12}]
        # A port on every feeder over its bus, so that the level above feeds each band where it meets the trunk.
        # The bus only joins the bands.
        if {$n ne "s1_mid"} {
            port_label $n m5 $xb $fy1 [expr {$xb + $bus}] $fy2
            puts "port $n: y [grid $fy1] to [grid $fy2]"
        }
        if {![dict exists $bus_span $n]} {dict set bus_span $n [list $fy1 $fy2]}
        lassign [dict get $bus_span $n] a c
        dict set bus_span $n [list [expr {min($a, $fy1)}] [expr {max($c, $fy2)}]]
    }
}

# s1_mid joins the two halves of S1 and is no port
foreach n $globals {
    if {![dict exists $bus_span $n]} continue
    lassign [dict get $bus_span $n] a c
    set xb [expr {$x_bus + [lsearch $globals $n] * ($bus + 0.4)}]
    rect m4 $xb $a [expr {$xb + $bus}] $c
    puts "bus $n: x [grid $xb] to [grid [expr {$xb + $bus}]], y [grid $a] to [grid $c]"
    if {$n eq "s1_mid"} {
        set middle [expr {($a + $c) / 2}]
        place_box $xb [expr {$middle - 0.5}] [expr {$xb + $bus}] [expr {$middle + 0.5}]
        label $n c m4
    }
}

# OUTPUT
select top cell
puts "stack: [box values] (internal units)"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
