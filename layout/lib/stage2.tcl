# ==============================================================================
# stage2.tcl  Stage 2 rows, plates, comb, pad connection and straps
# ==============================================================================

# ------------------------------------------------------------------------------
# Stage 2 output devices
# ------------------------------------------------------------------------------

# One stage 2 block: a row of single-finger devices spread over the active
# range in two groups, the first at the left end of the row and the second at
# the right end. Sources meet a plate at the gate bar end, drains a plate at
# the other end. Returns the gate contact pads {left right} as {x0 y0 x1 y1}.
proc skidpad::output_row {type finger l groups activ bar source_end} {
    set ccols 2
    lassign $groups left_count right_count
    set count [expr {$left_count + $right_count}]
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

    # Gate bars, one per group, reaching past the row ends to a contact pad
    set pad_in [expr {[pad_rule entry_gap] - 0.4}]
    set left_x0 [expr {$ax0 - $pad_in}]
    set right_x1 [expr {$ax1 + $pad_in}]
    set left_end [lindex $gates [expr {$left_count - 1}] 1]
    set right_start [lindex $gates $left_count 0]
    rect poly $left_x0 $bar_y0 $left_end $bar_y1
    rect poly $right_start $bar_y0 $right_x1 $bar_y1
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

# Row of stage 2 devices in two groups of instances, left end first. Every
# instance of the row must have the same type, length and finger width.
proc skidpad::stage2_row {sizes groups activ bar source_end} {
    set first [lindex $groups 0 0]
    set type [size_of $sizes $first type]
    set l [size_of $sizes $first l]
    set finger [expr {[size_of $sizes $first w] / [size_of $sizes $first ng]}]
    set counts {}
    foreach group $groups {
        set count 0
        foreach instance $group {
            set ng [size_of $sizes $instance ng]
            set width [expr {[size_of $sizes $instance w] / $ng}]
            if {[size_of $sizes $instance type] ne $type || [size_of $sizes $instance l] != $l
                || abs($width - $finger) > 0.001} {
                error "$instance differs from $first in type, length or finger width"
            }
            incr count $ng
        }
        lappend counts $count
    }
    if {[llength $counts] != 2} {
        error "a stage 2 row has two groups, not [llength $counts]"
    }
    return [output_row $type $finger $l $counts $activ $bar $source_end]
}

# Halves A and B of a standard pad row must be equal for the metal option
proc skidpad::equal_halves {sizes half_a half_b} {
    foreach key {type w ng l} {
        if {[size_of $sizes $half_a $key] ne [size_of $sizes $half_b $key]} {
            error "$half_a and $half_b must be equal halves, their $key differs"
        }
    }
}

proc skidpad::stage2_pmos {sizes groups} {
    set ring [pad_rule ring_width]
    guard_ring p_hv {*}[plan_value p_iso] $ring
    rect nwell {*}[plan_value p_well]
    guard_ring n_hv {*}[plan_value p_ring] $ring
    return [stage2_row $sizes $groups [plan_value p_activ] [plan_value p_bar] top]
}

proc skidpad::stage2_nmos {sizes groups} {
    set ring [pad_rule ring_width]
    nwell_isolator {*}[plan_value n_iso] $ring
    guard_ring p_hv {*}[plan_value n_ring] $ring
    return [stage2_row $sizes $groups [plan_value n_activ] [plan_value n_bar] bottom]
}

# Metal option of half B. Both options land the gate pad and the inner part
# of the guard ring side beside it on Via1 and Metal2, and only the Metal2
# piece between the landings differs: to the pre channel for full drive, or
# to the ring, which is the half's own source rail, for half drive. The ring
# landing keeps to the row's side of the pad, where the full strap does not
# pass, and to the inner part of the ring, because the pre channel runs over
# the outer edge of the NMOS ring.
proc skidpad::drive_strap {drive pad ring_box} {
    lassign $pad x0 y0 x1 y1
    lassign $ring_box rx0 ry0 rx1 ry1
    rect m2 {*}$pad
    via 1 {*}$pad

    # Ring landing
    set land_x0 [expr {$rx1 - [pad_rule ring_width]}]
    set land_x1 [expr {$land_x0 + [pad_rule landing_width]}]
    if {$ry0 + $ry1 > $y0 + $y1} {
        set land_y0 [expr {$y1 + [pad_rule landing_gap]}]
        set land_y1 [expr {$land_y0 + $y1 - $y0}]
    } else {
        set land_y1 [expr {$y0 - [pad_rule landing_gap]}]
        set land_y0 [expr {$land_y1 - $y1 + $y0}]
    }
    rect m2 $land_x0 $land_y0 $land_x1 $land_y1
    via 1 $land_x0 $land_y0 $land_x1 $land_y1

    # Option piece
    switch -- $drive {
        full {
            lassign [plan_value channel_right] c0 c1
            rect m2 $x0 $y0 $c1 $y1
        }
        half {
            rect m2 $x0 [expr {min($y0, $land_y0)}] $x1 [expr {max($y1, $land_y1)}]
            rect m2 $x0 $land_y0 $land_x1 $land_y1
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

# Pad pin block: Metal3 to TopMetal2 over the pin, each up to the space
# below the first rail of its layer, joined by vias to each other and to the
# Metal2 pin. A cell whose TopMetal2 rails are whole across it keeps
# TopMetal2 on the pin itself (top_metal2 pin), because TopMetal2 wider than
# 5 um needs 5 um of space where it runs beside a rail for over 50 um.
proc skidpad::pad_pin_stack {{top_metal2 rail}} {
    variable wide_space
    variable opening_space
    lassign [pad_pin_box] px0 py0 px1 py1
    set bottom_rail_y0 {}
    foreach level {3 4 5 6 7} {
        set layer [lindex $skidpad::kit_metals [expr {$level - 1}]]
        set first [lindex [rails_on $layer] 0 0]
        set space [expr {$level >= 6 ? [dict get $opening_space $layer] : $wide_space}]
        dict set bottom_rail_y0 $level [expr {$first - $space}]
    }
    switch -- $top_metal2 {
        rail {}
        pin  { dict set bottom_rail_y0 7 $py1 }
        default { error "pad pin TopMetal2 reaches the rail or the pin, not $top_metal2" }
    }
    foreach level {3 4 5 6 7} {
        rect [metal_type $level] $px0 $py0 $px1 [dict get $bottom_rail_y0 $level]
    }
    via 2 $px0 $py0 $px1 $py1
    via_stack 3 5 $px0 $py0 $px1 [dict get $bottom_rail_y0 3]
    via 5 $px0 $py0 $px1 [dict get $bottom_rail_y0 6]
    via 6 $px0 $py0 $px1 [expr {min([dict get $bottom_rail_y0 6], [dict get $bottom_rail_y0 7])}]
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
    pad_pin_stack
    via 2 [expr {$ax0 - 0.6}] $py0 [expr {$ax1 + 0.6}] [expr {$ay0 + [pad_rule plate_reach]}]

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
# Ring ties
# ------------------------------------------------------------------------------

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

    bridge_rails
}

# Rails of one net across the narrow gaps between them
proc skidpad::bridge_rails {} {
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
