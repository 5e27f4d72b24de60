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

set half_gap_x   2.0     ;# link departures between the cores
set half_gap_y   0.6     ;# link jogs between the cores
set riser_u      0.0     ;# p riser on the inner edge of the core and the p bank
set link_length  13.2    ;# every link, the longest at its shortest
set strip_height 3.0     ;# five core lines under the n bank
set strip_pitch  0.6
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
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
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
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x y} {
    square $layer $x $y 0.3
    label $name c $layer
    port make
}

# contact or via from the level named, with its pads
set cuts {
    mcon {m1 0.29 mcon 0.17}
    1    {m1 0.32 m2 0.32 via1 0.26}
    2    {m2 0.40 m3 0.70 via2 0.28}
    3    {m3 0.70 m4 0.70 via3 0.32}
}

proc via {level x y} {
    foreach {layer size} [dict get $::cuts $level] { square $layer $x $y $size }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}

proc well_tap {x y} {
    rect nsd [expr {$x - 0.225}] $y [expr {$x + 0.225}] [expr {$y + 0.45}]
    rect nsc [expr {$x - 0.085}] [expr {$y + 0.14}] [expr {$x + 0.085}] [expr {$y + 0.31}]
    square li $x [expr {$y + 0.225}] 0.33
    via mcon $x [expr {$y + 0.225}]
    via 1 $x [expr {$y + 0.225}]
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
    set top [expr {$y0 + $w}]
    rect ${type}diff [expr {$x0 - 0.15}] $y0 [expr {$x0 + $count * $pitch + 0.15}] $top

    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lappend strips $x
        rect ${type}dc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
    }

    # poly and gate bars
    switch $side {
        top    { lassign [list [expr {$top + 0.22}] [expr {$top + 0.55}] [expr {$top + 0.385}]] bar0 bar1 ygate }
        bottom { lassign [list [expr {$y0 - 0.55}] [expr {$y0 - 0.22}] [expr {$y0 - 0.385}]] bar0 bar1 ygate }
        none   { lassign [list [expr {min($y0 - 0.13, $ystop)}] [expr {max($top + 0.13, $ystop)}]] bar0 bar1 }
    }
    set contacts {}
    set k 0
    while {$k < $count} {
        set net [lindex $gates $k]
        set first $k
        while {$k + 1 < $count && [lindex $gates [expr {$k + 1}]] eq $net} { incr k }
        set xl [expr {$x0 + $first * $pitch + ($pitch - $l) / 2.0}]
        set xr [expr {$x0 + $k * $pitch + ($pitch + $l) / 2.0}]
        for {set xf $xl} {$xf < $xr} {set xf [expr {$xf + $pitch}]} {
            rect poly $xf [expr {min($y0 - 0.13, $bar0)}] [expr {$xf + $l}] [expr {max($top + 0.13, $bar1)}]
        }
        if {$side ne "none"} {
            rect poly $xl $bar0 $xr $bar1
            gate_contact [expr {($xl + $xr) / 2.0}] $ygate
            lappend contacts [list $net [expr {($xl + $xr) / 2.0}] $ygate]
        }
        incr k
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
# Core
# ----------------------------------------------------------------------------
# From the bottom: substrate tap, the switch (cell ring_switch, in the same
# frame), nfets, the gate channel, pfets and their well tap. The p half lies
# left and the n half right, on poly fingers common to both rows. Every net
# that leaves the core is a metal2 line across the whole cell, so a stage on
# either side of the ring reaches it at the same length. in_p and in_n rise
# to metal3 at their gate contacts.

set core_pitch   [finger_pitch $core_l]
set side_fingers [expr {$main_fingers + $cross_fingers}]
set y_switch     1.2
set y_nfet       [expr {$y_switch + $switch_finger_w + 0.8}]
set y_pfet       [expr {$y_nfet + $core_nfet_w + 2.25}]
set y_gate       [expr {$y_nfet + $core_nfet_w + 0.385}]
set track_p      [expr {$y_gate + 0.565}]
set track_n      [expr {$track_p + 1.3}]     ;# over the pfets, away from the p line
set x_pnode      1.0
set x_phalf      1.9
set x_nhalf      [expr {$x_phalf + $side_fingers * $core_pitch + 0.6}]
set core_right   [expr {$x_nhalf + $side_fingers * $core_pitch}]
set x_nnode      [expr {$core_right + 1.05}]
set core_w       [expr {$x_nnode + $x_pnode}]
set bot_bar      [list [expr {$y_nfet - 0.5}] [expr {$y_nfet - 0.25}]]
set top_bar      [list [expr {$y_pfet + $core_pfet_w + 0.25}] [expr {$y_pfet + $core_pfet_w + 0.5}]]
set y_ntap       [expr {[lindex $top_bar 1] + 0.3}]
set core_h       [expr {$y_ntap + 0.65}]
set bus_p        [expr {$y_switch + $switch_finger_w - 0.25}]
set bus_n        [expr {$y_switch + 0.25}]
set core_lines   [list sub 0.225 sw [expr {$y_switch - 0.385}] bot [expr {[lindex $bot_bar 0] + 0.125}] \
                       top [expr {[lindex $top_bar 0] + 0.125}] vddr [expr {$y_ntap + 0.225}]]

proc line_across {y} { rect m2 0 [expr {$y - 0.15}] $::core_w [expr {$y + 0.15}] }

# one half of the core: both rows, sources to the bars, drains to the buses
proc core_half {x0 gates mirrored nbus pbus} {
    global y_nfet y_pfet y_gate core_nfet_w core_pfet_w core_l bot_bar top_bar
    lassign [mos_row n $x0 $y_nfet $core_nfet_w $core_l $gates top] strips contacts
    mos_row p $x0 $y_pfet $core_pfet_w $core_l $gates none $y_gate
    set drains {}
    set count [llength $strips]
    set k 0
    foreach x $strips {
        if {($mirrored ? $count - 1 - $k : $k) % 2 == 0} {
            strip_to $x $y_nfet $core_nfet_w [lindex $bot_bar 0]
            strip_to $x $y_pfet $core_pfet_w [lindex $top_bar 1]
        } else {
            lappend drains $x
            via mcon $x $nbus
            via mcon $x $pbus
        }
        incr k
    }
    return [list $contacts $drains]
}

proc draw_core {} {
    global main_fingers cross_fingers core_nfet_w core_pfet_w core_h core_right
    global y_nfet y_pfet track_p track_n x_pnode x_phalf x_nhalf x_nnode bot_bar top_bar
    global y_ntap bus_p bus_n core_lines in_x

    # finger patterns from the outer end; drain buses and node columns
    set pgates [concat [lrepeat $main_fingers in_p] [lrepeat $cross_fingers n]]
    set ngates [concat [lrepeat $cross_fingers p] [lrepeat $main_fingers in_n]]
    set nbus [expr {$y_nfet + $core_nfet_w / 2.0}]
    set pbus [expr {$y_pfet + $core_pfet_w / 2.0}]
    lassign [core_half $x_phalf $pgates 0 $nbus $pbus] pcontacts pdrains
    lassign [core_half $x_nhalf $ngates 1 $nbus $pbus] ncontacts ndrains
    foreach bus [list $nbus $pbus] {
        wire m1 0.29 [list $x_pnode $bus [lindex $pdrains end] $bus]
        wire m1 0.29 [list [lindex $ndrains 0] $bus $x_nnode $bus]
    }
    wire m1 0.3 [list $x_pnode $bus_p $x_pnode $pbus]
    wire m1 0.3 [list $x_nnode $bus_n $x_nnode $pbus]

    # node lines, with the cross-coupled gates on them
    line_across $track_p
    line_across $track_n
    via 1 $x_pnode $track_p
    via 1 $x_nnode $track_n
    foreach contact [concat $pcontacts $ncontacts] {
        lassign $contact net x y
        switch $net {
            n { wire m1 0.29 [list $x $y $x $track_n]; via 1 $x $track_n }
            p { wire m1 0.29 [list $x $y $x $track_p]; via 1 $x $track_p }
            default { stack $x $y 1 3; dict set in_x $net $x }
        }
    }

    # source bars, substrate tap and well tap onto their lines
    rect li [expr {$x_phalf - 0.3}] [lindex $bot_bar 0] [expr {$core_right + 0.3}] [lindex $bot_bar 1]
    rect li [expr {$x_phalf - 0.3}] [lindex $top_bar 0] [expr {$core_right + 0.3}] [lindex $top_bar 1]
    foreach {tap cut y} [list psd psc 0 nsd nsc $y_ntap] {
        rect $tap $x_phalf $y $core_right [expr {$y + 0.45}]
        rect $cut [expr {$x_phalf + 0.15}] [expr {$y + 0.14}] [expr {$core_right - 0.15}] [expr {$y + 0.31}]
        rect li [expr {$x_phalf + 0.07}] [expr {$y + 0.14}] [expr {$core_right - 0.07}] [expr {$y + 0.31}]
    }
    rect nwell [expr {$x_phalf - 0.5}] [expr {$y_pfet - 0.35}] [expr {$core_right + 0.5}] $core_h
    foreach {net y} $core_lines {
        line_across $y
        if {$net eq "sw"} continue
        foreach x [list [expr {$x_phalf + 0.5}] [expr {$core_right - 0.5}]] {
            via mcon $x $y
            via 1 $x $y
        }
    }
}

# Injection switch or dummy, poly along y as in the core. Even strips join
# the p column and odd strips the n column. The low-threshold implant
# covers the gates only.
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
        via mcon $x [expr {$k % 2 == 0 ? $bus_p : $bus_n}]
        incr k
    }
    wire m1 0.29 [list $x_pnode $bus_p [lindex $strips [expr {$switch_fingers / 2 * 2}]] $bus_p]
    wire m1 0.29 [list [lindex $strips 1] $bus_n $x_nnode $bus_n]
    via 1 {*}[lrange [lindex $contacts 0] 1 2]
}

# ----------------------------------------------------------------------------
# Band bank of one node
# ----------------------------------------------------------------------------
# Every bit is a slice of its own: from the bottom its tracks, its switch to
# vss, its plate-bias pfet and its capacitors in a compact block. The
# plate-bias pfet's node side climbs straight to the bit's own top plate. No
# wire runs under a bottom plate, because an open plate is held at its node
# and everything under it would load the node. Bottom plates of different
# bits keep 1.34 um from each other's capacitors (capm.11), and so does the
# p riser that passes the bank's inner end. The tracks (metal1) and the
# node's bridge over the top plates (metal4) run across the whole cell.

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

proc draw_bank {} {
    global bank_units bank_rows unit_cap cap_pitch cap_space plate_margin plate_gap plate_x0
    global bank_track0 track_pitch y_bias y_ptap y_bitsw y_node caps_base y_bridge
    global bit_switch_mult bit_switch_w bit_switch_l bit_finger_w plate_bias_w plate_bias_l

    # tracks from the bottom: vddr, band0 and up, vss
    set bits [llength $bank_units]
    set vss_track [expr {$bank_track0 + ($bits + 1) * $track_pitch}]
    set yc $caps_base
    set top 0
    set px $plate_x0
    set bit 0
    foreach units $bank_units mult $bit_switch_mult {
        set pw [expr {($units + $bank_rows - 1) / $bank_rows * $cap_pitch - $cap_space + 2 * $plate_margin}]
        set ph [expr {min($units, $bank_rows) * $cap_pitch - $cap_space + 2 * $plate_margin}]
        set fingers [expr {max(1, int(ceil($mult * $bit_switch_w / $bit_finger_w - 1e-6)))}]
        set w [expr {$mult * $bit_switch_w / $fingers}]
        set width [expr {max($pw, 0.7 + $fingers * [finger_pitch $bit_switch_l] + 0.45)}]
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

        # switch to vss, sources on the tap below, drains to the plate riser
        lassign [mos_row n $xs $y_bitsw $w $bit_switch_l [lrepeat $fingers band$bit] top] strips contacts
        set ydrain [expr {$y_bitsw + $w / 2.0}]
        set k 0
        foreach x $strips {
            if {$k % 2 == 0} { strip_to $x $y_bitsw $w [expr {$y_ptap + 0.1}] } else { via mcon $x $ydrain }
            incr k
        }
        wire m1 0.29 [list $xplate $ydrain [lindex $strips [expr {$fingers - 1 + $fingers % 2}]] $ydrain]
        via 1 $xplate $ydrain
        lassign [lindex $contacts 0] net xg yg
        via 1 $xg $yg
        wire m2 0.3 [list $xg $yg $xg $track]
        via 1 $xg $track

        # plate-bias pfet above it: plate, gate, node
        lassign [mos_row p $xs $y_bias $plate_bias_w $plate_bias_l [list band$bit] bottom] strips contacts
        set ymid [expr {$y_bias + $plate_bias_w / 2.0}]
        via mcon $xs $ymid
        wire m1 0.29 [list $xs $ymid $xplate $ymid]
        via 1 $xplate $ymid
        set xnode [lindex $strips 1]
        via mcon $xnode $ymid
        wire m1 0.29 [list $xnode $ymid $xnode $y_node]
        stack $xnode $y_node 1 4
        wire m4 0.3 [list $xnode $y_node $xnode [expr {$yc + 0.5}]]
        lassign [lindex $contacts 0] net xg yg
        via 1 $xg $yg
        wire m2 0.3 [list $xg $yg $xg $track]
        via 1 $xg $track

        # plate riser to a tab under the block's corner
        wire m2 0.3 [list $xplate $ydrain $xplate [expr {$yc - 0.3}]]
        via 2 $xplate [expr {$yc - 0.3}]

        # tap to the vss track at the slice's right end
        set xtap [expr {$px + $width - 0.3}]
        via mcon $xtap [expr {$y_ptap + 0.225}]
        wire m1 0.29 [list $xtap [expr {$y_ptap + 0.225}] $xtap $vss_track]

        # well tap in the gap that follows, down to the vddr track
        set xw [expr {$px + $width + ($bit == $bits - 1 ? 0.6 : $plate_gap / 2.0)}]
        well_tap $xw $y_bias
        wire m2 0.3 [list $xw [expr {$y_bias + 0.225}] $xw $bank_track0]
        via 1 $xw $bank_track0
        set px [expr {$px + $width + $plate_gap}]
        incr bit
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
    rect nwell [expr {$plate_x0 + 0.3}] [expr {$y_bias - 0.75}] [expr {$xw + 0.5}] [expr {$y_bias + $plate_bias_w + 0.3}]
    rect m4 0 [expr {$y_bridge - 0.25}] $width [expr {$y_bridge + 0.25}]
    return [list $width $top]
}

# ----------------------------------------------------------------------------
# Header and footer
# ----------------------------------------------------------------------------
# Two footer rows share one poly bar between them, and so do the two header
# rows above, in their own well. Drains go to li bars, top_k and bot_k,
# joined at the left end by metal1; sources go to metal1 buses. Every net
# leaves on a metal2 line across the whole cell, under the global legs.

proc tail_pair {type y0 w fingers rows_gap bars xr} {
    global tail_l
    # lower row gates up, upper row poly down to the same bar
    set lower [expr {($fingers + 1) / 2}]
    set y1 [expr {$y0 + $w + $rows_gap}]
    lassign [mos_row $type 0 $y0 $w $tail_l [lrepeat $lower g] top] strips_low contacts
    lassign [mos_row $type 0 $y1 $w $tail_l [lrepeat [expr {$fingers - $lower}] g] none [expr {$y0 + $w + 0.55}]] strips_high

    # drains to the bars outside, sources to metal1 buses
    set buses {}
    foreach strips [list $strips_low $strips_high] y [list $y0 $y1] level [list [lindex $bars 0 0] [lindex $bars 1 1]] {
        set ybus [expr {$y + $w / 2.0}]
        set k 0
        foreach x $strips {
            if {$k % 2 == 1} { strip_to $x $y $w $level } else { via mcon $x $ybus }
            incr k
        }
        wire m1 0.29 [list [lindex $strips 0] $ybus [expr {$xr + 0.6}] $ybus]
        lappend buses $ybus
    }
    foreach bar $bars { rect li -1.2 [lindex $bar 0] $xr [lindex $bar 1] }
    lassign [lindex $contacts 0] net xg yg
    via 1 $xg $yg
    return [list $buses $yg]
}

# two rows of one type from y0, drains joined at x_join; returns {buses
# gate bar_y top}
proc tail_rows {type y0 w fingers x_join xr} {
    set rows_gap 0.8
    set top [expr {$y0 + 2 * $w + $rows_gap}]
    set bars [list [list [expr {$y0 - 0.5}] [expr {$y0 - 0.25}]] [list [expr {$top + 0.25}] [expr {$top + 0.5}]]]
    lassign [tail_pair $type $y0 $w $fingers $rows_gap $bars $xr] buses yg
    set ybars [list [expr {$y0 - 0.375}] [expr {$top + 0.375}]]
    foreach y $ybars { via mcon $x_join $y }
    wire m1 0.29 [list $x_join [lindex $ybars 0] $x_join [lindex $ybars 1]]
    via 1 $x_join [lindex $ybars 0]
    return [list $buses $yg [lindex $ybars 0] [expr {$top + 0.5}]]
}

proc draw_tails {} {
    global header_w header_fingers footer_w footer_fingers tail_l
    set xr [expr {(max($header_fingers, $footer_fingers) + 1) / 2 * [finger_pitch $tail_l] + 0.3}]

    # footer, with a substrate tap at its far end on its vss buses
    lassign [tail_rows n 0.5 $footer_w $footer_fingers -0.5 $xr] buses yg ybar top
    lappend lines bot $ybar vbn $yg vss [lindex $buses 0]
    set xp [expr {$xr + 0.375}]
    set yp1 [expr {$top - 0.4}]
    rect psd [expr {$xp - 0.225}] 0.4 [expr {$xp + 0.225}] $yp1
    rect psc [expr {$xp - 0.085}] 0.52 [expr {$xp + 0.085}] [expr {$yp1 - 0.12}]
    rect li [expr {$xp - 0.085}] 0.44 [expr {$xp + 0.085}] [expr {$yp1 - 0.04}]
    foreach y $buses { via mcon $xp $y }
    via 1 $xp [lindex $buses 0]

    # header in its own well, its tap joined to both buses at the right end
    set yh [expr {$top + 0.75}]
    lassign [tail_rows p $yh $header_w $header_fingers -1.0 $xr] buses yg ybar top
    lappend lines top $ybar vbp $yg vddr [lindex $buses 0]
    set yt [expr {$top + 0.4}]
    rect nsd 0 $yt $xr [expr {$yt + 0.45}]
    rect nsc 0.15 [expr {$yt + 0.14}] [expr {$xr - 0.15}] [expr {$yt + 0.31}]
    rect li 0.07 [expr {$yt + 0.14}] [expr {$xr - 0.07}] [expr {$yt + 0.31}]
    via mcon [expr {$xr - 0.4}] [expr {$yt + 0.225}]
    wire m1 0.29 [list [expr {$xr - 0.4}] [expr {$yt + 0.225}] [expr {$xr + 0.6}] [expr {$yt + 0.225}] \
                       [expr {$xr + 0.6}] [lindex $buses 0]]
    via 1 [expr {$xr + 0.6}] [lindex $buses 0]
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

proc ring_x {k u} { return [expr {[lindex $::stage_sx $k] * ($::half_gap_x + $u)}] }
proc ring_y {k v} { return [expr {[lindex $::stage_sy $k] * ($::half_gap_y + $v)}] }

# lower left corner in the ring of a slot of stage k
proc slot {k u0 u1 v0 v1} {
    return [list [expr {[lindex $::stage_sx $k] > 0 ? $::half_gap_x + $u0 : -$::half_gap_x - $u1}] \
                 [expr {[lindex $::stage_sy $k] > 0 ? $::half_gap_y + $v0 : -$::half_gap_y - $v1}]]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [grid $x] [grid $y]
}

# The bank slots are padded so that the bridge stands as far from the
# slot's middle as its node line does from the core's, which gives a node
# the same riser above and below the centre line.
proc floorplan {bank_w tails_box} {
    global core_w core_h track_p track_n y_bridge strip_height plan
    set slot_n [expr {$core_h + 2 * ($y_bridge - $track_n)}]
    set slot_p [expr {$core_h + 2 * ($y_bridge - $track_p)}]
    set above [expr {$strip_height + $slot_n + 0.5}]
    set bank_u [expr {$core_w + 6.3}]     ;# n riser and five strip risers
    set leg_u [expr {$bank_u + $bank_w + 4.0}]
    lassign $tails_box x0 y0 x1 y1
    set plan [dict create leg_u $leg_u leg_v [expr {$above + $slot_p + 1.5}] node_n [expr {$core_w + 0.6}] \
        bank_n [list $bank_u [expr {$bank_u + $bank_w}] $strip_height [expr {$strip_height + $slot_n}]] \
        bank_p [list 0 $bank_w $above [expr {$above + $slot_p}]] \
        tails [list [expr {$leg_u - 1.0}] [expr {$leg_u - 1.0 + $x1 - $x0}] [expr {$above + 4.4}] \
                    [expr {$above + 4.4 + $y1 - $y0}]]]
}

# ----------------------------------------------------------------------------
# Stage wiring
# ----------------------------------------------------------------------------
# The p line rises on metal3 at the core's inner edge into the p bank's
# bridge; the n line leaves the other way to the n bank. The other core
# lines drop to a strip under the n bank and run out to their legs, or to
# the tails under the legs.

proc leg_x {k net} {
    return [ring_x $k [expr {[dict get $::plan leg_u] + [lsearch $::globals $net] * $::leg_pitch}]]
}

proc to_leg {k net layer x y} {
    set xl [leg_x $k $net]
    wire $layer 0.3 [list $x $y $xl $y]
    stack $xl $y [expr {$layer eq "m1" ? 1 : 2}] 3
}

proc draw_stage {k bank_w tails_box tails_lines} {
    global core_w core_h track_p track_n y_bridge core_lines riser_u strip_pitch
    global stage_sx stage_sy bank_track0 track_pitch bank_units plan
    set sx [lindex $stage_sx $k]
    lassign [slot $k 0 $core_w 0 $core_h] cx cy
    set outer [expr {$sx > 0 ? $cx + $core_w : $cx}]
    place ring_core $cx $cy

    # banks; {inner end, outer end, bridge, bottom}
    foreach bank {bank_n bank_p} {
        lassign [slot $k {*}[dict get $plan $bank]] bx by
        place ring_bank $bx $by
        dict set ends $bank [list [expr {$sx > 0 ? $bx : $bx + $bank_w}] \
            [expr {$sx > 0 ? $bx + $bank_w : $bx}] [expr {$by + $y_bridge}] $by]
    }

    # p and n nodes to their banks
    set xr [ring_x $k $riser_u]
    set y [expr {$cy + $track_p}]
    set ybridge [lindex [dict get $ends bank_p] 2]
    via 2 $xr $y
    wire m3 0.3 [list $xr $y $xr $ybridge]
    via 3 $xr $ybridge
    pin p$k m3 $xr [expr {($y + $ybridge) / 2.0}]
    lassign [dict get $ends bank_n] bank_in bank_out ybridge
    set xn [ring_x $k [dict get $plan node_n]]
    set y [expr {$cy + $track_n}]
    wire m2 0.3 [list $outer $y $xn $y]
    stack $xn $y 2 3
    wire m3 0.3 [list $xn $y $xn $ybridge]
    via 3 $xn $ybridge
    wire m4 0.5 [list $xn $ybridge $bank_in $ybridge]
    pin n$k m3 $xn [expr {($y + $ybridge) / 2.0}]

    # core lines to the strip, the line nearest the strip first
    set order {sub sw bot top vddr}
    if {[lindex $stage_sy $k] < 0} { set order [lreverse $order] }
    set position 0
    foreach net $order {
        set y [expr {$cy + [dict get $core_lines $net]}]
        set xv [ring_x $k [expr {$core_w + 1.6 + $position}]]
        set ys [ring_y $k [expr {0.3 + $strip_pitch * $position}]]
        wire m2 0.3 [list $outer $y $xv $y]
        via 2 $xv $y
        wire m3 0.3 [list $xv $y $xv $ys]
        via 2 $xv $ys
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
    set names vddr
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
            via 2 $xv $ys
            wire m3 0.3 [list $xv $ys $xv $y]
            via 2 $xv $y
            wire m2 0.3 [list $xv $y $tails_in $y]
        } else {
            via 2 [leg_x $k $net] $y
        }
    }
}

# ----------------------------------------------------------------------------
# Links between stages
# ----------------------------------------------------------------------------
# The cores sit in a square round the centre, so link 0 to 1 runs west, 1 to
# 2 south, 2 to 3 east and 3 to 0 north, where p and n cross. A link leaves
# its node line on a via and lands on the next core's input stack.
# Horizontal links run on metal4 and set their length by where they leave
# the line; vertical links run on metal3 with a metal4 jog between the
# cores, whose length sets theirs.

proc draw_links {} {
    global core_w core_h track_p track_n y_gate in_x link_length half_gap_x half_gap_y
    set width [expr {2 * $half_gap_x + $core_w}]
    set through [expr {$link_length - 2 * $half_gap_y - $core_h}]

    # from, to, line, input, side of the jog
    foreach {from to line input side} [list \
            0 1 $track_p in_p 0   0 1 $track_n in_n 0 \
            2 3 $track_p in_p 0   2 3 $track_n in_n 0 \
            1 2 $track_p in_p 1   1 2 $track_n in_n 1 \
            3 0 $track_p in_n -1  3 0 $track_n in_p -1] {
        lassign [slot $from 0 $core_w 0 $core_h] ax ay
        lassign [slot $to 0 $core_w 0 $core_h] bx by
        set xi [expr {$bx + [dict get $in_x $input]}]
        set yo [expr {$ay + $line}]
        set yi [expr {$by + $y_gate}]
        set drop [expr {$line - $y_gate}]
        switch $from {
            0 { set xo [expr {$ax + $link_length - $drop - $width + [dict get $in_x $input]}] }
            2 { set xo [expr {$ax + $width + [dict get $in_x $input] + $drop - $link_length}] }
            1 { set xo [expr {$xi + $side * ($through - $drop)}] }
            3 { set xo [expr {$xi + $side * ($through + $drop)}] }
        }
        wire m2 0.3 [list [expr {min(max($xo, $ax), $ax + $core_w)}] $yo $xo $yo]
        via 2 $xo $yo
        if {$side == 0} {
            via 3 $xo $yo
            wire m4 0.3 [list $xo $yo $xi $yo]
            via 3 $xi $yo
            wire m3 0.3 [list $xi $yo $xi $yi]
        } else {
            wire m3 0.3 [list $xo $yo $xo 0]
            via 3 $xo 0
            wire m4 0.3 [list $xo 0 $xi 0]
            via 3 $xi 0
            wire m3 0.3 [list $xi 0 $xi $yi]
        }
    }
}

# ----------------------------------------------------------------------------
# Global rings
# ----------------------------------------------------------------------------
# Each global net is a square ring of metal3 round the ring, labelled at the
# top, onto whose sides the stages drop.

proc draw_rings {} {
    global globals leg_pitch leg_width plan half_gap_x half_gap_y
    foreach net $globals {
        set offset [expr {[lsearch $globals $net] * $leg_pitch}]
        set x [expr {$half_gap_x + [dict get $plan leg_u] + $offset}]
        set y [expr {$half_gap_y + [dict get $plan leg_v] + $offset}]
        wire m3 $leg_width [list -$x -$y $x -$y $x $y -$x $y -$x -$y]
        pin $net m3 0 $y
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

proc build_ring {folder} {
    global core_w core_h
    snap internal
    cd $folder
    foreach cell {core switch bank tails} {
        load ring_$cell -force
        set drawn($cell) [draw_$cell]
        select top cell
        set box($cell) [lmap value [box values] { expr {$value / 200.0} }]
        save ring_$cell
    }

    load ring -force
    floorplan [lindex $drawn(bank) 0] $box(tails)
    foreach k {0 1 2 3} {
        draw_stage $k [lindex $drawn(bank) 0] $box(tails) $drawn(tails)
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
