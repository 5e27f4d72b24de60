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
set main_fingers    5       ;# main inverter, each side
set cross_fingers   2       ;# cross-coupled pair, each side

set tail_l          0.3
set header_w        2.0
set header_fingers  40
set footer_w        1.0
set footer_fingers  40

set switch_w        7.0     ;# injection switch and dummies, low threshold
if {[info exists ::env(RING_SWITCH_W)]} { set switch_w $::env(RING_SWITCH_W) }
set switch_l        0.15
# The kit's low-threshold nfet is binned at L = 0.15 for a few finger widths
# only (0.42, 0.55, 0.64, 0.74, 0.84, 1.0, 1.65, 3.0, 5.0, 5.05 and 7.0 um),
# so the switch is cut into whole fingers of one of them.
set switch_finger_w 7.0

set bank_units      {1 2 4 8 16}   ;# band0 to band4
set bank_rows       4              ;# unit capacitors a column
set unit_cap        1.35           ;# cap_mim_m3_1 side
set bit_switch_mult {1 1 2 4 8}    ;# bank switch multiplier, band0 to band4
set bit_switch_w    0.42
set bit_switch_l    0.15
set plate_bias_w    0.42
set plate_bias_l    0.15

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------

# Every shape is drawn relative to (origin_x, origin_y), so that one
# procedure can draw a block anywhere in the cell being edited.
set origin_x 0.0
set origin_y 0.0

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc place_box {x1 y1 x2 y2} {
    global origin_x origin_y
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid [expr {$x1 + $origin_x}]] [grid [expr {$y1 + $origin_y}]] \
               [grid [expr {$x2 + $origin_x}]] [grid [expr {$y2 + $origin_y}]]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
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
    set xa [expr {$x0 - 0.15}]
    set xb [expr {$x0 + $count * $pitch + 0.15}]
    rect $diff $xa $y0 $xb [expr {$y0 + $w}]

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

# ----------------------------------------------------------------------------
# Core of a stage
# ----------------------------------------------------------------------------
# Stage cell frame: the stage's outputs leave at its left edge (x = 0) and
# its inputs arrive at its bottom edge (y = 0), each at the same distance
# from the corner, so four copies turned by 90 degrees meet wire for wire.
# The p half lies left, the n half right; nfets below, pfets above, with a
# poly finger common to both rows and every gate contact in the channel.

set core_pitch [finger_pitch $core_l]
set side_fingers [expr {$main_fingers + $cross_fingers}]

set y_nfet    2.7
set y_pfet    [expr {$y_nfet + $core_nfet_w + 2.25}]
set y_gate    [expr {$y_nfet + $core_nfet_w + 0.385}]
set track_p   [expr {$y_gate + 0.565}]
set track_n   [expr {$track_p + 0.8}]
set x_pnode   1.0
set x_phalf   1.9
set x_nhalf   [expr {$x_phalf + $side_fingers * $core_pitch + 0.6}]
set x_nnode   [expr {$x_nhalf + $side_fingers * $core_pitch + 1.05}]
set bot_bar   [list [expr {$y_nfet - 0.5}] [expr {$y_nfet - 0.25}]]
set top_bar   [list [expr {$y_pfet + $core_pfet_w + 0.25}] [expr {$y_pfet + $core_pfet_w + 0.5}]]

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
    global core_l core_pfet_w core_nfet_w main_fingers cross_fingers core_pitch
    global y_nfet y_pfet y_gate track_p track_n x_pnode x_phalf x_nhalf x_nnode bot_bar top_bar

    # finger patterns, outer end first
    set pgates [concat [lrepeat $main_fingers in_p] [lrepeat $cross_fingers n]]
    set ngates [concat [lrepeat $cross_fingers p] [lrepeat $main_fingers in_n]]

    set nbus [expr {$y_nfet + $core_nfet_w / 2.0}]
    set pbus [expr {$y_pfet + $core_pfet_w / 2.0}]

    # p half, then the n half as its mirror: sources at even strips from the outer end
    lassign [core_half $x_phalf $pgates 0 $nbus $pbus] pstrips pcontacts pdrains
    lassign [core_half $x_nhalf $ngates 1 $nbus $pbus] nstrips ncontacts ndrains

    # source bars, top over the pfets and bottom under the nfets
    rect li [expr {$x_phalf - 0.3}] [lindex $bot_bar 0] [expr {[lindex $nstrips end] + 0.3}] [lindex $bot_bar 1]
    rect li [expr {$x_phalf - 0.3}] [lindex $top_bar 0] [expr {[lindex $nstrips end] + 0.3}] [lindex $top_bar 1]

    # drain buses and node columns
    foreach bus [list $nbus $pbus] {
        wire m1 0.29 [list $x_pnode $bus [lindex $pdrains end] $bus]
        wire m1 0.29 [list [lindex $ndrains 0] $bus $x_nnode $bus]
    }
    wire m1 0.3 [list $x_pnode $nbus $x_pnode $pbus]
    wire m1 0.3 [list $x_nnode $nbus $x_nnode $pbus]

    # cross-coupled gates onto the node tracks
    foreach contact [concat $pcontacts $ncontacts] {
        lassign $contact net x y
        switch $net {
            n { wire m1 0.29 [list $x $y $x $track_n]; via1_at $x $track_n
                wire m2 0.3 [list $x $track_n $x_nnode $track_n] }
            p { wire m1 0.29 [list $x $y $x $track_p]; via1_at $x $track_p
                wire m2 0.3 [list $x $track_p $x_pnode $track_p] }
            in_p { set xin_p $x }
            in_n { set xin_n $x }
        }
    }
    via1_at $x_pnode $track_p
    via1_at $x_nnode $track_n

    # nodes out on metal4 to the left edge
    stack $x_pnode $track_p m1 m4
    stack $x_nnode $track_n m1 m4
    wire m4 0.3 [list 0 $track_p $x_pnode $track_p]
    wire m4 0.3 [list 0 $track_n $x_nnode $track_n]

    # inputs up from the bottom edge on metal3
    stack $xin_p $y_gate m1 m3
    stack $xin_n $y_gate m1 m3
    wire m3 0.3 [list $track_p 0 $track_p 0.5 $xin_p 0.5 $xin_p $y_gate]
    wire m3 0.3 [list $track_n 0 $track_n 1.3 $xin_n 1.3 $xin_n $y_gate]

    # pfet well, tapped from the stage above the top bar
    rect nwell [expr {$x_phalf - 0.5}] [expr {$y_pfet - 0.35}] \
               [expr {[lindex $nstrips end] + 0.5}] [expr {[lindex $top_bar 1] + 0.3}]

    return [list $pdrains $ndrains [lindex $nstrips end]]
}

# ----------------------------------------------------------------------------
# Band bank of one node
# ----------------------------------------------------------------------------
# Bank frame: the node arrives on metal2 at (0, 0.2), rises along x = 0 and
# climbs to metal4, which joins the top plates of all bits. Every bit is a
# slice of its own: from the bottom its tracks, its switch to vss, its
# plate-bias pfet and its capacitors in a compact block. The plate-bias pfet
# sits next to the capacitors so that the plate's riser stays short, and its
# node side climbs to the bit's own top-plate metal4. No wire runs under a
# bottom plate, because an open plate is held at its node and everything
# under it would load the node. Bottom plates of different bits keep 1.34 um
# from each other's capacitors (capm.11), and so does the node's own metal3.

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

proc caps_base {} {
    global y_node
    return [expr {$y_node + 1.55}]
}

proc bank_height {} {
    global bank_units
    set tallest 0
    foreach units $bank_units { set tallest [expr {max($tallest, [lindex [plate_size $units] 1])}] }
    return [expr {[caps_base] + $tallest}]
}

proc well_tap {x y} {
    rect nsd [expr {$x - 0.225}] $y [expr {$x + 0.225}] [expr {$y + 0.45}]
    rect nsc [expr {$x - 0.085}] [expr {$y + 0.14}] [expr {$x + 0.085}] [expr {$y + 0.31}]
    mcon_at $x [expr {$y + 0.225}]
    via1_at $x [expr {$y + 0.225}]
}

proc draw_bank {} {
    global bank_units bank_rows unit_cap cap_pitch cap_space plate_margin plate_gap plate_x0
    global bank_track0 track_pitch y_bias y_ptap y_bitsw y_node
    global bit_switch_l plate_bias_w plate_bias_l

    set bits [llength $bank_units]
    # tracks from the bottom: vddr, band0 and up, vss
    set vddr_track $bank_track0
    set vss_track [expr {$bank_track0 + ($bits + 1) * $track_pitch}]
    set yc [caps_base]
    set ybridge [expr {$yc + $plate_margin + $unit_cap / 2.0}]
    set ytap [expr {$y_bias}]

    # slices, band0 nearest the node's stack
    set px $plate_x0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [lindex $bank_units $bit]
        set width [slice_width $bit]
        lassign [plate_size $units] pw ph
        set track [expr {$bank_track0 + ($bit + 1) * $track_pitch}]
        set xs [expr {$px + 0.7}]
        set xplate [expr {$px + 0.35}]

        # bottom plate, unit capacitors and the top plate's metal4
        rect m3 $px $yc [expr {$px + $pw}] [expr {$yc + $ph}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set column [expr {$unit / $bank_rows}]
            set row [expr {$unit % $bank_rows}]
            set cx [expr {$px + $plate_margin + $column * $cap_pitch}]
            set cy [expr {$yc + $plate_margin + $row * $cap_pitch}]
            rect mimcap $cx $cy [expr {$cx + $unit_cap}] [expr {$cy + $unit_cap}]
            square mimcc [expr {$cx + $unit_cap / 2.0}] [expr {$cy + $unit_cap / 2.0}] 0.4
        }
        rect m4 [expr {$px + 0.1}] [expr {$yc + 0.1}] [expr {$px + $pw - 0.1}] [expr {$yc + $ph - 0.1}]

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
        well_tap $xw $ytap
        wire m2 0.3 [list $xw [expr {$ytap + 0.225}] $xw $vddr_track]
        via1_at $xw $vddr_track

        # top plates of neighbouring bits joined along the first row
        if {$bit < $bits - 1} {
            wire m4 0.5 [list [expr {$px + $pw / 2.0}] $ybridge [expr {$next + 0.5}] $ybridge]
        }
        set xlast $xw
        set px $next
    }
    set xend [expr {$px - $plate_gap}]

    # taps, tracks and wells across the bank
    rect psd [expr {$plate_x0 + 0.3}] $y_ptap $xend [expr {$y_ptap + 0.45}]
    rect psc [expr {$plate_x0 + 0.45}] [expr {$y_ptap + 0.14}] [expr {$xend - 0.15}] [expr {$y_ptap + 0.31}]
    rect li [expr {$plate_x0 + 0.37}] [expr {$y_ptap + 0.1}] [expr {$xend - 0.07}] [expr {$y_ptap + 0.35}]
    for {set k 0} {$k <= $bits + 1} {incr k} {
        set y [expr {$bank_track0 + $k * $track_pitch}]
        wire m1 0.3 [list [expr {$plate_x0 + 0.3}] $y [expr {max($xend, $xlast)}] $y]
    }
    rect nwell [expr {$plate_x0 + 0.3}] [expr {$y_bias - 0.75}] [expr {$xlast + 0.5}] [expr {$y_bias + $plate_bias_w + 0.3}]

    # node: riser from the arrival, stack and the first top plate
    wire m2 0.4 [list 0 0.2 0 $y_node]
    stack 0 $y_node m2 m4
    wire m4 0.3 [list 0 $y_node 0 $ybridge [expr {$plate_x0 + 0.5}] $ybridge]
    return [list $xend [bank_height]]
}

# ----------------------------------------------------------------------------
# Injection switch or dummy across a stage's outputs
# ----------------------------------------------------------------------------
# Drawn in its own cell, in the stage's frame, under the core. The poly
# fingers run along x, stacked in y, and the contact rows between them
# alternate n (the lowest) and p. A wide switch is cut into fingers of
# switch_finger_w, and its gate contact must stay left of the n node's
# column. The gates are painted as low-threshold nfet. The rows join the
# nfet drain buses through one metal1 riser each; the gate leaves on metal2
# at the cell's via.

set switch_x0      $x_phalf
set switch_room    [expr {$x_nnode - 0.9 - $switch_x0}]
set switch_fingers [expr {int(round($switch_w / $switch_finger_w))}]
set switch_finger  $switch_finger_w
if {$switch_finger > $switch_room || abs($switch_fingers * $switch_finger - $switch_w) > 1e-6} {
    error "switch of $switch_w um is no whole number of $switch_finger um fingers within $switch_room um"
}
set switch_pitch   [expr {$switch_l + 0.31}]
set switch_y0      [expr {2.0 - 0.29 - $switch_fingers * $switch_pitch}]
set switch_gate    [list [expr {$switch_x0 + $switch_finger + 0.385}] \
                         [expr {$switch_y0 + 0.145 + $switch_fingers * $switch_pitch / 2.0}]]

proc draw_switch {} {
    global switch_l switch_x0 switch_y0 switch_gate switch_fingers switch_finger switch_pitch
    global y_nfet core_nfet_w x_phalf x_nhalf
    set x1 [expr {$switch_x0 + $switch_finger}]
    set ytop [expr {$switch_y0 + 0.29 + $switch_fingers * $switch_pitch}]
    rect ndiff $switch_x0 $switch_y0 $x1 $ytop
    lassign $switch_gate xg yg

    # contact rows and poly fingers from the bottom
    set rows {}
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set y [expr {$switch_y0 + 0.06 + $k * $switch_pitch}]
        rect ndc [expr {$switch_x0 + 0.06}] $y [expr {$x1 - 0.06}] [expr {$y + 0.17}]
        rect li [expr {$switch_x0 - 0.02}] $y [expr {$x1 + 0.02}] [expr {$y + 0.17}]
        lappend rows [expr {$y + 0.085}]
        if {$k < $switch_fingers} {
            set yp [expr {$y + 0.24}]
            rect poly [expr {$switch_x0 - 0.13}] $yp [expr {$xg - 0.1}] [expr {$yp + $switch_l}]
            rect nfetlvt $switch_x0 $yp $x1 [expr {$yp + $switch_l}]
        }
    }
    rect poly [expr {$xg - 0.165}] [expr {$switch_y0 + 0.3}] [expr {$xg + 0.165}] [expr {$ytop - 0.3}]
    rect poly [expr {$xg - 0.165}] [expr {$yg - 0.135}] [expr {$xg + 0.165}] [expr {$yg + 0.135}]
    square pc $xg $yg 0.17
    rect li [expr {$xg - 0.085}] [expr {$yg - 0.165}] [expr {$xg + 0.085}] [expr {$yg + 0.165}]
    mcon_bare $xg $yg
    via1_at $xg $yg

    # rows onto the nfet drain buses, n by a jog above the switch
    set nbus [expr {$y_nfet + $core_nfet_w / 2.0}]
    set xp [expr {$x_phalf + 0.7}]
    set xn [expr {$x1 - 0.35}]
    set xbus [expr {$x_nhalf + 0.7}]
    set yjog [expr {$ytop + 0.2}]
    set k 0
    foreach y $rows {
        if {$k % 2 == 0} { mcon_bare $xn $y } else { mcon_bare $xp $y }
        incr k
    }
    wire m1 0.29 [list $xp [lindex $rows 1] $xp $nbus]
    wire m1 0.29 [list $xn [lindex $rows 0] $xn $yjog $xbus $yjog $xbus $nbus]
}

# ----------------------------------------------------------------------------
# Header and footer
# ----------------------------------------------------------------------------
# Two footer rows share one poly bar between them, and so do the two header
# rows above, in their own well. Drains go to li bars, top_k and bot_k,
# joined at the left end by metal1; sources go to metal1 buses that leave
# to the right. Frame: origin at the lower left of the first footer row's
# drain bar. Returns the y of every net that leaves to the right.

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

    # drains to the bars outside, sources to metal1 buses leaving right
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
    wire m1 0.29 [list $xg $yg [expr {$xr + 0.6}] $yg]
    return [list $buses $yg]
}

proc draw_tails {} {
    global header_w header_fingers footer_w footer_fingers tail_l

    set rows_gap 0.8
    set pitch [finger_pitch $tail_l]
    set columns [expr {(max($header_fingers, $footer_fingers) + 1) / 2}]
    set xr [expr {$columns * $pitch + 0.3}]
    set leave {}

    # footer: drains to bot_k bars, joined at the left end
    set yf 0.5
    set low [list 0.0 0.25]
    set high [list [expr {$yf + 2 * $footer_w + $rows_gap + 0.25}] [expr {$yf + 2 * $footer_w + $rows_gap + 0.5}]]
    lassign [tail_pair n $yf $footer_w $footer_fingers $rows_gap [list $low $high] $xr] buses yg
    foreach y $buses { lappend leave vss $y }
    lappend leave vbn $yg

    # substrate tap at the footer's far end, on its vss buses
    set xp [expr {$xr + 0.375}]
    set yp0 [expr {$yf - 0.1}]
    set yp1 [expr {$yf + 2 * $footer_w + $rows_gap + 0.1}]
    rect psd [expr {$xp - 0.225}] $yp0 [expr {$xp + 0.225}] $yp1
    rect psc [expr {$xp - 0.085}] [expr {$yp0 + 0.12}] [expr {$xp + 0.085}] [expr {$yp1 - 0.12}]
    rect li [expr {$xp - 0.085}] [expr {$yp0 + 0.04}] [expr {$xp + 0.085}] [expr {$yp1 - 0.04}]
    foreach y $buses { mcon_bare $xp $y }
    set ybot [list [expr {[lindex $low 0] + 0.125}] [expr {[lindex $high 0] + 0.125}]]
    foreach y $ybot { mcon_bare -0.5 $y }
    wire m1 0.29 [list -0.5 [lindex $ybot 0] -0.5 [lindex $ybot 1]]

    # header, in its own well: drains to top_k bars
    set yh [expr {[lindex $high 1] + 0.75}]
    set low [list [expr {$yh - 0.5}] [expr {$yh - 0.25}]]
    set high [list [expr {$yh + 2 * $header_w + $rows_gap + 0.25}] [expr {$yh + 2 * $header_w + $rows_gap + 0.5}]]
    lassign [tail_pair p $yh $header_w $header_fingers $rows_gap [list $low $high] $xr] buses yg
    foreach y $buses { lappend leave vddr $y }
    lappend leave vbp $yg
    set ytop [list [expr {[lindex $low 0] + 0.125}] [expr {[lindex $high 0] + 0.125}]]
    foreach y $ytop { mcon_bare -1.0 $y }
    wire m1 0.29 [list -1.0 [lindex $ytop 0] -1.0 [lindex $ytop 1]]

    # well tap above the header
    set yt [expr {[lindex $high 1] + 0.4}]
    rect nsd 0 $yt $xr [expr {$yt + 0.45}]
    rect nsc 0.15 [expr {$yt + 0.14}] [expr {$xr - 0.15}] [expr {$yt + 0.31}]
    rect li 0.07 [expr {$yt + 0.14}] [expr {$xr - 0.07}] [expr {$yt + 0.31}]
    mcon_bare [expr {$xr - 0.4}] [expr {$yt + 0.225}]
    wire m1 0.29 [list [expr {$xr - 0.4}] [expr {$yt + 0.225}] [expr {$xr + 0.6}] [expr {$yt + 0.225}]]
    lappend leave vddr [expr {$yt + 0.225}]
    rect nwell -0.4 [expr {$yh - 0.4}] [expr {$xr + 0.3}] [expr {$yt + 0.65}]

    return [list $xr [lindex $ybot 0] [lindex $ytop 0] [expr {$yt + 0.65}] $leave]
}

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
# The n bank sits to the right of the core and the p bank above both, each
# with its node stack next to the core. top_k and bot_k reach the header and
# footer, beyond the p bank, through a channel between the two banks. Every
# global net leaves to the right, at x_out.

set bank_n_y   0.7
set bank_p_y   [expr {$bank_n_y + [bank_height] + 1.4}]
set channel_bot [expr {$bank_p_y - 1.05}]
set channel_top [expr {$bank_p_y - 0.55}]
set sw_y       0.25

proc draw_stage {} {
    global origin_x origin_y x_pnode x_nnode x_phalf track_p track_n y_nfet y_pfet core_nfet_w bot_bar top_bar
    global bank_p_y bank_n_y channel_bot channel_top sw_y switch_gate bank_units bank_track0 track_pitch plate_x0

    lassign [draw_core] pdrains ndrains core_right

    # p bank above, n bank to the right
    set origin_x $x_pnode; set origin_y $bank_p_y
    lassign [draw_bank] bank_width bank_height
    set x_bank_n [expr {$x_nnode + 1.2}]
    set origin_x $x_bank_n; set origin_y $bank_n_y
    draw_bank
    set origin_x 0.0; set origin_y 0.0
    wire m2 0.3 [list $x_pnode $track_p $x_pnode [expr {$bank_p_y + 0.2}]]
    wire m2 0.3 [list $x_nnode $track_n $x_nnode [expr {$bank_n_y + 0.2}] $x_bank_n [expr {$bank_n_y + 0.2}]]

    # tap of the core's pfet well, tied up to the p bank's vddr track
    set ytap [expr {[lindex $top_bar 1] + 0.3}]
    set xtap [expr {$x_phalf + 0.3}]
    rect nsd [expr {$x_phalf}] $ytap [expr {$core_right}] [expr {$ytap + 0.45}]
    rect nsc [expr {$x_phalf + 0.15}] [expr {$ytap + 0.14}] [expr {$core_right - 0.15}] [expr {$ytap + 0.31}]
    rect li [expr {$x_phalf + 0.07}] [expr {$ytap + 0.14}] [expr {$core_right - 0.07}] [expr {$ytap + 0.31}]
    rect nwell [expr {$x_phalf - 0.5}] [expr {[lindex $top_bar 1] + 0.2}] \
               [expr {$core_right + 0.5}] [expr {$ytap + 0.65}]
    mcon_bare $xtap [expr {$ytap + 0.225}]
    via1_at $xtap [expr {$ytap + 0.225}]
    set yvddr [expr {$bank_p_y + $bank_track0}]
    wire m2 0.3 [list $xtap [expr {$ytap + 0.225}] $xtap $yvddr]
    via1_at $xtap $yvddr
    wire m1 0.3 [list $xtap $yvddr [expr {$x_pnode + $plate_x0 + 0.5}] $yvddr]

    # header and footer beyond the p bank
    set xh [expr {$x_pnode + $bank_width + 3.3}]
    set yh [expr {$channel_bot - 0.125}]
    set origin_x $xh; set origin_y $yh
    lassign [draw_tails] tails_width ybot ytop tails_top leave_tails
    set origin_x 0.0; set origin_y 0.0
    set x_out [expr {$xh + $tails_width + 1.5}]

    # bot_k and top_k from the core's bars through the channel
    set xc [expr {$x_nnode + 0.575}]
    set ybar [expr {([lindex $bot_bar 0] + [lindex $bot_bar 1]) / 2.0}]
    rect li [expr {$core_right}] [lindex $bot_bar 0] [expr {$xc + 0.2}] [lindex $bot_bar 1]
    mcon_bare $xc $ybar
    via1_at $xc $ybar
    wire m2 0.3 [list $xc $ybar $xc $channel_bot [expr {$xh - 0.5}] $channel_bot]
    via1_at [expr {$xh - 0.5}] $channel_bot
    set xt [expr {$core_right + 0.5}]
    set ytb [expr {([lindex $top_bar 0] + [lindex $top_bar 1]) / 2.0}]
    rect li [expr {$core_right}] [lindex $top_bar 0] [expr {$xt + 0.2}] [lindex $top_bar 1]
    mcon_bare $xt $ytb
    wire m1 0.29 [list $xt $ytb $xt $channel_top]
    via1_at $xt $channel_top
    wire m2 0.3 [list $xt $channel_top [expr {$xh - 1.0}] $channel_top]
    via1_at [expr {$xh - 1.0}] $channel_top
    wire m1 0.29 [list [expr {$xh - 1.0}] $channel_top [expr {$xh - 1.0}] [expr {$yh + $ytop}]]

    # nets leaving to the right: {net y layer from}
    set leave {}
    foreach {net y} $leave_tails { lappend leave [list $net [expr {$y + $yh}] m1 [expr {$xh + $tails_width + 0.6}]] }
    set bits [llength $bank_units]
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend names band$bit }
    set names [concat vddr $names vss]
    set xend_n [expr {$x_bank_n + $bank_width}]
    set xend_p [expr {$x_pnode + $bank_width}]
    set k 0
    foreach net $names {
        set y [expr {$bank_n_y + $bank_track0 + $k * $track_pitch}]
        lappend leave [list $net $y m1 $xend_n]
        set y [expr {$bank_p_y + $bank_track0 + $k * $track_pitch}]
        via1_at [expr {$xend_p + 1.4}] $y
        wire m1 0.3 [list $xend_p $y [expr {$xend_p + 1.4}] $y]
        lappend leave [list $net $y m2 [expr {$xend_p + 1.4}]]
        incr k
    }

    # switch gate
    lassign $switch_gate xg yg
    wire m2 0.3 [list $xg $yg $xg $sw_y]
    lappend leave [list sw $sw_y m2 $xg]

    # every leaving net reaches x_out on its own layer
    foreach item $leave {
        lassign $item net y layer from
        wire $layer 0.3 [list $from $y $x_out $y]
    }
    return [list $x_out [expr {max($tails_top + $yh, $bank_p_y + $bank_height)}] $leave]
}

# ----------------------------------------------------------------------------
# Global legs
# ----------------------------------------------------------------------------
# Every global net runs as an L of metal3 around the stage, down to its
# bottom edge and left to its left edge at the same distance from the
# corner, so the four turned stages close each net into a square ring.
# A leaving wire stops at its own leg and drops a via there. The band legs
# come first, so that no metal2 wire passes a leg where a metal1 wire of
# another net stacks up to it.

set globals     {band0 band1 band2 band3 band4 vss vddr vbn vbp inj}
set leg_width   0.7
set leg_pitch   1.3

proc leg_position {net first} {
    global globals leg_pitch
    return [expr {$first + [lsearch $globals $net] * $leg_pitch}]
}

proc draw_legs {first leave} {
    global globals leg_width
    foreach net $globals {
        if {$net eq "inj"} continue
        set t [leg_position $net $first]
        wire m3 $leg_width [list $t 0 $t $t 0 $t]
    }
    set drops {}
    foreach item $leave {
        lassign $item net y layer from
        if {$net eq "sw"} {
            set t [leg_position inj $first]
        } else {
            set t [leg_position $net $first]
        }
        wire $layer 0.3 [list $from $y $t $y]
        if {$net ne "sw"} {
            stack $t $y $layer m3
            dict lappend drops $t $y
        }
    }

    # drops of one net closer than a pad's spacing share their metal2
    dict for {t ys} $drops {
        set ys [lsort -real $ys]
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            if {$y2 - $y1 < 0.8} { wire m2 0.4 [list $t $y1 $t $y2] }
        }
    }
    return [expr {[leg_position [lindex $globals end] $first] + $leg_width / 2.0}]
}

# tie of the switch gate to its leg, in the stage's frame
# inj is no square ring: only stage 0's switch takes the pulse, so its leg
# runs from the gate's via straight to the pin in the gap, which keeps the
# pulse generator's load to the switch gate and a short wire away from vbp.
proc draw_tie {net first} {
    global sw_y leg_width
    set t [leg_position $net $first]
    via2_at $t $sw_y
    if {$net eq "inj"} { wire m3 $leg_width [list $t $sw_y $t 0] }
}

# ----------------------------------------------------------------------------
# Links between stages
# ----------------------------------------------------------------------------
# A link crosses the gap between two stages, from the outputs on metal4 at
# u = 0 to the next stage's inputs on metal3 at u = gap, with v the
# distance from the ring's centre line. The last link crosses p and n, so
# every link has the same length: its wires take the same detour as the
# crossing wires do. link_pieces returns, for the wire leaving at a1 and the
# one leaving at a2, its {layer points} pieces in (u, v) and its via's u.

set gap 3.0

proc link_pieces {crossed} {
    global gap track_p track_n
    set a1 $track_p
    set a2 $track_n
    set jog [expr {$a2 - $a1}]
    set half [expr {$jog / 2.0}]
    set u_in 0.5
    set u_out [expr {$gap - 0.5}]
    set u_jog 1.4
    if {$crossed} {
        set first  [list m4 [list 0 $a1 $u_jog $a1 $u_jog $a2 $u_out $a2] m3 [list $u_out $a2 $gap $a2]]
        set second [list m4 [list 0 $a2 $u_in $a2] m3 [list $u_in $a2 [expr {$u_jog + 0.3}] $a2 \
                                                        [expr {$u_jog + 0.3}] $a1 $gap $a1]]
    } else {
        set low [expr {$a1 - $half}]
        set high [expr {$a2 + $half}]
        set first  [list m4 [list 0 $a1 $u_jog $a1 $u_jog $low [expr {$u_jog + 0.3}] $low \
                                  [expr {$u_jog + 0.3}] $a1 $u_out $a1] m3 [list $u_out $a1 $gap $a1]]
        set second [list m4 [list 0 $a2 $u_in $a2] m3 [list $u_in $a2 [expr {$u_jog + 0.3}] $a2 \
                                  [expr {$u_jog + 0.3}] $high [expr {$u_jog + 0.6}] $high \
                                  [expr {$u_jog + 0.6}] $a2 $gap $a2]]
    }
    return [list $first $u_out $second $u_in]
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# Stage k sits in quadrant k counter-clockwise from the upper right, turned
# by k * 90 degrees about the ring's centre, with its corner at half the gap
# from both centre lines. Its outputs p<k> and n<k> cross the gap to stage
# k + 1; from stage 3 they cross over to stage 0.

proc turn {k x y} {
    # stage frame to ring frame
    global gap
    set h [expr {$gap / 2.0}]
    set x [expr {$x + $h}]
    set y [expr {$y + $h}]
    switch [expr {$k % 4}] {
        0 { return [list $x $y] }
        1 { return [list [expr {-$y}] $x] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list $y [expr {-$x}]] }
    }
}

proc turned_wire {k layer width points} {
    set turned {}
    foreach {x y} $points { lappend turned {*}[turn $k $x $y] }
    wire $layer $width $turned
}

# link from stage k's left edge, (u, v) being (-u, v) in stage k's frame
proc draw_link {k} {
    lassign [link_pieces [expr {$k == 3}]] first u1 second u2
    foreach pieces [list $first $second] u_via [list $u1 $u2] name [list p$k n$k] {
        foreach {layer points} $pieces {
            set frame {}
            foreach {u v} $points { lappend frame [expr {-$u}] $v }
            turned_wire $k $layer 0.3 $frame
        }
        via3_at {*}[turn $k [expr {-$u_via}] [lindex [lindex $pieces 3] 1]]
        lassign [turn $k -0.15 [lindex [lindex $pieces 1] 1]] x y
        pin $name m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# global legs across the gap under stage k
proc draw_gap_legs {k first} {
    global globals gap leg_width
    foreach net $globals {
        set t [leg_position $net $first]
        if {$net eq "inj"} {
            if {$k == 0} { turned_wire $k m3 $leg_width [list $t 0 $t [expr {-$gap / 2.0 - 0.3}]] }
        } else {
            turned_wire $k m3 $leg_width [list $t 0 $t [expr {-$gap}]]
        }
        if {$k == 0} {
            lassign [turn 0 $t [expr {-$gap / 2.0}]] x y
            pin $net m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Stage, switch and tie cells are drawn in the stage frame and placed four
# times with the same turn. Stage 0 ties its switch gate to inj, the others
# tie their dummies to vss.

set stage_orient {0 270 180 90}

proc place {cell k} {
    global stage_orient
    lassign [turn $k 0 0] x y
    box values 0 0 0 0
    getcell $cell [lindex $stage_orient $k] child 0 0 parent [grid $x] [grid $y]
}

proc build_ring {folder} {
    global globals
    snap internal
    cd $folder

    load ring_switch -force
    draw_switch
    save ring_switch

    load ring_stage -force
    lassign [draw_stage] x_out y_top leave
    set first [expr {max($x_out, $y_top) + 1.0}]
    draw_legs $first $leave
    save ring_stage

    foreach net {inj vss} {
        load ring_tie_$net -force
        draw_tie $net $first
        save ring_tie_$net
    }

    load ring -force
    foreach k {0 1 2 3} {
        place ring_stage $k
        place [expr {$k == 0 ? "ring_tie_inj" : "ring_tie_vss"}] $k
    }
    foreach k {0 1 2 3} {
        place ring_switch $k
    }
    foreach k {0 1 2 3} {
        draw_link $k
        draw_gap_legs $k $first
    }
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
