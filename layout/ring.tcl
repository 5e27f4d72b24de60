# ----------------------------------------------------------------------------
# ring.tcl    Magic layout of the four-stage ring
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Main and cross-coupled devices share one finger pattern, so the main and
# cross widths of each type are finger counts times one finger width.

set core_l          0.15
set core_pfet_w     1.6     ;# finger width, pfet
set core_nfet_w     0.8     ;# finger width, nfet
set main_fingers    5       ;# main inverter 8 and 4 um
set cross_fingers   2       ;# cross pair 3.2 and 1.6 um

set tail_l          0.3
set header_w        2.0
set header_fingers  40
set footer_w        1.0
set footer_fingers  40

set switch_l        0.15
set switch_fingers  3       ;# 3 um in all
set switch_finger_w 1.0     ;# the kit bins the low-threshold nfet at this width

set bank_units      {1 2 4 8 16}   ;# band0 to band4
set bank_rows       4              ;# unit capacitors a column
set unit_cap        1.35           ;# cap_mim_m3_1 side
set bit_switch_mult {1 1 2 4 8}    ;# bank switch multiplier, band0 to band4
set bit_switch_w    0.42
set bit_switch_l    0.15
set plate_bias_w    0.42
set plate_bias_l    0.15

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set half_gap_x   2.5     ;# p risers and two link departures between the cores
set half_gap_y   1.0     ;# link jogs between the cores
set riser_u      0.0     ;# p riser on the inner edge of the core and the p bank
set link_length  14.2    ;# every link, the longest at its shortest
set strip_pitch  0.6
set strip_height 3.0     ;# five core lines under the n bank
set leg_width    0.7
set leg_pitch    1.3

set globals  {band0 band1 band2 band3 band4 vss vddr vbn vbp}
set stage_sx {1 -1 -1 1}
set stage_sy {1 1 -1 -1}

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
                    [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
    }
}

proc pin {name layer x y} {
    square $layer $x $y 0.3
    label $name c $layer
    port make
}

# contacts with their pads
proc mcon_at {x y} {
    square li $x $y 0.33
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

proc mcon_bare {x y} {
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square m2 $x $y 0.40
    square m3 $x $y 0.70
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square m3 $x $y 0.70
    square m4 $x $y 0.70
    square via3 $x $y 0.32
}

proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    for {set k [lsearch $levels $from]} {$k < [lsearch $levels $to]} {incr k} {
        switch [lindex $levels $k] {
            li { mcon_at $x $y }
            m1 { via1_at $x $y }
            m2 { via2_at $x $y }
            m3 { via3_at $x $y }
        }
    }
}

# poly contact with li and m1 pads, centred on (x, y)
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# Vertical poly fingers on one diffusion, strip k at x0 + k * pitch. gates
# holds a net name a finger; fingers of one name that are neighbours share a
# poly bar and one contact on the side given (top or bottom). With side
# "none" the poly only runs to ystop. Returns the strip x list and the gate
# contact list {net x y}.

proc finger_pitch {l} { return [expr {$l + 0.31}] }

proc mos_row {type x0 y0 w l gates side {ystop ""}} {
    set pitch [finger_pitch $l]
    set count [llength $gates]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $diff [expr {$x0 - 0.15}] $y0 [expr {$x0 + $count * $pitch + 0.15}] [expr {$y0 + $w}]

    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lappend strips $x
        rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    }

    # poly and gate bars
    set top [expr {$y0 + $w}]
    if {$side eq "top"} {
        set bar0 [expr {$top + 0.22}]
        set bar1 [expr {$top + 0.55}]
        set ygate [expr {$top + 0.385}]
    } elseif {$side eq "bottom"} {
        set bar0 [expr {$y0 - 0.55}]
        set bar1 [expr {$y0 - 0.22}]
        set ygate [expr {$y0 - 0.385}]
    }
    set contacts {}
    set k 0
    while {$k < $count} {
        set net [lindex $gates $k]
        set first $k
        while {$k + 1 < $count && [lindex $gates [expr {$k + 1}]] eq $net} { incr k }
        set last $k
        incr k
        set xl [expr {$x0 + $first * $pitch + ($pitch - $l) / 2.0}]
        set xr [expr {$x0 + $last * $pitch + ($pitch + $l) / 2.0}]
        for {set f $first} {$f <= $last} {incr f} {
            set xf [expr {$x0 + $f * $pitch + ($pitch - $l) / 2.0}]
            if {$side eq "top"} {
                rect poly $xf [expr {$y0 - 0.13}] [expr {$xf + $l}] $bar1
            } elseif {$side eq "bottom"} {
                rect poly $xf $bar0 [expr {$xf + $l}] [expr {$top + 0.13}]
            } else {
                rect poly $xf [expr {min($y0 - 0.13, $ystop)}] [expr {$xf + $l}] [expr {max($top + 0.13, $ystop)}]
            }
        }
        if {$side ne "none"} {
            rect poly $xl $bar0 $xr $bar1
            set xc [expr {($xl + $xr) / 2.0}]
            gate_contact $xc $ygate
            lappend contacts [list $net $xc $ygate]
        }
    }
    return [list $strips $contacts]
}

# li from a strip's column to a level outside the diffusion
proc strip_to {x y0 w level} {
    if {$level < $y0} {
        rect li [expr {$x - 0.085}] $level [expr {$x + 0.085}] [expr {$y0 + 0.1}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y0 + $w - 0.1}] [expr {$x + 0.085}] $level
    }
}

proc well_tap {x y} {
    rect nsd [expr {$x - 0.225}] $y [expr {$x + 0.225}] [expr {$y + 0.45}]
    rect nsc [expr {$x - 0.085}] [expr {$y + 0.14}] [expr {$x + 0.085}] [expr {$y + 0.31}]
    mcon_at $x [expr {$y + 0.225}]
    via1_at $x [expr {$y + 0.225}]
}

# ----------------------------------------------------------------------------
# Core cell
# ----------------------------------------------------------------------------
# From the bottom: substrate tap, the switch (its own cell, ring_switch, in
# the same frame), nfets, the gate channel, pfets and their well tap. The p
# half lies left, the n half right, on poly fingers common to both rows.
# Every net that leaves the core is a metal2 line across the whole cell, so
# that a stage on either side of the ring reaches it at the same length.
# in_p and in_n rise to metal3 at their gate contacts.

set core_pitch   [finger_pitch $core_l]
set side_fingers [expr {$main_fingers + $cross_fingers}]

set y_switch  1.2
set y_nfet    [expr {$y_switch + $switch_finger_w + 0.8}]
set y_pfet    [expr {$y_nfet + $core_nfet_w + 2.25}]
set y_gate    [expr {$y_nfet + $core_nfet_w + 0.385}]
set track_p   [expr {$y_gate + 0.565}]
set track_n   [expr {$track_p + 1.3}]     ;# over the pfets, away from the p line
set x_pnode   1.0
set x_phalf   1.9
set x_nhalf   [expr {$x_phalf + $side_fingers * $core_pitch + 0.6}]
set x_nnode   [expr {$x_nhalf + $side_fingers * $core_pitch + 1.05}]
set core_w    [expr {$x_nnode + $x_pnode}]
set core_right [expr {$x_nhalf + $side_fingers * $core_pitch}]
set bot_bar   [list [expr {$y_nfet - 0.5}] [expr {$y_nfet - 0.25}]]
set top_bar   [list [expr {$y_pfet + $core_pfet_w + 0.25}] [expr {$y_pfet + $core_pfet_w + 0.5}]]
set y_ntap    [expr {[lindex $top_bar 1] + 0.3}]
set core_h    [expr {$y_ntap + 0.65}]
set bus_p     [expr {$y_switch + $switch_finger_w - 0.25}]
set bus_n     [expr {$y_switch + 0.25}]

# lines across the core, {net y}
set core_lines [list \
    sub  0.225 \
    sw   [expr {$y_switch - 0.385}] \
    bot  [expr {[lindex $bot_bar 0] + 0.125}] \
    top  [expr {[lindex $top_bar 0] + 0.125}] \
    vddr [expr {$y_ntap + 0.225}]]

proc line_across {y} {
    global core_w
    rect m2 0 [expr {$y - 0.15}] $core_w [expr {$y + 0.15}]
}

# one half of the core: both rows, sources to the bars, drains to the buses
proc core_half {x0 gates mirrored nbus pbus} {
    global y_nfet y_pfet y_gate core_nfet_w core_pfet_w core_l bot_bar top_bar
    lassign [mos_row n $x0 $y_nfet $core_nfet_w $core_l $gates top] strips contacts
    mos_row p $x0 $y_pfet $core_pfet_w $core_l $gates none $y_gate
    set drains {}
    set count [llength $strips]
    set k 0
    foreach x $strips {
        set from_outer [expr {$mirrored ? $count - 1 - $k : $k}]
        if {$from_outer % 2 == 0} {
            strip_to $x $y_nfet $core_nfet_w [lindex $bot_bar 0]
            strip_to $x $y_pfet $core_pfet_w [lindex $top_bar 1]
        } else {
            lappend drains $x
            mcon_bare $x $nbus
            mcon_bare $x $pbus
        }
        incr k
    }
    return [list $strips $contacts $drains]
}

proc draw_core {} {
    global main_fingers cross_fingers core_nfet_w core_pfet_w core_w core_h core_right
    global y_nfet y_pfet track_p track_n x_pnode x_phalf x_nhalf x_nnode bot_bar top_bar
    global y_ntap bus_p bus_n core_lines in_x

    # finger patterns, outer end first
    set pgates [concat [lrepeat $main_fingers in_p] [lrepeat $cross_fingers n]]
    set ngates [concat [lrepeat $cross_fingers p] [lrepeat $main_fingers in_n]]
    set nbus [expr {$y_nfet + $core_nfet_w / 2.0}]
    set pbus [expr {$y_pfet + $core_pfet_w / 2.0}]
    lassign [core_half $x_phalf $pgates 0 $nbus $pbus] pstrips pcontacts pdrains
    lassign [core_half $x_nhalf $ngates 1 $nbus $pbus] nstrips ncontacts ndrains

    # drain buses and node columns, down to the switch's buses
    foreach bus [list $nbus $pbus] {
        wire m1 0.29 [list $x_pnode $bus [lindex $pdrains end] $bus]
        wire m1 0.29 [list [lindex $ndrains 0] $bus $x_nnode $bus]
    }
    wire m1 0.3 [list $x_pnode $bus_p $x_pnode $pbus]
    wire m1 0.3 [list $x_nnode $bus_n $x_nnode $pbus]

    # node lines, with the cross-coupled gates on them
    line_across $track_p
    line_across $track_n
    via1_at $x_pnode $track_p
    via1_at $x_nnode $track_n
    foreach contact [concat $pcontacts $ncontacts] {
        lassign $contact net x y
        switch $net {
            n { wire m1 0.29 [list $x $y $x $track_n]; via1_at $x $track_n }
            p { wire m1 0.29 [list $x $y $x $track_p]; via1_at $x $track_p }
            default { stack $x $y m1 m3; dict set in_x $net $x }
        }
    }

    # source bars, substrate tap and well tap onto their lines
    set x_left [expr {$x_phalf - 0.3}]
    set x_right [expr {$core_right + 0.3}]
    rect li $x_left [lindex $bot_bar 0] $x_right [lindex $bot_bar 1]
    rect li $x_left [lindex $top_bar 0] $x_right [lindex $top_bar 1]
    rect psd $x_phalf 0 $core_right 0.45
    rect psc [expr {$x_phalf + 0.15}] 0.14 [expr {$core_right - 0.15}] 0.31
    rect li [expr {$x_phalf + 0.07}] 0.14 [expr {$core_right - 0.07}] 0.31
    rect nsd $x_phalf $y_ntap $core_right [expr {$y_ntap + 0.45}]
    rect nsc [expr {$x_phalf + 0.15}] [expr {$y_ntap + 0.14}] [expr {$core_right - 0.15}] [expr {$y_ntap + 0.31}]
    rect li [expr {$x_phalf + 0.07}] [expr {$y_ntap + 0.14}] [expr {$core_right - 0.07}] [expr {$y_ntap + 0.31}]
    rect nwell [expr {$x_phalf - 0.5}] [expr {$y_pfet - 0.35}] [expr {$core_right + 0.5}] $core_h
    foreach {net y} $core_lines {
        line_across $y
        if {$net eq "sw"} continue
        foreach x [list [expr {$x_phalf + 0.5}] [expr {$core_right - 0.5}]] {
            mcon_bare $x $y
            via1_at $x $y
        }
    }
}

# Injection switch or dummy across the nodes, in the core's frame, with its
# poly along y as in the core. Even strips are p, odd strips n; each set
# joins its node column on metal1. The low-threshold implant covers the
# gates only.
proc draw_switch {} {
    global switch_fingers switch_finger_w switch_l core_w y_switch bus_p bus_n x_pnode x_nnode
    set pitch [finger_pitch $switch_l]
    set x0 [expr {($core_w - $switch_fingers * $pitch) / 2.0}]
    lassign [mos_row n $x0 $y_switch $switch_finger_w $switch_l [lrepeat $switch_fingers sw] bottom] strips contacts
    for {set f 0} {$f < $switch_fingers} {incr f} {
        set x [expr {$x0 + $f * $pitch + ($pitch - $switch_l) / 2.0}]
        rect nfetlvt $x $y_switch [expr {$x + $switch_l}] [expr {$y_switch + $switch_finger_w}]
    }
    set k 0
    foreach x $strips {
        mcon_bare $x [expr {$k % 2 == 0 ? $bus_p : $bus_n}]
        incr k
    }
    wire m1 0.29 [list $x_pnode $bus_p [lindex $strips [expr {$switch_fingers / 2 * 2}]] $bus_p]
    wire m1 0.29 [list [lindex $strips 1] $bus_n $x_nnode $bus_n]
    lassign [lindex $contacts 0] net xg yg
    via1_at $xg $yg
}

# ----------------------------------------------------------------------------
# Band bank of one node
# ----------------------------------------------------------------------------
# Every bit is a slice of its own: from the bottom its tracks, its switch to
# vss, its plate-bias pfet and its capacitors in a compact block. The
# plate-bias pfet's node side climbs straight to the bit's own top plate. No
# wire runs under a bottom plate, because an open plate is held at its node
# and everything under it would load the node. Bottom plates of different
# bits keep 1.34 um from each other's capacitors (capm.11). The tracks
# (metal1) and the node's bridge over the top plates (metal4) run across the
# whole cell, so the stage reaches them from either end.

set cap_space     0.84
set cap_pitch     [expr {$unit_cap + $cap_space}]
set plate_margin  0.14
set plate_gap     1.25
set plate_x0      1.6
set bank_track0   0.6
set track_pitch   0.5
set bit_finger_w  0.84    ;# widest bank switch finger
set y_ptap        [expr {$bank_track0 + ([llength $bank_units] + 1) * $track_pitch + 0.4}]
set y_bitsw       [expr {$y_ptap + 0.8}]
set y_bias        [expr {$y_bitsw + $bit_finger_w + 1.36}]
set y_node        [expr {$y_bias + $plate_bias_w + 0.53}]
set caps_base     [expr {$y_node + 1.55}]
set y_bridge      [expr {$caps_base + $plate_margin + $unit_cap / 2.0}]

proc bit_switch_width {bit} {
    global bit_switch_mult bit_switch_w
    return [expr {[lindex $bit_switch_mult $bit] * $bit_switch_w}]
}

proc bit_fingers {bit} {
    global bit_finger_w
    return [expr {max(1, int(ceil([bit_switch_width $bit] / $bit_finger_w - 1e-6)))}]
}

proc plate_size {units} {
    global bank_rows cap_pitch plate_margin cap_space
    set columns [expr {int(ceil(double($units) / $bank_rows))}]
    set rows [expr {min($units, $bank_rows)}]
    return [list [expr {$columns * $cap_pitch - $cap_space + 2 * $plate_margin}] \
                 [expr {$rows * $cap_pitch - $cap_space + 2 * $plate_margin}]]
}

proc slice_width {bit} {
    global bank_units
    set switches [expr {0.7 + [bit_fingers $bit] * [finger_pitch 0.15] + 0.45}]
    return [expr {max([lindex [plate_size [lindex $bank_units $bit]] 0], $switches)}]
}

proc draw_bank {} {
    global bank_units bank_rows unit_cap cap_pitch plate_margin plate_gap plate_x0
    global bank_track0 track_pitch y_bias y_ptap y_bitsw y_node caps_base y_bridge
    global bit_switch_l plate_bias_w plate_bias_l

    set bits [llength $bank_units]
    # tracks from the bottom: vddr, band0 and up, vss
    set vddr_track $bank_track0
    set vss_track [expr {$bank_track0 + ($bits + 1) * $track_pitch}]
    set yc $caps_base
    set top 0

    # slices, band0 at the left end
    set px $plate_x0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [lindex $bank_units $bit]
        set width [slice_width $bit]
        lassign [plate_size $units] pw ph
        set top [expr {max($top, $yc + $ph)}]
        set track [expr {$bank_track0 + ($bit + 1) * $track_pitch}]
        set xs [expr {$px + 0.7}]
        set xplate [expr {$px + 0.35}]

        # bottom plate, unit capacitors and the top plate's metal4
        rect m3 $px $yc [expr {$px + $pw}] [expr {$yc + $ph}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set cx [expr {$px + $plate_margin + ($unit / $bank_rows) * $cap_pitch}]
            set cy [expr {$yc + $plate_margin + ($unit % $bank_rows) * $cap_pitch}]
            rect mimcap $cx $cy [expr {$cx + $unit_cap}] [expr {$cy + $unit_cap}]
            square mimcc [expr {$cx + $unit_cap / 2.0}] [expr {$cy + $unit_cap / 2.0}] 0.4
        }
        rect m4 [expr {$px + 0.1}] [expr {$yc + 0.1}] [expr {$px + $pw - 0.1}] [expr {$yc + $ph - 0.1}]
        set caps_end [expr {$px + $pw - $plate_margin}]

        # switch to vss, sources on the tap below
        set fingers [bit_fingers $bit]
        set w [expr {[bit_switch_width $bit] / $fingers}]
        lassign [mos_row n $xs $y_bitsw $w $bit_switch_l [lrepeat $fingers band$bit] top] strips contacts
        set ydrain [expr {$y_bitsw + $w / 2.0}]
        set k 0
        foreach x $strips {
            if {$k % 2 == 0} {
                strip_to $x $y_bitsw $w [expr {$y_ptap + 0.1}]
            } else {
                mcon_bare $x $ydrain
            }
            incr k
        }
        set last [lindex $strips [expr {[llength $strips] % 2 == 0 ? "end" : "end-1"}]]
        wire m1 0.29 [list $xplate $ydrain $last $ydrain]
        via1_at $xplate $ydrain
        lassign [lindex $contacts 0] net xg yg
        via1_at $xg $yg
        wire m2 0.3 [list $xg $yg $xg $track]
        via1_at $xg $track

        # plate-bias pfet above it: plate, gate, node
        lassign [mos_row p $xs $y_bias $plate_bias_w $plate_bias_l [list band$bit] bottom] strips contacts
        set ymid [expr {$y_bias + $plate_bias_w / 2.0}]
        mcon_bare $xs $ymid
        wire m1 0.29 [list $xs $ymid $xplate $ymid]
        via1_at $xplate $ymid
        set xnode [lindex $strips 1]
        mcon_bare $xnode $ymid
        wire m1 0.29 [list $xnode $ymid $xnode $y_node]
        stack $xnode $y_node m1 m4
        wire m4 0.3 [list $xnode $y_node $xnode [expr {$yc + 0.5}]]
        lassign [lindex $contacts 0] net xg yg
        via1_at $xg $yg
        wire m2 0.3 [list $xg $yg $xg $track]
        via1_at $xg $track

        # plate riser to a tab under the block's corner
        set ytab [expr {$yc - 0.3}]
        wire m2 0.3 [list $xplate $ydrain $xplate $ytab]
        via2_at $xplate $ytab

        # tap to the vss track at the slice's right end
        set xtap [expr {$px + $width - 0.3}]
        mcon_bare $xtap [expr {$y_ptap + 0.225}]
        wire m1 0.29 [list $xtap [expr {$y_ptap + 0.225}] $xtap $vss_track]

        # well tap in the gap that follows, down to the vddr track
        set next [expr {$px + $width + $plate_gap}]
        set xw [expr {$px + $width + $plate_gap / 2.0}]
        if {$bit == $bits - 1} { set xw [expr {$px + $width + 0.6}] }
        well_tap $xw $y_bias
        wire m2 0.3 [list $xw [expr {$y_bias + 0.225}] $xw $vddr_track]
        via1_at $xw $vddr_track
        set xlast $xw
        set px $next
    }
    set xend [expr {$px - $plate_gap}]
    set width [expr {$caps_end + $plate_x0 + $plate_margin}]

    # taps, tracks, wells and the node's bridge across the bank
    rect psd [expr {$plate_x0 + 0.3}] $y_ptap $xend [expr {$y_ptap + 0.45}]
    rect psc [expr {$plate_x0 + 0.45}] [expr {$y_ptap + 0.14}] [expr {$xend - 0.15}] [expr {$y_ptap + 0.31}]
    rect li [expr {$plate_x0 + 0.37}] [expr {$y_ptap + 0.1}] [expr {$xend - 0.07}] [expr {$y_ptap + 0.35}]
    for {set k 0} {$k <= $bits + 1} {incr k} {
        set y [expr {$bank_track0 + $k * $track_pitch}]
        rect m1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    rect nwell [expr {$plate_x0 + 0.3}] [expr {$y_bias - 0.75}] [expr {$xlast + 0.5}] [expr {$y_bias + $plate_bias_w + 0.3}]
    rect m4 0 [expr {$y_bridge - 0.25}] $width [expr {$y_bridge + 0.25}]
    return [list $width $top]
}

# ----------------------------------------------------------------------------
# Header and footer
# ----------------------------------------------------------------------------
# Two footer rows share one poly bar between them, and so do the two header
# rows above, in their own well. Drains go to li bars, top_k and bot_k,
# joined at the left end by metal1; sources go to metal1 buses. Every net
# leaves on a metal2 line across the whole cell, which the global legs cross.

proc tail_pair {type y0 w fingers rows_gap bars xr} {
    global tail_l
    # lower row gates up, upper row poly down to the same bar
    set lower [expr {($fingers + 1) / 2}]
    set upper [expr {$fingers - $lower}]
    lassign [mos_row $type 0 $y0 $w $tail_l [lrepeat $lower g] top] strips_low contacts
    set y1 [expr {$y0 + $w + $rows_gap}]
    set bar [expr {$y0 + $w + 0.55}]
    set strips_high {}
    if {$upper > 0} {
        lassign [mos_row $type 0 $y1 $w $tail_l [lrepeat $upper g] none $bar] strips_high
    }

    # drains to the bars outside, sources to metal1 buses
    lassign $bars bar_low bar_high
    set buses {}
    foreach strips [list $strips_low $strips_high] y [list $y0 $y1] level [list [lindex $bar_low 0] [lindex $bar_high 1]] {
        if {$strips eq ""} continue
        set k 0
        foreach x $strips {
            if {$k % 2 == 1} {
                strip_to $x $y $w $level
            } else {
                mcon_bare $x [expr {$y + $w / 2.0}]
            }
            incr k
        }
        set ybus [expr {$y + $w / 2.0}]
        wire m1 0.29 [list [lindex $strips 0] $ybus [expr {$xr + 0.6}] $ybus]
        lappend buses $ybus
    }
    foreach b $bars { rect li -1.2 [lindex $b 0] $xr [lindex $b 1] }
    lassign [lindex $contacts 0] net xg yg
    via1_at $xg $yg
    return [list $buses $xg $yg]
}

proc draw_tails {} {
    global header_w header_fingers footer_w footer_fingers tail_l

    set rows_gap 0.8
    set pitch [finger_pitch $tail_l]
    set columns [expr {(max($header_fingers, $footer_fingers) + 1) / 2}]
    set xr [expr {$columns * $pitch + 0.3}]
    set lines {}

    # footer: drains to bot_k bars, joined at the left end
    set yf 0.5
    set low [list 0.0 0.25]
    set high [list [expr {$yf + 2 * $footer_w + $rows_gap + 0.25}] [expr {$yf + 2 * $footer_w + $rows_gap + 0.5}]]
    lassign [tail_pair n $yf $footer_w $footer_fingers $rows_gap [list $low $high] $xr] buses xg yg
    set ybot [list [expr {[lindex $low 0] + 0.125}] [expr {[lindex $high 0] + 0.125}]]
    foreach y $ybot { mcon_bare -0.5 $y }
    wire m1 0.29 [list -0.5 [lindex $ybot 0] -0.5 [lindex $ybot 1]]
    via1_at -0.5 [lindex $ybot 0]
    lappend lines bot [lindex $ybot 0] vbn $yg

    # substrate tap at the footer's far end, on its vss buses
    set xp [expr {$xr + 0.375}]
    set yp0 [expr {$yf - 0.1}]
    set yp1 [expr {$yf + 2 * $footer_w + $rows_gap + 0.1}]
    rect psd [expr {$xp - 0.225}] $yp0 [expr {$xp + 0.225}] $yp1
    rect psc [expr {$xp - 0.085}] [expr {$yp0 + 0.12}] [expr {$xp + 0.085}] [expr {$yp1 - 0.12}]
    rect li [expr {$xp - 0.085}] [expr {$yp0 + 0.04}] [expr {$xp + 0.085}] [expr {$yp1 - 0.04}]
    foreach y $buses { mcon_bare $xp $y }
    via1_at $xp [lindex $buses 0]
    lappend lines vss [lindex $buses 0]

    # header, in its own well: drains to top_k bars
    set yh [expr {[lindex $high 1] + 0.75}]
    set low [list [expr {$yh - 0.5}] [expr {$yh - 0.25}]]
    set high [list [expr {$yh + 2 * $header_w + $rows_gap + 0.25}] [expr {$yh + 2 * $header_w + $rows_gap + 0.5}]]
    lassign [tail_pair p $yh $header_w $header_fingers $rows_gap [list $low $high] $xr] buses xg yg
    set ytop [list [expr {[lindex $low 0] + 0.125}] [expr {[lindex $high 0] + 0.125}]]
    foreach y $ytop { mcon_bare -1.0 $y }
    wire m1 0.29 [list -1.0 [lindex $ytop 0] -1.0 [lindex $ytop 1]]
    via1_at -1.0 [lindex $ytop 0]
    lappend lines top [lindex $ytop 0] vbp $yg

    # well tap above the header, joined to both header buses at the right end
    set yt [expr {[lindex $high 1] + 0.4}]
    rect nsd 0 $yt $xr [expr {$yt + 0.45}]
    rect nsc 0.15 [expr {$yt + 0.14}] [expr {$xr - 0.15}] [expr {$yt + 0.31}]
    rect li 0.07 [expr {$yt + 0.14}] [expr {$xr - 0.07}] [expr {$yt + 0.31}]
    mcon_bare [expr {$xr - 0.4}] [expr {$yt + 0.225}]
    wire m1 0.29 [list [expr {$xr - 0.4}] [expr {$yt + 0.225}] [expr {$xr + 0.6}] [expr {$yt + 0.225}] \
                       [expr {$xr + 0.6}] [lindex $buses 0]]
    via1_at [expr {$xr + 0.6}] [lindex $buses 0]
    lappend lines vddr [lindex $buses 0]
    rect nwell -0.4 [expr {$yh - 0.4}] [expr {$xr + 0.3}] [expr {$yt + 0.65}]

    foreach {net y} $lines { rect m2 -1.5 [expr {$y - 0.15}] [expr {$xr + 0.9}] [expr {$y + 0.15}] }
    return $lines
}

# ----------------------------------------------------------------------------
# Stage frame
# ----------------------------------------------------------------------------
# Stage k lies in quadrant k counter-clockwise from the upper right. Its
# slots are those of stage 0 mirrored about the ring's centre lines, and
# every cell sits in its slot at orientation 0, so each device of stage k is
# a translation of the same device of stage 0. Slots are given in stage 0's
# offsets (u, v) from the corner at (half_gap_x, half_gap_y).

proc ring_x {k u} {
    global half_gap_x stage_sx
    return [expr {[lindex $stage_sx $k] * ($half_gap_x + $u)}]
}

proc ring_y {k v} {
    global half_gap_y stage_sy
    return [expr {[lindex $stage_sy $k] * ($half_gap_y + $v)}]
}

# lower left corner in the ring of a slot of stage k
proc slot {k u0 u1 v0 v1} {
    global half_gap_x half_gap_y stage_sx stage_sy
    set x [expr {[lindex $stage_sx $k] > 0 ? $half_gap_x + $u0 : -$half_gap_x - $u1}]
    set y [expr {[lindex $stage_sy $k] > 0 ? $half_gap_y + $v0 : -$half_gap_y - $v1}]
    return [list $x $y]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [grid $x] [grid $y]
}

proc cell_box {} {
    select top cell
    return [lmap value [box values] { expr {$value / 200.0} }]
}

# Slot heights of the banks: the bridge stands as far from the slot's
# middle as its node line does from the core's, so a node's riser has the
# same length above and below the centre line.
proc floorplan {bank_w bank_h tails_box} {
    global core_w core_h track_p track_n y_bridge strip_height leg_pitch globals plan
    set gap_core 6.3
    set slot_n [expr {$core_h + 2 * ($y_bridge - $track_n)}]
    set slot_p [expr {$core_h + 2 * ($y_bridge - $track_p)}]
    set above [expr {$strip_height + $slot_n + 1.0}]
    dict set plan bank_n [list [expr {$core_w + $gap_core}] [expr {$core_w + $gap_core + $bank_w}] \
                               $strip_height [expr {$strip_height + $slot_n}]]
    dict set plan bank_p [list 0 $bank_w $above [expr {$above + $slot_p}]]
    dict set plan node_n [expr {$core_w + 0.6}]
    dict set plan leg_u [expr {$core_w + $gap_core + $bank_w + 4.0}]
    dict set plan leg_v [expr {$above + $slot_p + 1.5}]
    lassign $tails_box x0 y0 x1 y1
    set u0 [expr {[dict get $plan leg_u] - 1.0}]
    set v0 [expr {$above + 4.4}]
    dict set plan tails [list $u0 [expr {$u0 + $x1 - $x0}] $v0 [expr {$v0 + $y1 - $y0}]]
}

# ----------------------------------------------------------------------------
# Stage wiring
# ----------------------------------------------------------------------------
# The p line leaves the core towards the centre line, rises on metal3 beside
# it and enters the p bank's bridge at the bank's inner end; the n line
# leaves the other way to the n bank. The other core lines drop to a strip
# under the n bank and run out to their legs, or to the tails beyond.

proc leg_x {k net} {
    global globals leg_pitch plan
    return [ring_x $k [expr {[dict get $plan leg_u] + [lsearch $globals $net] * $leg_pitch}]]
}

proc to_leg {k net layer x y} {
    set xl [leg_x $k $net]
    wire $layer 0.3 [list $x $y $xl $y]
    if {$layer eq "m1"} { via1_at $xl $y }
    via2_at $xl $y
}

proc draw_stage {k bank_w tails_box tails_lines} {
    global core_w core_h track_p track_n y_bridge core_lines riser_u strip_height strip_pitch
    global stage_sx stage_sy bank_track0 track_pitch bank_units plan

    set sx [lindex $stage_sx $k]
    set sy [lindex $stage_sy $k]
    lassign [slot $k 0 $core_w 0 $core_h] cx cy
    set inner [expr {$sx > 0 ? $cx : $cx + $core_w}]
    set outer [expr {$sx > 0 ? $cx + $core_w : $cx}]
    place ring_core $cx $cy

    # banks
    foreach bank {bank_n bank_p} {
        lassign [slot $k {*}[dict get $plan $bank]] bx by
        place ring_bank $bx $by
        dict set ends $bank [list [expr {$sx > 0 ? $bx : $bx + $bank_w}] \
            [expr {$sx > 0 ? $bx + $bank_w : $bx}] [expr {$by + $y_bridge}] $by]
    }

    # p node up to the p bank's bridge
    lassign [dict get $ends bank_p] bank_in bank_out ybridge
    set xr [ring_x $k $riser_u]
    set y [expr {$cy + $track_p}]
    via2_at $xr $y
    wire m3 0.3 [list $xr $y $xr $ybridge]
    via3_at $xr $ybridge
    pin p$k m3 $xr [expr {($y + $ybridge) / 2.0}]

    # n node to the n bank
    lassign [dict get $ends bank_n] bank_in bank_out ybridge
    set xn [ring_x $k [dict get $plan node_n]]
    set y [expr {$cy + $track_n}]
    wire m2 0.3 [list $outer $y $xn $y]
    via2_at $xn $y
    wire m3 0.3 [list $xn $y $xn $ybridge]
    via3_at $xn $ybridge
    wire m4 0.5 [list $xn $ybridge $bank_in $ybridge]
    pin n$k m3 $xn [expr {($y + $ybridge) / 2.0}]

    # core lines to the strip, the nearest line first
    set order {sub sw bot top vddr}
    if {$sy < 0} { set order [lreverse $order] }
    set position 0
    foreach net $order {
        set y [expr {$cy + [dict get $core_lines $net]}]
        set xv [ring_x $k [expr {$core_w + 1.6 + $position}]]
        set ys [ring_y $k [expr {0.3 + $strip_pitch * $position}]]
        wire m2 0.3 [list $outer $y $xv $y]
        via2_at $xv $y
        wire m3 0.3 [list $xv $y $xv $ys]
        via2_at $xv $ys
        dict set strip $net [list $xv $ys]
        incr position
    }
    foreach net {sub sw vddr} {
        lassign [dict get $strip $net] x y
        if {$net eq "sw" && $k == 0} {
            set xe [ring_x $k [expr {[dict get $plan leg_u] - 3.8}]]
            wire m2 0.3 [list $x $y $xe $y]
            pin inj m2 $xe $y
        } else {
            to_leg $k [expr {$net eq "vddr" ? "vddr" : "vss"}] m2 $x $y
        }
    }

    # bank tracks to the legs
    set names [list vddr]
    for {set bit 0} {$bit < [llength $bank_units]} {incr bit} { lappend names band$bit }
    lappend names vss
    foreach bank {bank_n bank_p} {
        lassign [dict get $ends $bank] bank_in bank_out ybridge by
        set position 0
        foreach net $names {
            to_leg $k $net m1 $bank_out [expr {$by + $bank_track0 + $position * $track_pitch}]
            incr position
        }
    }

    # tails under the legs, top_k and bot_k up from the strip
    lassign [slot $k {*}[dict get $plan tails]] tx ty
    lassign $tails_box x0 y0 x1 y1
    place ring_tails [expr {$tx - $x0}] [expr {$ty - $y0}]
    set tails_in [expr {$sx > 0 ? $tx : $tx + $x1 - $x0}]
    foreach {net y} $tails_lines {
        set y [expr {$ty - $y0 + $y}]
        if {$net in {top bot}} {
            set xv [ring_x $k [expr {[dict get $plan leg_u] - ($net eq "top" ? 3.0 : 2.0)}]]
            lassign [dict get $strip $net] x ys
            wire m2 0.3 [list $x $ys $xv $ys]
            via2_at $xv $ys
            wire m3 0.3 [list $xv $ys $xv $y]
            via2_at $xv $y
            wire m2 0.3 [list $xv $y $tails_in $y]
        } else {
            via2_at [leg_x $k $net] $y
        }
    }
}

# ----------------------------------------------------------------------------
# Links between stages
# ----------------------------------------------------------------------------
# The cores sit in a square around the centre, so link 0 to 1 runs west, 1
# to 2 south, 2 to 3 east and 3 to 0 north, where p and n cross. A link
# leaves its node line on a via and lands on the next core's input stack.
# Horizontal links run on metal4 and set their length by where they leave
# the line; vertical links run on metal3 with a metal4 jog between the
# cores, whose length sets theirs. Every link is link_length long.

proc draw_links {} {
    global core_w core_h track_p track_n y_gate in_x link_length half_gap_x half_gap_y
    set width [expr {2 * $half_gap_x + $core_w}]
    foreach k {0 1 2 3} { dict set corner $k [slot $k 0 $core_w 0 $core_h] }

    # {from to line input side}
    set links [list \
        0 1 $track_p in_p - 0 1 $track_n in_n - \
        2 3 $track_p in_p - 2 3 $track_n in_n - \
        1 2 $track_p in_p 1 1 2 $track_n in_n 1 \
        3 0 $track_p in_n -1 3 0 $track_n in_p -1]
    foreach {from to line input side} $links {
        lassign [dict get $corner $from] ax ay
        lassign [dict get $corner $to] bx by
        set xi [expr {$bx + [dict get $in_x $input]}]
        set yo [expr {$ay + $line}]
        set yi [expr {$by + $y_gate}]
        set drop [expr {$line - $y_gate}]
        switch $from {
            0 { set xo [expr {$ax + $link_length - $drop - $width + [dict get $in_x $input]}] }
            2 { set xo [expr {$ax + $width + [dict get $in_x $input] + $drop - $link_length}] }
            1 { set xo [expr {$xi + $side * ($link_length - 2 * $half_gap_y - $line - $core_h + $y_gate)}] }
            3 { set xo [expr {$xi + $side * ($link_length - 2 * $half_gap_y - $core_h + $line - $y_gate)}] }
        }
        set edge [expr {min(max($xo, $ax), $ax + $core_w)}]
        wire m2 0.3 [list $edge $yo $xo $yo]
        via2_at $xo $yo
        if {$from % 2 == 0} {
            via3_at $xo $yo
            wire m4 0.3 [list $xo $yo $xi $yo]
            via3_at $xi $yo
            wire m3 0.3 [list $xi $yo $xi $yi]
        } else {
            wire m3 0.3 [list $xo $yo $xo 0]
            via3_at $xo 0
            wire m4 0.3 [list $xo 0 $xi 0]
            via3_at $xi 0
            wire m3 0.3 [list $xi 0 $xi $yi]
        }
    }
}

# ----------------------------------------------------------------------------
# Global rings
# ----------------------------------------------------------------------------
# Each global net is a square ring of metal3 round the ring, labelled at the
# top. The stages drop onto its sides.

proc draw_rings {} {
    global globals leg_pitch leg_width plan half_gap_x half_gap_y
    set position 0
    foreach net $globals {
        set x [expr {$half_gap_x + [dict get $plan leg_u] + $position * $leg_pitch}]
        set y [expr {$half_gap_y + [dict get $plan leg_v] + $position * $leg_pitch}]
        wire m3 $leg_width [list -$x -$y $x -$y $x $y -$x $y -$x -$y]
        pin $net m3 0 $y
        incr position
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

proc build_ring {folder} {
    global core_w core_h
    snap internal
    cd $folder

    load ring_core -force
    draw_core
    save ring_core

    load ring_switch -force
    draw_switch
    save ring_switch

    load ring_bank -force
    lassign [draw_bank] bank_w bank_h
    save ring_bank

    load ring_tails -force
    set tails_lines [draw_tails]
    set tails_box [cell_box]
    save ring_tails

    load ring -force
    floorplan $bank_w $bank_h $tails_box
    foreach k {0 1 2 3} {
        draw_stage $k $bank_w $tails_box $tails_lines
    }
    foreach k {0 1 2 3} {
        place ring_switch {*}[slot $k 0 $core_w 0 $core_h]
    }
    draw_links
    draw_rings
    save ring
    gds write ring.gds
}

if {![info exists ring_no_build]} {
    set folder [expr {[info exists env(RING_LAYOUT_DIR)] ? $env(RING_LAYOUT_DIR) : "build/layout"}]
    file mkdir $folder
    foreach old [glob -nocomplain $folder/*.mag $folder/*.gds] { file delete $old }
    build_ring $folder
    quit -noprompt
}
