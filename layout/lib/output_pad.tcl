# ==============================================================================
# output_pad.tcl  Standard two-stage output pad, full or half drive
# ==============================================================================

namespace eval skidpad {

    # Design values of the output pad, um
    variable pad_rules {
        ring_width      1.0
        edge_clear      0.8
        channel_space   0.28
        hv_well         0.62
        entry_gap       2.0
        drain_gap       0.8
        bar_gap         0.1
        bar_width       0.6
        bar_to_ring     0.3
        end_clear       0.55
        plate_reach     0.26
        channel_width   1.0
        link_width      0.9
        strap_width     8.0
        comb_fingers    10
        slit_column     28.0
        tm2_run         46.0
        tap_reach       10.0
        block_base      1.0
        nmos_top_margin 0.5
    }

    # Left edge of the active area of each core-side device, and the x of
    # the lvl wire from the level-up down to stage 1, um
    variable core_places {
        MPRE_N     20.0
        MPRE_P     44.0
        MPULL_A    12.0
        MPULL_B    16.0
        MBUF_N     20.0
        MINV_N     48.0
        MLATCH_A   24.0
        MLATCH_B   27.0
        MBUF_P     30.0
        MINV_P     52.0
        lvl_wire   34.0
    }

    # x ranges of the via blocks that join the layers of each rail
    variable stitch_blocks {{6 10} {16 20} {26 30} {50 54} {60 64} {70 74}}

    variable plan {}
}

proc skidpad::pad_rule {name} {
    variable pad_rules
    return [dict get $pad_rules $name]
}

proc skidpad::plan_value {name} {
    variable plan
    return [dict get $plan $name]
}

proc skidpad::plan_set {name value} {
    variable plan
    dict set plan $name $value
}

proc skidpad::place_of {name} {
    variable core_places
    return [dict get $core_places $name]
}

proc skidpad::size_of {sizes instance key} {
    if {![dict exists $sizes $instance]} {
        error "size table has no device $instance"
    }
    set entry [dict get $sizes $instance]
    if {![dict exists $entry $key]} {
        error "size table entry $instance has no $key"
    }
    return [dict get $entry $key]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Bands and x ranges of the cell, from the frame and the stage 2 sizes
proc skidpad::make_plan {sizes} {
    variable plan
    variable wide_space
    set width [cell_width]
    set depth [frame_value strip_depth]
    set ring [pad_rule ring_width]
    set well [pad_rule hv_well]
    set plan [dict create width $width]

    # x ranges shared by both stage 2 blocks
    set outer [expr {$depth + [pad_rule edge_clear]}]
    set link0 [expr {$depth + 0.1}]
    dict set plan link [list $link0 [expr {$link0 + [pad_rule link_width]}]]
    dict set plan outer $outer
    set n_iso_tie0 [expr {$outer + $well}]
    set channel0 [expr {$n_iso_tie0 + $ring + [pad_rule channel_space]}]
    set channel1 [expr {$channel0 + [pad_rule channel_width]}]
    dict set plan channel_left [list $channel0 $channel1]
    dict set plan channel_right [list [expr {$width - $channel1}] [expr {$width - $channel0}]]
    set comb0 [expr {$channel1 + $wide_space + 0.1}]
    dict set plan comb_x [list $comb0 [expr {$width - $comb0}]]

    # Stage 2 PMOS block: P+ isolator, well, N+ ring, fingers
    set p_ring_in [expr {$outer + $ring + 2.0 * $well + $ring}]
    set p_finger [expr {[size_of $sizes MOUT_PA w] / [size_of $sizes MOUT_PA ng]}]
    set base [pad_rule block_base]
    set p_iso [list $outer $base [expr {$width - $outer}] 0]
    set p_ring_y0 [expr {$base + $ring + 2.0 * $well}]
    set p_activ_y0 [expr {$p_ring_y0 + $ring + [pad_rule drain_gap]}]
    set p_activ_y1 [expr {$p_activ_y0 + $p_finger}]
    set p_bar_y0 [expr {$p_activ_y1 + [pad_rule bar_gap]}]
    set p_bar_y1 [expr {$p_bar_y0 + [pad_rule bar_width]}]
    set p_ring_y1 [expr {$p_bar_y1 + [pad_rule bar_to_ring] + $ring}]
    set p_iso_y1 [expr {$p_ring_y1 + 2.0 * $well + $ring}]
    lset p_iso 3 $p_iso_y1
    dict set plan p_iso $p_iso
    dict set plan p_well [list [expr {$outer + $ring + $well}] [expr {$base + $ring + $well}] \
                              [expr {$width - $outer - $ring - $well}] [expr {$p_iso_y1 - $ring - $well}]]
    dict set plan p_ring [list [expr {$p_ring_in - $ring}] $p_ring_y0 \
                              [expr {$width - $p_ring_in + $ring}] $p_ring_y1]
    dict set plan p_activ [list [expr {$p_ring_in + [pad_rule entry_gap]}] $p_activ_y0 \
                               [expr {$width - $p_ring_in - [pad_rule entry_gap]}] $p_activ_y1]
    dict set plan p_bar [list $p_bar_y0 $p_bar_y1]
    dict set plan p_finger $p_finger

    # Stage 2 NMOS block, hung below the top gap of the iovdd rails
    set n_ring_in [expr {$outer + 2.0 * $well + $ring + $well + $ring}]
    set n_finger [expr {[size_of $sizes MOUT_NA w] / [size_of $sizes MOUT_NA ng]}]
    set top_gap [rail_gap Metal3 iovdd iovss]
    set n_top [expr {[lindex $top_gap 0] + [pad_rule nmos_top_margin]}]
    set n_ring_y1 [expr {$n_top - $ring - 3.0 * $well}]
    set n_activ_y1 [expr {$n_ring_y1 - $ring - [pad_rule drain_gap]}]
    set n_activ_y0 [expr {$n_activ_y1 - $n_finger}]
    set n_bar_y1 [expr {$n_activ_y0 - [pad_rule bar_gap]}]
    set n_bar_y0 [expr {$n_bar_y1 - [pad_rule bar_width]}]
    set n_ring_y0 [expr {$n_bar_y0 - [pad_rule bar_to_ring] - $ring}]
    set n_iso_y0 [expr {$n_ring_y0 - $well - $ring - 2.0 * $well}]
    dict set plan n_iso [list $outer $n_iso_y0 [expr {$width - $outer}] $n_top]
    dict set plan n_ring [list [expr {$n_ring_in - $ring}] $n_ring_y0 \
                              [expr {$width - $n_ring_in + $ring}] $n_ring_y1]
    dict set plan n_activ [list [expr {$n_ring_in + [pad_rule entry_gap]}] $n_activ_y0 \
                               [expr {$width - $n_ring_in - [pad_rule entry_gap]}] $n_activ_y1]
    dict set plan n_bar [list $n_bar_y0 $n_bar_y1]
    dict set plan n_finger $n_finger

    # Free bands of the rail layers
    dict set plan comb_y [rail_gap Metal3 iovss iovdd]
    dict set plan top_gap $top_gap

    # The level-up gets its own substrate region, which starts above the
    # P+ strip of the substrate band
    set band_top 0.0
    foreach strip [frame_value strips] {
        lassign $strip layer y0 y1
        if {$layer eq "pSD" && $y0 < [lindex $top_gap 1]} {
            set band_top [expr {max($band_top, $y1)}]
        }
    }
    dict set plan digital_y [expr {$band_top + 0.65}]
    dict set plan pad_box [pad_pin_box]
    set strap0 [expr {$width / 2.0 - [pad_rule strap_width] / 2.0}]
    dict set plan strap_x [list $strap0 [expr {$strap0 + [pad_rule strap_width]}]]

    # Every point of a finger must lie within the tap reach of its guard
    # ring, which only the ring sides above and below the row can give
    set bar_end [expr {[pad_rule bar_gap] + [pad_rule bar_width] + [pad_rule bar_to_ring]}]
    set ring_gap [expr {max($bar_end, [pad_rule drain_gap])}]
    foreach name {PMOS NMOS} finger [list $p_finger $n_finger] {
        set reach [expr {$finger / 2.0 + $ring_gap}]
        if {$reach > [pad_rule tap_reach]} {
            error [format "stage 2 %s fingers of %.2f um leave %.2f um to the guard ring, over the %.1f um tap reach" \
                       $name $finger $reach [pad_rule tap_reach]]
        }
    }

    # Room for the source plates and their via rows beside the rail gap
    lassign [dict get $plan comb_y] gap0 gap1
    if {$p_iso_y1 + 2.0 + 4.0 > $gap0 || $n_iso_y0 - 2.6 - 4.0 < $gap1} {
        error "stage 2 blocks leave no room for their source plates at the rail gap $gap0 to $gap1"
    }
    return $plan
}

# ------------------------------------------------------------------------------
# Stage 2 output devices
# ------------------------------------------------------------------------------

# One stage 2 block: a row of single-finger devices spread over the active
# range, half A on the left and half B on the right. Sources meet a plate at
# the gate bar end, drains a plate at the other end. Returns the gate
# contact pads {left right} as {x0 y0 x1 y1}.
proc skidpad::output_row {type half_w half_ng l activ bar source_end} {
    set ccols 2
    set count [expr {2 * $half_ng}]
    set finger [expr {$half_w / $half_ng}]
    set geometry [finger_geometry $l 1 $ccols]
    set device_width [dict get $geometry width]
    lassign $activ ax0 ay0 ax1 ay1
    set step [expr {($ax1 - $ax0 - $device_width) / ($count - 1)}]
    if {$step < $device_width + 0.6} {
        error "$count stage 2 fingers of $type do not fit in [expr {$ax1 - $ax0}] um"
    }
    set cover [contact_cover $finger [pad_rule end_clear]]
    set full [expr {$finger - 2.0 * [rule diff_surround]}]
    set column [expr {$full * $cover / 100.0}]
    set column_y0 [expr {($ay0 + $ay1) / 2.0 - $column / 2.0}]
    set column_y1 [expr {$column_y0 + $column}]
    set reach [pad_rule plate_reach]
    lassign $bar bar_y0 bar_y1

    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set x0 [snap [expr {$ax0 + $index * $step}]]
        place_fet $type $finger $l 1 $x0 $ay0 ccols $ccols diffcov $cover
        lappend gates [gate_range $geometry $x0 $l 0]
        foreach k {0 1} role {source drain} {
            lassign [stripe_range $geometry $x0 $k] c0 c1
            set m0 [expr {$c0 - 0.05}]
            set m1 [expr {$c1 + 0.05}]
            rect m1 $m0 $column_y0 $m1 $column_y1
            rect m2 $m0 $column_y0 $m1 $column_y1
            via 1 $m0 $column_y0 $m1 $column_y1
            set to_top [expr {($role eq "source") == ($source_end eq "top")}]
            if {$to_top} {
                set e0 [expr {$column_y1 - 0.1}]
                set e1 [expr {$ay1 - $reach + 0.1}]
            } else {
                set e0 [expr {$ay0 + $reach - 0.1}]
                set e1 [expr {$column_y0 + 0.1}]
            }
            rect m2 $m0 $e0 $m1 $e1
            if {$role eq "source"} {
                rect m1 $m0 $e0 $m1 $e1
            }
        }
    }

    # Gate bars, one per half, reaching past the row ends to a contact pad
    set pad_in [expr {[pad_rule entry_gap] - 0.4}]
    set left_x0 [expr {$ax0 - $pad_in}]
    set right_x1 [expr {$ax1 + $pad_in}]
    set half_a_end [lindex $gates [expr {$half_ng - 1}] 1]
    set half_b_start [lindex $gates $half_ng 0]
    rect poly $left_x0 $bar_y0 $half_a_end $bar_y1
    rect poly $half_b_start $bar_y0 $right_x1 $bar_y1
    set pads {}
    foreach pad_x0 [list $left_x0 [expr {$right_x1 - 0.6}]] {
        set pad_x1 [expr {$pad_x0 + 0.6}]
        rect pc [expr {$pad_x0 + 0.07}] [expr {$bar_y0 + 0.07}] \
            [expr {$pad_x1 - 0.07}] [expr {$bar_y1 - 0.07}]
        set pad [list $pad_x0 [expr {$bar_y0 - 0.1}] $pad_x1 [expr {$bar_y1 + 0.1}]]
        rect m1 {*}$pad
        lappend pads $pad
    }
    return $pads
}

proc skidpad::stage2_pmos {sizes} {
    set ring [pad_rule ring_width]
    guard_ring p_hv {*}[plan_value p_iso] $ring
    rect nwell {*}[plan_value p_well]
    guard_ring n_hv {*}[plan_value p_ring] $ring
    set half_w [size_of $sizes MOUT_PA w]
    if {[size_of $sizes MOUT_PB w] != $half_w || [size_of $sizes MOUT_PB ng] != [size_of $sizes MOUT_PA ng]} {
        error "MOUT_PA and MOUT_PB must be equal halves"
    }
    return [output_row [size_of $sizes MOUT_PA type] $half_w [size_of $sizes MOUT_PA ng] \
                [size_of $sizes MOUT_PA l] [plan_value p_activ] [plan_value p_bar] top]
}

proc skidpad::stage2_nmos {sizes} {
    set ring [pad_rule ring_width]
    nwell_isolator {*}[plan_value n_iso] $ring
    guard_ring p_hv {*}[plan_value n_ring] $ring
    set half_w [size_of $sizes MOUT_NA w]
    if {[size_of $sizes MOUT_NB w] != $half_w || [size_of $sizes MOUT_NB ng] != [size_of $sizes MOUT_NA ng]} {
        error "MOUT_NA and MOUT_NB must be equal halves"
    }
    return [output_row [size_of $sizes MOUT_NA type] $half_w [size_of $sizes MOUT_NA ng] \
                [size_of $sizes MOUT_NA l] [plan_value n_activ] [plan_value n_bar] bottom]
}

# Gate pad of half B: to the pre channel for full drive, or to the guard
# ring beside it, which is the half's own source rail, for half drive
proc skidpad::drive_strap {drive pad ring_box} {
    lassign $pad x0 y0 x1 y1
    switch -- $drive {
        full {
            lassign [plan_value channel_right] c0 c1
            rect m2 $x0 $y0 $c1 $y1
            via 1 $x0 $y0 $x1 $y1
        }
        half {
            set ring_x0 [expr {[lindex $ring_box 2] - [pad_rule ring_width]}]
            rect m1 $x1 [expr {$y0 + 0.15}] [expr {$ring_x0 + 0.2}] [expr {$y1 - 0.15}]
        }
    }
}

proc skidpad::gate_stub_left {pad} {
    lassign $pad x0 y0 x1 y1
    lassign [plan_value channel_left] c0 c1
    rect m2 $c0 $y0 $x1 $y1
    via 1 $x0 $y0 $x1 $y1
}

# ------------------------------------------------------------------------------
# Plates, comb and pad connection
# ------------------------------------------------------------------------------

# Fingers of the source comb as {x0 x1 net}, left to right
proc skidpad::comb_fingers {} {
    variable wide_space
    lassign [plan_value comb_x] cx0 cx1
    set count [pad_rule comb_fingers]
    set finger [expr {($cx1 - $cx0 - ($count - 1) * $wide_space) / $count}]
    set fingers {}
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$cx0 + $index * ($finger + $wide_space)}]
        lappend fingers [list $x0 [expr {$x0 + $finger}] \
                             [expr {$index % 2 == 0 ? "iovdd" : "iovss"}]]
    }
    return $fingers
}

# Columns of a source plate of one net, split by slits through the comb
# fingers of the other net so that no column is wider than the slit rule
# allows
proc skidpad::plate_columns {net} {
    variable wide_space
    lassign [plan_value comb_x] cx0 cx1
    set columns {}
    set start $cx0
    set previous {}
    foreach finger [comb_fingers] {
        lassign $finger x0 x1 finger_net
        if {$finger_net eq $net} {
            continue
        }
        set centre [expr {($x0 + $x1) / 2.0}]
        if {$centre - $start > [pad_rule slit_column] && $previous ne ""} {
            lappend columns [list $start [expr {$previous - $wide_space / 2.0}]]
            set start [expr {$previous + $wide_space / 2.0}]
        }
        set previous $centre
    }
    if {$cx1 - $start > [pad_rule slit_column]} {
        lappend columns [list $start [expr {$previous - $wide_space / 2.0}]]
        set start [expr {$previous + $wide_space / 2.0}]
    }
    lappend columns [list $start $cx1]
    return $columns
}

proc skidpad::stage2_plates {} {
    variable wide_space
    lassign [plan_value comb_y] gy0 gy1
    lassign [plan_value pad_box] px0 py0 px1 py1
    set reach [pad_rule plate_reach]
    set ring [pad_rule ring_width]

    # PMOS drains down to the pad pin, on Metal2 over the rings
    lassign [plan_value p_activ] ax0 ay0 ax1 ay1
    rect m2 [expr {$ax0 - 0.6}] $py0 [expr {$ax1 + 0.6}] [expr {$ay0 + $reach}]

    # PMOS sources up to the comb; Metal1 stops short of the P+ isolator
    lassign [plan_value p_iso] ix0 iy0 ix1 iy1
    set plate_y0 [expr {$ay1 - $reach}]
    set band_y1 [expr {$iy1 + 2.0}]
    rect m2 [expr {$ax0 - 0.6}] $plate_y0 [expr {$ax1 + 0.6}] $band_y1
    rect m1 [expr {$ax0 - 0.6}] $plate_y0 [expr {$ax1 + 0.6}] [expr {$iy1 - $ring - $wide_space}]
    rect m1 [expr {$ax0 - 0.6}] [expr {$iy1 + $wide_space}] [expr {$ax1 + 0.6}] $band_y1
    foreach column [plate_columns iovdd] {
        lassign $column x0 x1
        rect m2 $x0 [expr {$iy1 + 0.8}] $x1 $gy0
        rect m1 $x0 [expr {$iy1 + $wide_space}] $x1 $gy0
        via 1 $x0 [expr {$gy0 - 4.0}] $x1 $gy0
    }

    # NMOS sources down to the comb; Metal1 stops short of the N-well isolator
    lassign [plan_value n_activ] bx0 by0 bx1 by1
    lassign [plan_value n_iso] nx0 ny0 nx1 ny1
    set tie0 [expr {$ny0 + [pad_rule hv_well]}]
    set tie1 [expr {$tie0 + $ring}]
    set plate_y1 [expr {$by0 + $reach}]
    set band_y0 [expr {$tie0 - $wide_space - 2.0}]
    rect m2 [expr {$bx0 - 0.6}] $band_y0 [expr {$bx1 + 0.6}] $plate_y1
    rect m1 [expr {$bx0 - 0.6}] $band_y0 [expr {$bx1 + 0.6}] [expr {$tie0 - $wide_space}]
    rect m1 [expr {$bx0 - 0.6}] [expr {$tie1 + $wide_space}] [expr {$bx1 + 0.6}] $plate_y1
    foreach column [plate_columns iovss] {
        lassign $column x0 x1
        rect m2 $x0 $gy1 $x1 [expr {$band_y0 + 0.6}]
        rect m1 $x0 $gy1 $x1 [expr {$band_y0 + 0.6}]
        via 1 $x0 $gy1 $x1 [expr {$gy1 + 4.0}]
    }

    # NMOS drains up into the top gap
    lassign [plan_value top_gap] ty0 ty1
    rect m2 [expr {$bx0 - 0.6}] [expr {$by1 - $reach}] [expr {$bx1 + 0.6}] $ty0
}

# Alternate fingers of the two source plates in the rail gap between the
# iovss and iovdd rails, each under tongues of its own rails
proc skidpad::source_comb {} {
    variable wide_space
    lassign [plan_value comb_y] gy0 gy1
    set low [expr {$gy0 + $wide_space}]
    set high [expr {$gy1 - $wide_space}]
    foreach finger [comb_fingers] {
        lassign $finger x0 x1 net
        if {$net eq "iovdd"} {
            # PMOS plate below, iovdd rail above
            rect m1 $x0 [expr {$gy0 - 0.6}] $x1 $high
            rect m2 $x0 [expr {$gy0 - 0.6}] $x1 $high
            via 1 $x0 $gy0 $x1 $high
            foreach level {3 4 5} {
                rect [metal_type $level] $x0 $low $x1 [expr {$gy1 + 0.5}]
            }
        } else {
            # NMOS plate above, iovss rail below
            rect m1 $x0 $low $x1 [expr {$gy1 + 0.6}]
            rect m2 $x0 $low $x1 [expr {$gy1 + 0.6}]
            via 1 $x0 $low $x1 $gy1
            foreach level {3 4 5} {
                rect [metal_type $level] $x0 [expr {$gy0 - 0.5}] $x1 $high
            }
        }
        via_stack 2 5 $x0 $low $x1 $high
    }
}

# Pad pin block, the pad strap on the TopMetal layers, and the bars in the
# top gap that collect the NMOS drains
proc skidpad::pad_connection {} {
    variable wide_space
    variable opening_space
    lassign [plan_value pad_box] px0 py0 px1 py1
    lassign [plan_value strap_x] sx0 sx1
    lassign [plan_value top_gap] ty0 ty1
    lassign [plan_value n_activ] bx0 by0 bx1 by1
    lassign [plan_value p_activ] ax0 ay0 ax1 ay1

    # Free height above the pad pin on each layer
    set bottom_rail_y0 {}
    foreach level {3 4 5 6 7} {
        set layer [lindex $skidpad::kit_metals [expr {$level - 1}]]
        set first [lindex [rails_on $layer] 0 0]
        set space [expr {$level >= 6 ? [dict get $opening_space $layer] : $wide_space}]
        dict set bottom_rail_y0 $level [expr {$first - $space}]
    }
    foreach level {3 4 5 6 7} {
        rect [metal_type $level] $px0 $py0 $px1 [dict get $bottom_rail_y0 $level]
    }
    via 2 $px0 $py0 $px1 $py1
    via 2 [expr {$ax0 - 0.6}] $py0 [expr {$ax1 + 0.6}] [expr {$ay0 + [pad_rule plate_reach]}]
    via_stack 3 5 $px0 $py0 $px1 [dict get $bottom_rail_y0 3]
    via 5 $px0 $py0 $px1 [dict get $bottom_rail_y0 6]
    via 6 $px0 $py0 $px1 [dict get $bottom_rail_y0 6]

    # Bars in the top gap
    set bar_x0 [expr {$bx0 + 2.3}]
    set bar_x1 [expr {$bx1 - 2.3}]
    set low [expr {$ty0 + $wide_space}]
    set high [expr {$ty1 - $wide_space}]
    rect m2 $bar_x0 [expr {$ty0 - 1.0}] $bar_x1 $high
    foreach level {3 4 5} {
        rect [metal_type $level] $bar_x0 $low $bar_x1 $high
    }
    via_stack 2 5 $bar_x0 $low $bar_x1 $high
    set middle [expr {($ty0 + $ty1) / 2.0}]
    set tm1_gap [rail_gap TopMetal1 iovdd iovss $middle]
    set tm1_y0 [expr {[lindex $tm1_gap 0] + [dict get $opening_space TopMetal1]}]
    set tm1_y1 [expr {[lindex $tm1_gap 1] - [dict get $opening_space TopMetal1]}]
    set tm2_gap [rail_gap TopMetal2 iovdd iovss $middle]
    set tm2_y0 [expr {[lindex $tm2_gap 0] + [dict get $opening_space TopMetal2]}]
    set tm2_y1 [expr {[lindex $tm2_gap 1] - [dict get $opening_space TopMetal2]}]
    rect m6 $bar_x0 $tm1_y0 $bar_x1 $tm1_y1
    via 5 $bar_x0 $tm1_y0 $bar_x1 $tm1_y1

    # A longer TopMetal2 bar would run beside the rails for more than 50 um,
    # where TopMetal2 needs 5 um of space
    set tm2_x0 [expr {([cell_width] - [pad_rule tm2_run]) / 2.0}]
    set tm2_x1 [expr {$tm2_x0 + [pad_rule tm2_run]}]
    rect m7 $tm2_x0 $tm2_y0 $tm2_x1 $tm2_y1
    via 6 $tm2_x0 $tm1_y0 $tm2_x1 $tm1_y1

    # Strap from the pad pin to the bars
    rect m6 $sx0 $py0 $sx1 $tm1_y1
    rect m7 $sx0 $py0 $sx1 $tm2_y1
    via 6 $sx0 $py0 $sx1 $tm1_y1
    return [list $bar_x0 $bar_x1 $tm1_y1 $tm2_y1]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# Via stack from Metal1 up to the rails of one net on Metal3, wherever the
# column x0..x1 over y0..y1 lies under such a rail
proc skidpad::down_to_rails {net x0 y0 x1 y1} {
    foreach rail [rails_of $net Metal3] {
        lassign $rail r0 r1
        set v0 [expr {max($y0, $r0 + 0.3)}]
        set v1 [expr {min($y1, $r1 - 0.3)}]
        if {$v1 - $v0 > 0.5} {
            rect m2 $x0 $v0 $x1 $v1
            via 1 $x0 $v0 $x1 $v1
            via 2 $x0 $v0 $x1 $v1
        }
    }
}

# Guard rings of stage 2 to their rails, the iovss rails to each other, and
# the iovdd rails to each other
proc skidpad::ring_ties {} {
    set ring [pad_rule ring_width]
    set well [pad_rule hv_well]

    # P+ isolator and the iovss link along the left edge
    lassign [plan_value p_iso] ix0 iy0 ix1 iy1
    lassign [plan_value link] l0 l1
    set top_iovss [lindex [rails_of iovss Metal3] end]
    rect m2 $l0 [expr {$iy0 + $ring}] [expr {$ix0 + $ring}] [expr {$iy1 - $ring}]
    via 1 $ix0 [expr {$iy0 + $ring}] [expr {$ix0 + $ring}] [expr {$iy1 - $ring}]
    rect m2 $l0 [expr {$iy0 + $ring}] $l1 [expr {[lindex $top_iovss 1] - 0.3}]
    foreach rail [rails_of iovss Metal3] {
        lassign $rail r0 r1
        via 2 $l0 [expr {$r0 + 0.3}] $l1 [expr {$r1 - 0.3}]
    }
    down_to_rails iovss [expr {$ix1 - $ring}] [expr {$iy0 + $ring}] $ix1 [expr {$iy1 - $ring}]

    # N-well isolator to the iovdd rails at both sides
    lassign [plan_value n_iso] nx0 ny0 nx1 ny1
    set tie0 [expr {$nx0 + $well}]
    down_to_rails iovdd $tie0 [expr {$ny0 + $well}] [expr {$tie0 + $ring}] [expr {$ny1 - $well}]
    down_to_rails iovdd [expr {$nx1 - $well - $ring}] [expr {$ny0 + $well}] \
        [expr {$nx1 - $well}] [expr {$ny1 - $well}]

    # Rails of one net across the narrow gaps between them
    foreach net {iovss iovdd} {
        set rails [rails_of $net Metal3]
        for {set index 0} {$index < [llength $rails] - 1} {incr index} {
            set gap0 [lindex $rails $index 1]
            set gap1 [lindex $rails [expr {$index + 1}] 0]
            if {$gap1 - $gap0 > 3.0} {
                continue
            }
            foreach block {{10 30} {50 70}} {
                lassign $block x0 x1
                foreach level {3 4 5} {
                    rect [metal_type $level] $x0 [expr {$gap0 - 0.5}] $x1 [expr {$gap1 + 0.5}]
                }
            }
        }
    }
}

# Core rails: Metal3 of vdd and vss lies beside, not under, their Metal4,
# so a Metal4 tongue of each reaches over its own Metal3 rail
proc skidpad::core_rail_ties {} {
    variable wide_space
    set vdd3 [lindex [rails_of vdd Metal3] 0]
    set vss3 [lindex [rails_of vss Metal3] 0]
    set vdd4 [lindex [rails_of vdd Metal4] 0]
    set vss4 [lindex [rails_of vss Metal4] 0]
    foreach net {vdd vss} block {{10 20} {60 70}} {
        lassign $block x0 x1
        if {$net eq "vdd"} {
            set y0 [expr {[lindex $vdd4 1] - 1.0}]
            set y1 [expr {[lindex $vss4 0] - $wide_space}]
            set overlap [list [lindex $vdd3 0] $y1]
        } else {
            set y0 [expr {[lindex $vdd4 1] + $wide_space}]
            set y1 [expr {[lindex $vss4 0] + 1.0}]
            set overlap [list $y0 [lindex $vss3 1]]
        }
        if {[lindex $overlap 1] - [lindex $overlap 0] < 0.5} {
            error "$net Metal4 tongue finds no Metal3 rail to land on"
        }
        rect m4 $x0 $y0 $x1 $y1
        via 3 $x0 [lindex $overlap 0] $x1 [lindex $overlap 1]
    }
}

# Core-side strip stubs: N+ ties to vdd, P+ ties to vss
proc skidpad::strip_ties {stubs} {
    set width [cell_width]
    set vdd_rail [lindex [rails_of vdd Metal3] 0]
    set n_stubs {}
    foreach stub $stubs {
        lassign $stub kind y0 y1 x0 x1
        set middle [expr {($y0 + $y1) / 2.0}]
        foreach side {left right} {
            if {$kind eq "ptie"} {
                set p0 [expr {$x0 + 0.2}]
            } else {
                set p0 [expr {$x1 - 1.0}]
            }
            set p1 [expr {$p0 + 1.0}]
            if {$side eq "right"} {
                lassign [list [expr {$width - $p1}] [expr {$width - $p0}]] p0 p1
            }
            set pad [list $p0 [expr {$middle - 0.2}] $p1 [expr {$middle + 0.2}]]
            rect m1 {*}$pad
            rect m2 {*}$pad
            via 1 {*}$pad
            set net [expr {$kind eq "ptie" ? "vss" : "vdd"}]
            set rail [lindex [rails_of $net Metal3] 0]
            if {$middle > [lindex $rail 0] + 0.5 && $middle < [lindex $rail 1] - 0.5} {
                rect m2 $p0 [expr {$middle - 0.35}] $p1 [expr {$middle + 0.35}]
                via 2 $p0 [expr {$middle - 0.35}] $p1 [expr {$middle + 0.35}]
            }
            if {$kind eq "ntie"} {
                dict lappend n_stubs $side [list $p0 $p1 $middle]
            }
        }
    }

    # N+ stubs outside the vdd Metal3 rail reach it through Metal2
    dict for {side list} $n_stubs {
        set low [lindex [lsort -real -index 2 $list] 0]
        set high [lindex [lsort -real -index 2 $list] end]
        lassign $low p0 p1 y_low
        set y_high [expr {max([lindex $high 2], [lindex $vdd_rail 0] + 1.0)}]
        rect m2 $p0 [expr {$y_low - 0.2}] $p1 [expr {$y_high + 0.35}]
        via 2 $p0 [expr {$y_high - 0.35}] $p1 [expr {$y_high + 0.35}]
    }
}

# ------------------------------------------------------------------------------
# Stage 1 and level-up
# ------------------------------------------------------------------------------

# Via1 pin on a stripe or gate pad: Metal1 and Metal2 square with one cut
proc skidpad::pin {x y} {
    set box [list [expr {$x - 0.18}] [expr {$y - 0.22}] [expr {$x + 0.18}] [expr {$y + 0.22}]]
    rect m1 {*}$box
    rect m2 {*}$box
    via 1 {*}$box
    return $box
}

# Small device with its gate contact at the top (topc) or bottom, and a
# pin on its gate left of the device. Returns a dict of pin points.
proc skidpad::small_fet {sizes instance x0 y0 gate_side} {
    set type [size_of $sizes $instance type]
    set nf [size_of $sizes $instance ng]
    set w [expr {[size_of $sizes $instance w] / $nf}]
    set l [size_of $sizes $instance l]
    set top [expr {$gate_side eq "top"}]
    place_fet $type $w $l $nf $x0 $y0 topc $top botc [expr {!$top}] conn_gates 1
    set geometry [finger_geometry $l $nf 1]
    set y1 [expr {$y0 + $w}]
    if {$top} {
        set g0 [expr {$y1 + 0.14}]
        set g1 [expr {$y1 + 0.30}]
        set pin_y [expr {$y1 + 0.5}]
    } else {
        set g0 [expr {$y0 - 0.30}]
        set g1 [expr {$y0 - 0.14}]
        set pin_y [expr {$y0 - 0.5}]
    }
    set pin_x [expr {$x0 - 0.6}]
    lassign [gate_range $geometry $x0 $l 0] gx0 gx1
    rect m1 [expr {$pin_x - 0.2}] $g0 [expr {($gx0 + $gx1) / 2.0}] $g1
    rect m1 [expr {$pin_x - 0.2}] [expr {min($g0, $pin_y - 0.22)}] [expr {$pin_x + 0.2}] \
        [expr {max($g1, $pin_y + 0.22)}]
    set pins [dict create gate [list $pin_x $pin_y] x0 $x0 y0 $y0 y1 $y1 \
                  x1 [expr {$x0 + [dict get $geometry width]}]]
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [stripe_range $geometry $x0 $k] c0 c1
        dict set pins stripe$k [list [expr {($c0 + $c1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        dict set pins range$k [list $c0 $c1]
    }
    return $pins
}

# Metal1 from a stripe to a tie bar above or below the device
proc skidpad::stripe_to {pins k y} {
    lassign [dict get $pins range$k] c0 c1
    set y0 [dict get $pins y0]
    set y1 [dict get $pins y1]
    if {$y < $y0} {
        rect m1 [expr {$c0 - 0.05}] $y [expr {$c1 + 0.05}] [expr {$y0 + 0.2}]
    } else {
        rect m1 [expr {$c0 - 0.05}] [expr {$y1 - 0.2}] [expr {$c1 + 0.05}] $y
    }
}

# Stage 1 inverter under the core rails; returns the upper end of the lvl
# wire as {x y}
proc skidpad::stage1 {sizes} {
    variable wide_space
    set width [cell_width]
    lassign [plan_value channel_left] ch0 ch1
    lassign [plan_value channel_right] cr0 cr1
    lassign [plan_value top_gap] ty0 ty1
    set digital [plan_value digital_y]
    set bus0 [expr {$digital - 2.4}]
    set bus1 [expr {$bus0 + 0.8}]
    set top [expr {$bus0 - 1.5}]

    # NMOS with its P+ tie to the iovss rail above
    set n_ng [size_of $sizes MPRE_N ng]
    set n_w [expr {[size_of $sizes MPRE_N w] / $n_ng}]
    set n_l [size_of $sizes MPRE_N l]
    set n_x0 [place_of MPRE_N]
    set n_y0 [expr {$top - $n_w}]
    place_fet [size_of $sizes MPRE_N type] $n_w $n_l $n_ng $n_x0 $n_y0 topc 1 conn_gates 1
    set n_geo [finger_geometry $n_l $n_ng 1]
    set n_x1 [expr {$n_x0 + [dict get $n_geo width]}]
    set n_tie [list [expr {$n_x0 - 0.5}] [expr {$n_y0 - 1.8}] [expr {$n_x1 + 0.5}] [expr {$n_y0 - 1.0}]]
    tie_bar p_hv {*}$n_tie
    rect m2 {*}$n_tie
    via 1 {*}$n_tie
    via 2 {*}$n_tie

    # PMOS in its own iovdd well, tie to the iovdd line at the right
    set p_ng [size_of $sizes MPRE_P ng]
    set p_w [expr {[size_of $sizes MPRE_P w] / $p_ng}]
    set p_l [size_of $sizes MPRE_P l]
    set p_x0 [place_of MPRE_P]
    set p_y0 [expr {$top - $p_w}]
    place_fet [size_of $sizes MPRE_P type] $p_w $p_l $p_ng $p_x0 $p_y0 topc 1 conn_gates 1
    set p_geo [finger_geometry $p_l $p_ng 1]
    set p_x1 [expr {$p_x0 + [dict get $p_geo width]}]
    set p_tie [list [expr {$p_x0 - 0.5}] [expr {$p_y0 - 1.6}] [expr {$p_x1 + 0.5}] [expr {$p_y0 - 0.9}]]
    tie_bar n_hv {*}$p_tie
    rect nwell [expr {[lindex $p_tie 0] - 0.7}] [expr {[lindex $p_tie 1] - 0.7}] \
        [expr {[lindex $p_tie 2] + 0.7}] [expr {$top + 0.9}]

    # Sources to the ties, drains up to the pre bus
    foreach {geo x0 y0 ng tie} [list $n_geo $n_x0 $n_y0 $n_ng $n_tie $p_geo $p_x0 $p_y0 $p_ng $p_tie] {
        for {set k 0} {$k <= $ng} {incr k} {
            lassign [stripe_range $geo $x0 $k] c0 c1
            if {$k % 2 == 0} {
                rect m1 [expr {$c0 - 0.05}] [lindex $tie 3] [expr {$c1 + 0.05}] [expr {$y0 + 0.2}]
            } else {
                set s0 [expr {$c0 - 0.08}]
                set s1 [expr {$c1 + 0.08}]
                rect m1 $s0 [expr {$y0 + 0.1}] $s1 [expr {$top - 0.1}]
                rect m2 $s0 [expr {$y0 + 0.1}] $s1 $bus1
                via 1 $s0 [expr {$y0 + 0.1}] $s1 [expr {$top - 0.1}]
            }
        }
    }

    # iovdd tongues in the top gap and the lines above them
    set bar_x0 [expr {[lindex [plan_value n_activ] 0] + 2.3}]
    set line_l0 [expr {$ch1 + $wide_space}]
    set line_l1 [expr {$bar_x0 - 0.9}]
    set line_r0 [expr {$width - $line_l1}]
    set line_r1 [expr {$width - $line_l0}]
    foreach {x0 x1} [list $line_l0 $line_l1 $line_r0 $line_r1] {
        rect m3 [expr {$x0 - 0.3}] [expr {$ty0 - 0.5}] [expr {$x1 + 0.3}] [expr {$ty1 - $wide_space}]
        rect m2 $x0 [expr {$ty0 + $wide_space}] $x1 [expr {$ty1 - $wide_space}]
        via 2 $x0 [expr {$ty0 + $wide_space}] $x1 [expr {$ty1 - $wide_space}]
    }
    rect m2 $line_r0 [expr {$ty0 + $wide_space}] $line_r1 [lindex $p_tie 3]
    rect m1 [lindex $p_tie 2] [lindex $p_tie 1] $line_r1 [lindex $p_tie 3]
    via 1 $line_r0 [lindex $p_tie 1] $line_r1 [lindex $p_tie 3]

    # Left line jumps the pre bus on Metal1
    rect m2 $line_l0 [expr {$ty0 + $wide_space}] $line_l1 [expr {$bus0 - $wide_space}]
    set jump [list $line_l0 [expr {$bus0 - $wide_space - 0.8}] $line_l1 [expr {$bus1 + $wide_space + 0.8}]]
    rect m1 {*}$jump
    via 1 $line_l0 [lindex $jump 1] $line_l1 [expr {$bus0 - $wide_space}]
    via 1 $line_l0 [expr {$bus1 + $wide_space}] $line_l1 [lindex $jump 3]
    plan_set iovdd_line [list $line_l0 [expr {$bus1 + $wide_space}] $line_l1]

    # pre bus and channels
    rect m2 $ch0 $bus0 $cr1 $bus1
    rect m2 $ch0 [lindex [plan_value p_bar] 0] $ch1 $bus1
    rect m2 $cr0 [lindex [plan_value p_bar] 0] $cr1 $bus1
    net_label pre 2 [expr {$ch1 + 8.0}] $bus0 [expr {$ch1 + 9.0}] $bus1

    # lvl: gate bars joined on Metal1, then up to the level-up
    set g0 [expr {$top + 0.14}]
    set g1 [expr {$top + 0.30}]
    rect m1 [expr {$n_x1 - 0.5}] $g0 [expr {$p_x0 + 0.5}] $g1
    set lvl_x [place_of lvl_wire]
    rect m1 [expr {$lvl_x - 0.2}] $g0 [expr {$lvl_x + 0.2}] [expr {$digital - 0.5}]
    net_label lvl 1 [expr {$lvl_x - 0.2}] [expr {$bus1 + 0.2}] [expr {$lvl_x + 0.2}] [expr {$bus1 + 0.5}]
    return [list $lvl_x [expr {$digital - 0.72}]]
}

# Level-up in the core band, on its own substrate region tied to vss
proc skidpad::levelup {sizes lvl_end} {
    set width [cell_width]
    set digital [plan_value digital_y]
    rect digisub 0 $digital $width [frame_value height]

    # Rows and routing tracks
    set n_row [expr {$digital + 2.2}]
    set n_top [expr {$n_row + [size_of $sizes MPULL_A w] / [size_of $sizes MPULL_A ng]}]
    set tracks {}
    foreach net {c2p inb a b lvl} index {0 1 2 3 4} {
        dict set tracks $net [expr {$n_top + 1.3 + 0.9 * $index}]
    }
    set p_row [expr {[dict get $tracks lvl] + 1.9}]

    # Devices: thick-oxide pull-downs and buffer, thin-oxide inverter
    foreach device {MPULL_A MPULL_B MBUF_N MINV_N} {
        set d($device) [small_fet $sizes $device [place_of $device] $n_row top]
    }
    foreach device {MLATCH_A MLATCH_B MBUF_P MINV_P} {
        set d($device) [small_fet $sizes $device [place_of $device] $p_row bottom]
    }

    # vss ties under the NMOS row, straight to the vss rail
    set tie_y0 [expr {$digital + 0.7}]
    set tie_y1 [expr {$digital + 1.4}]
    foreach {kind first last} {p_hv MPULL_A MBUF_N p_lv MINV_N MINV_N} {
        set x0 [expr {[dict get $d($first) x0] - 0.6}]
        set x1 [expr {[dict get $d($last) x1] + 0.6}]
        tie_bar $kind $x0 $tie_y0 $x1 $tie_y1
        rect m2 $x0 $tie_y0 $x1 $tie_y1
        via 1 $x0 $tie_y0 $x1 $tie_y1
        via 2 $x0 $tie_y0 $x1 $tie_y1
    }
    foreach {device k} {MPULL_A 0 MPULL_A 2 MPULL_B 0 MPULL_B 2 MBUF_N 0 MINV_N 0} {
        stripe_to $d($device) $k $tie_y1
    }

    # iovdd well and tie over the thick-oxide PMOS row
    set p_top [dict get $d(MBUF_P) y1]
    set ntie [list [expr {[dict get $d(MLATCH_A) x0] - 0.6}] [expr {$p_top + 1.0}] \
                  [expr {[dict get $d(MBUF_P) x1] + 0.6}] [expr {$p_top + 1.7}]]
    tie_bar n_hv {*}$ntie
    rect nwell [expr {[lindex $ntie 0] - 0.7}] [expr {$p_row - 0.8}] \
        [expr {[lindex $ntie 2] + 0.7}] [expr {[lindex $ntie 3] + 0.7}]
    foreach device {MLATCH_A MLATCH_B MBUF_P} {
        stripe_to $d($device) 0 [lindex $ntie 1]
    }
    lassign [plan_value iovdd_line] l0 l_y0 l1
    rect m2 $l0 $l_y0 $l1 [lindex $ntie 3]
    rect m1 $l0 [lindex $ntie 1] [lindex $ntie 0] [lindex $ntie 3]
    via 1 $l0 [lindex $ntie 1] $l1 [lindex $ntie 3]

    # vdd well and tie of the thin-oxide PMOS, up to the vdd rail
    set inv_top [dict get $d(MINV_P) y1]
    set vtie [list [expr {[dict get $d(MINV_P) x0] - 0.4}] [expr {$inv_top + 0.8}] \
                  [expr {[dict get $d(MINV_P) x1] + 0.6}] [expr {$inv_top + 1.3}]]
    lassign $vtie v0 vy0 v1 vy1
    tie_bar n_lv {*}$vtie
    rect nwell [expr {$v0 - 0.6}] [expr {$p_row - 0.7}] [expr {$v1 + 0.6}] [expr {$vy1 + 0.4}]
    stripe_to $d(MINV_P) 0 $vy0
    set vdd_rail [lindex [rails_of vdd Metal3] 0]
    set via_y1 [expr {[lindex $vdd_rail 0] + 0.9}]
    rect m2 [expr {$v0 + 0.2}] $vy0 [expr {$v1 - 0.2}] $via_y1
    via 1 [expr {$v0 + 0.2}] $vy0 [expr {$v1 - 0.2}] $vy1
    via 2 [expr {$v0 + 0.2}] [lindex $vdd_rail 0] [expr {$v1 - 0.2}] $via_y1

    # Pins to tracks
    set core [core_pin_box]
    set strap_x [expr {([lindex $core 0] + [lindex $core 2]) / 2.0}]
    set links {
        c2p {MPULL_A gate MINV_N gate MINV_P gate}
        inb {MINV_N stripe1 MINV_P stripe1 MPULL_B gate}
        a   {MPULL_A stripe1 MLATCH_A stripe1 MLATCH_B gate MBUF_N gate MBUF_P gate}
        b   {MPULL_B stripe1 MLATCH_B stripe1 MLATCH_A gate}
        lvl {MBUF_N stripe1 MBUF_P stripe1}
    }
    set extra [dict create c2p [list $strap_x [expr {[lindex $core 1] + 0.3}]] lvl $lvl_end]
    dict for {net members} $links {
        set track [dict get $tracks $net]
        set points {}
        foreach {device terminal} $members {
            lappend points [dict get $d($device) $terminal]
        }
        if {[dict exists $extra $net]} {
            lappend points [dict get $extra $net]
        }
        set xs {}
        foreach point $points {
            lassign $point x y
            pin $x $y
            rect m2 [expr {$x - 0.18}] [expr {min($y, $track) - 0.22}] \
                [expr {$x + 0.18}] [expr {max($y, $track) + 0.22}]
            pin $x $track
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$track - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$track + 0.15}]
    }
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

proc skidpad::output_pad {cell sizes drive gds} {
    variable instance_count
    variable stitch_blocks
    variable rail_edge_zone
    if {$drive ni {full half}} {
        error "drive must be full or half, not $drive"
    }
    set instance_count 0
    drc off
    load $cell -silent
    select top cell
    make_plan $sizes
    set width [cell_width]

    # Frame
    lassign [plan_value strap_x] sx0 sx1
    lassign [plan_value top_gap] ty0 ty1
    set openings [list [list $sx0 $sx1 $ty1]]
    draw_rails $openings
    stitch_rails $openings $stitch_blocks
    set stubs [draw_strips 3.0]
    draw_pad_pin
    draw_core_pin

    # Stage 2
    lassign [stage2_pmos $sizes] p_left p_right
    lassign [stage2_nmos $sizes] n_left n_right
    gate_stub_left $p_left
    gate_stub_left $n_left
    drive_strap $drive $p_right [plan_value p_ring]
    drive_strap $drive $n_right [plan_value n_ring]
    stage2_plates
    source_comb
    pad_connection
    ring_ties

    # Core side
    core_rail_ties
    strip_ties $stubs
    set lvl_end [stage1 $sizes]
    levelup $sizes $lvl_end

    # Ports, in the order of the schematic
    set index 0
    foreach port {c2p iovdd iovss pad vdd vss} {
        incr index
        switch -- $port {
            c2p {
                lassign [core_pin_box] x0 y0 x1 y1
                port_label c2p 2 $index $x0 $y0 $x1 $y1
            }
            pad {
                port_label pad 2 $index {*}[plan_value pad_box]
            }
            default {
                label_rails $port $index
            }
        }
    }

    # Abutment box, written as prBoundary
    set_box 0 0 $width [frame_value height]
    units internal
    property FIXED_BBOX [box values]
    units microns

    file mkdir [file dirname $gds]
    gds write $gds
}
