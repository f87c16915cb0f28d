# ==============================================================================
# input_pad.tcl  Input receiver pad in the core band
# ==============================================================================

namespace eval skidpad {

    # Device sizes of the receiver, as its schematic gives them
    #   instance   type          w (um)   ng   l (um)
    variable receiver_sizes {
        MP_A      {type sg13_hv_pmos  w   4.00  ng  1  l 0.50}
        MP_B      {type sg13_hv_pmos  w   4.00  ng  1  l 0.50}
        MP_FEED   {type sg13_hv_pmos  w   2.00  ng  1  l 0.50}
        MN_B      {type sg13_hv_nmos  w   5.00  ng  1  l 0.60}
        MN_A      {type sg13_hv_nmos  w   5.00  ng  1  l 0.60}
        MN_FEED   {type sg13_hv_nmos  w   2.00  ng  1  l 0.60}
        MHV_P     {type sg13_hv_pmos  w  10.00  ng  2  l 0.50}
        MHV_N     {type sg13_hv_nmos  w   1.00  ng  1  l 0.60}
        MLV1_P    {type sg13_lv_pmos  w   2.00  ng  1  l 0.13}
        MLV1_N    {type sg13_lv_nmos  w   1.00  ng  1  l 0.13}
        MLV2_P    {type sg13_lv_pmos  w   6.00  ng  2  l 0.13}
        MLV2_N    {type sg13_lv_nmos  w   3.00  ng  1  l 0.13}
    }

    # Devices by column, the NMOS in the lower row and the PMOS above it,
    # with the net of the gate and of each source or drain stripe
    #   instance   column  gate     stripes
    variable receiver_devices {
        MN_A      {column 0  gate pad     stripes {vss foot_n}}
        MN_B      {column 1  gate pad     stripes {foot_n stage1}}
        MN_FEED   {column 2  gate stage1  stripes {foot_n iovdd}}
        MHV_N     {column 3  gate stage1  stripes {vss stage2}}
        MLV1_N    {column 4  gate stage2  stripes {vss stage3}}
        MLV2_N    {column 5  gate stage3  stripes {vss p2c}}
        MP_A      {column 0  gate pad     stripes {iovdd foot_p}}
        MP_B      {column 1  gate pad     stripes {foot_p stage1}}
        MP_FEED   {column 2  gate stage1  stripes {foot_p vss}}
        MHV_P     {column 3  gate stage1  stripes {vdd stage2 vdd}}
        MLV1_P    {column 4  gate stage2  stripes {vdd stage3}}
        MLV2_P    {column 5  gate stage3  stripes {vdd p2c vdd}}
    }

    # Left edge of the active area of each column, um. The last column
    # stands under the core pin, so that its p2c stripes lie on the strap.
    variable receiver_columns {12.0 15.2 18.4 25.0 32.0 core}

    # Tie bars, each under or over a run of devices of one row and oxide
    #   row   kind  net    first    last
    variable receiver_ties {
        {nmos  p_hv  vss    MN_A     MHV_N}
        {nmos  p_lv  vss    MLV1_N   MLV2_N}
        {pmos  n_hv  iovdd  MP_A     MP_FEED}
        {pmos  n_hv  vdd    MHV_P    MHV_P}
        {pmos  n_lv  vdd    MLV1_P   MLV2_P}
    }

    # Metal1 tracks between the rows, bottom first. Nets on one track keep
    # apart in x. Where an NMOS and a PMOS stripe of one column are on
    # different nets, the NMOS net must have the lower track, because both
    # reach their tracks on Metal2 in the same column.
    variable receiver_tracks {
        {pad stage2}
        {foot_n stage3}
        {stage1}
        {iovdd}
        {foot_p}
    }

    # Design values of the receiver, um
    variable receiver_rules {
        iovdd_line      {5.4 6.4}
        pad_strap       {7.0 9.0}
        tie_overhang    0.6
        tie_height      0.7
        nmos_tie_gap    0.8
        pmos_tie_gap    1.0
        well_margin     0.7
        well_below      0.8
        row_gap         2.2
        track_start     1.3
        track_pitch     0.9
        track_width     0.3
        track_to_pmos   1.9
        hv_lv_space     2.0
        well_space      1.8
        band_tie_clear  1.0
        track_end       0.2
        metal1_space    0.18
    }
}

proc skidpad::receiver_rule {name} {
    variable receiver_rules
    return [dict get $receiver_rules $name]
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

proc skidpad::input_pad {cell sizes} {
    open_pad $cell
    receiver_plan $sizes
    set stubs [draw_frame {}]
    pad_pin_stack pin
    bridge_rails
    rail_link iovss
    substrate_tie
    core_rail_ties
    strip_ties $stubs
    receiver $sizes
    finish_pad {iovdd iovss p2c pad vdd vss}
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

proc skidpad::receiver_row {sizes instance} {
    return [expr {[is_pmos [size_of $sizes $instance type]] ? "pmos" : "nmos"}]
}

proc skidpad::receiver_width {sizes instance} {
    set geometry [finger_geometry [size_of $sizes $instance l] [size_of $sizes $instance ng] 1]
    return [dict get $geometry width]
}

# x of the centre of stripe k of a device placed at x0
proc skidpad::stripe_centre {sizes instance x0 k} {
    set geometry [finger_geometry [size_of $sizes $instance l] [size_of $sizes $instance ng] 1]
    lassign [stripe_range $geometry $x0 $k] c0 c1
    return [expr {($c0 + $c1) / 2.0}]
}

# Places, rows, tracks and tie bars of the receiver, from the frame and the
# tables. Checks the columns against the tracks and the wells against the
# space rules of the kit.
proc skidpad::receiver_plan {sizes} {
    variable plan
    variable receiver_devices
    variable receiver_columns
    variable receiver_ties
    variable receiver_tracks
    set plan [dict create width [cell_width]]
    dict set plan pad_box [pad_pin_box]
    dict set plan top_gap [rail_gap Metal3 iovdd iovss]
    set digital [core_band_bottom]
    dict set plan digital_y $digital

    # Every device has a size and one net per stripe
    foreach instance [dict keys $receiver_devices] {
        set stripes [llength [dict get $receiver_devices $instance stripes]]
        if {$stripes != [size_of $sizes $instance ng] + 1} {
            error "receiver device $instance has [size_of $sizes $instance ng] fingers but $stripes stripe nets"
        }
    }

    # Column places; the last puts the p2c stripe of its devices on the
    # centre of the core pin
    lassign [core_pin_box] core_x0 - core_x1
    set core_centre [expr {($core_x0 + $core_x1) / 2.0}]
    set places {}
    dict for {instance entry} $receiver_devices {
        set x0 [lindex $receiver_columns [dict get $entry column]]
        if {$x0 eq "core"} {
            set k [lsearch -exact [dict get $entry stripes] p2c]
            if {$k < 0} {
                error "receiver device $instance under the core pin has no p2c stripe"
            }
            set x0 [snap [expr {$core_centre - [stripe_centre $sizes $instance 0 $k]}]]
        }
        dict set places $instance $x0
    }
    dict set plan places $places

    # Rows: NMOS on a tie just inside the substrate region, tracks above the
    # tallest NMOS, PMOS above the tracks
    set tallest(nmos) 0.0
    set tallest(pmos) 0.0
    dict for {instance entry} $receiver_devices {
        set row [receiver_row $sizes $instance]
        set finger [expr {[size_of $sizes $instance w] / [size_of $sizes $instance ng]}]
        set tallest($row) [expr {max($tallest($row), $finger)}]
    }
    set n_row [expr {$digital + [receiver_rule row_gap]}]
    set n_top [expr {$n_row + $tallest(nmos)}]
    set tracks {}
    set index 0
    foreach line $receiver_tracks {
        set y [expr {$n_top + [receiver_rule track_start] + $index * [receiver_rule track_pitch]}]
        foreach net $line {
            dict set tracks $net $y
        }
        incr index
    }
    set p_row [expr {$y + [receiver_rule track_to_pmos]}]
    set p_top [expr {$p_row + $tallest(pmos)}]
    dict set plan rows [dict create nmos $n_row pmos $p_row]
    dict set plan tracks $tracks

    # Tie bars: under the NMOS row, over the PMOS row
    set height [receiver_rule tie_height]
    set ties {}
    foreach tie $receiver_ties {
        lassign $tie row kind net first last
        set x0 [expr {[dict get $places $first] - [receiver_rule tie_overhang]}]
        set x1 [expr {[dict get $places $last] + [receiver_width $sizes $last] \
                          + [receiver_rule tie_overhang]}]
        if {$row eq "nmos"} {
            set y1 [expr {$n_row - [receiver_rule nmos_tie_gap]}]
            set y0 [expr {$y1 - $height}]
        } else {
            set y0 [expr {$p_top + [receiver_rule pmos_tie_gap]}]
            set y1 [expr {$y0 + $height}]
        }
        lappend ties [list $row $kind $net $first $last $x0 $y0 $x1 $y1]
    }
    dict set plan ties $ties

    # Wells: one per net over the PMOS ties of that net
    set wells {}
    foreach tie $ties {
        lassign $tie row kind net first last x0 y0 x1 y1
        if {$row ne "pmos"} {
            continue
        }
        set well [list [expr {$x0 - [receiver_rule well_margin]}] \
                      [expr {$p_row - [receiver_rule well_below]}] \
                      [expr {$x1 + [receiver_rule well_margin]}] \
                      [expr {$y1 + [receiver_rule well_margin]}]]
        if {[dict exists $wells $net]} {
            lassign [dict get $wells $net] wx0 wy0 wx1 wy1
            set well [list [expr {min($wx0, [lindex $well 0])}] $wy0 \
                          [expr {max($wx1, [lindex $well 2])}] $wy1]
        }
        dict set wells $net $well
    }
    dict set plan wells $wells
    receiver_checks $sizes
}

# Rules that the tables must keep: NMOS tracks below PMOS tracks in shared
# columns, nets on one track apart, wells of different nets apart, thick
# and thin oxide ties apart
proc skidpad::receiver_checks {sizes} {
    variable receiver_devices
    variable receiver_tracks
    set tracks [plan_value tracks]
    set places [plan_value places]

    # Metal2 of an NMOS stripe rises to its track, that of a PMOS stripe
    # falls to its own. Two such runs on different nets in one column must
    # not meet. p2c rises from both rows past every track to the core pin.
    set ends $tracks
    dict set ends p2c [lindex [core_pin_box] 1]
    set runs {}
    dict for {instance entry} $receiver_devices {
        set x0 [dict get $places $instance]
        set row [receiver_row $sizes $instance]
        set k 0
        foreach net [dict get $entry stripes] {
            if {[dict exists $ends $net]} {
                lappend runs [list $row $net [stripe_centre $sizes $instance $x0 $k]]
            }
            incr k
        }
        set gate [dict get $entry gate]
        if {[dict exists $ends $gate]} {
            lappend runs [list $row $gate [expr {$x0 - 0.6}]]
        }
    }
    foreach low $runs {
        lassign $low low_row low_net low_x
        if {$low_row ne "nmos"} {
            continue
        }
        foreach high $runs {
            lassign $high high_row high_net high_x
            if {$high_row ne "pmos" || $high_net eq $low_net || abs($high_x - $low_x) > 0.6} {
                continue
            }
            if {$high_net ne "p2c" && [dict get $ends $low_net] >= [dict get $ends $high_net]} {
                error "receiver column at x $low_x runs $low_net up and $high_net down past each other"
            }
        }
    }

    # Nets that share a track, with the strap and the line as points of pad
    # and iovdd
    set spans [feed_points]
    dict for {net x} $spans {
        dict set spans $net [list $x $x]
    }
    foreach run $runs {
        lassign $run row net x
        if {$net eq "p2c"} {
            continue
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [concat {*}$receiver_tracks] {
        if {![dict exists $spans $net]} {
            error "track net $net reaches no device"
        }
    }
    set apart [expr {2.0 * [receiver_rule track_end] + [receiver_rule metal1_space]}]
    foreach line $receiver_tracks {
        foreach first $line {
            foreach second $line {
                if {$first eq $second} {
                    continue
                }
                lassign [dict get $spans $first] a0 a1
                lassign [dict get $spans $second] b0 b1
                if {$b0 >= $a0 && $b0 - $a1 < $apart - 0.001} {
                    error [format "%s and %s share a track %.2f um apart" $first $second [expr {$b0 - $a1}]]
                }
            }
        }
    }

    # Wells of different nets
    set wells [plan_value wells]
    set nets [dict keys $wells]
    foreach first $nets {
        foreach second [lrange $nets [expr {[lsearch -exact $nets $first] + 1}] end] {
            lassign [dict get $wells $first] ax0 ay0 ax1 ay1
            lassign [dict get $wells $second] bx0 by0 bx1 by1
            set gap [expr {max($bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}]
            if {$gap < [receiver_rule well_space]} {
                error [format "%s and %s wells are %.2f um apart" $first $second $gap]
            }
        }
    }

    # Thick-oxide and thin-oxide ties in one row
    foreach tie [plan_value ties] {
        lassign $tie row kind net first last x0 y0 x1 y1
        foreach other [plan_value ties] {
            lassign $other other_row other_kind - - - ox0 - ox1
            if {$other_row ne $row || [string range $other_kind 2 end] eq [string range $kind 2 end]} {
                continue
            }
            set gap [expr {max($ox0 - $x1, $x0 - $ox1)}]
            if {$gap < [receiver_rule hv_lv_space]} {
                error [format "%s tie of %s is %.2f um from the %s tie" $kind $first $gap $other_kind]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

proc skidpad::receiver {sizes} {
    variable receiver_devices
    set width [cell_width]
    set digital [plan_value digital_y]
    set places [plan_value places]
    set tracks [plan_value tracks]
    rect digisub 0 $digital $width [frame_value height]

    # Devices: NMOS with the gate above, PMOS with the gate below
    dict for {instance entry} $receiver_devices {
        set row [receiver_row $sizes $instance]
        set side [expr {$row eq "nmos" ? "top" : "bottom"}]
        set d($instance) [small_fet $sizes $instance [dict get $places $instance] \
                              [dict get [plan_value rows] $row] $side]
    }

    # Ties and wells
    foreach tie [plan_value ties] {
        lassign $tie row kind net first last x0 y0 x1 y1
        tie_bar $kind $x0 $y0 $x1 $y1
        foreach instance [dict keys $receiver_devices] {
            set x [dict get $places $instance]
            if {[receiver_row $sizes $instance] eq $row && $x >= $x0 && $x <= $x1} {
                set tie_of($instance) [list $net [expr {$row eq "nmos" ? $y1 : $y0}]]
            }
        }
    }
    dict for {net well} [plan_value wells] {
        rect nwell {*}$well
    }
    tie_supplies $sizes

    # Stripes: the tie net to the tie on Metal1, track nets to their
    # tracks, p2c to the core pin, vss up to its rail
    set points {}
    set core [core_pin_box]
    dict for {instance entry} $receiver_devices {
        if {![info exists tie_of($instance)]} {
            error "receiver device $instance lies under no tie bar"
        }
        lassign $tie_of($instance) tie_net tie_y
        set k 0
        foreach net [dict get $entry stripes] {
            set point [dict get $d($instance) stripe$k]
            if {$net eq $tie_net} {
                stripe_to $d($instance) $k $tie_y
            } elseif {[dict exists $tracks $net]} {
                dict lappend points $net $point
            } elseif {$net eq "p2c"} {
                lassign $point x y
                pin $x $y
                set top [expr {[lindex $core 1] + 0.3}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.22}] [expr {$x + 0.18}] $top
            } else {
                lassign $point x y
                set box [pin $x $y]
                if {![under_rail $net {*}$box]} {
                    error "stripe $k of $instance on $net lies under no $net rail"
                }
                via 2 {*}$box
            }
            incr k
        }
        dict lappend points [dict get $entry gate] [dict get $d($instance) gate]
    }

    # Nets from outside the rows: pad up the strap, iovdd from its line
    dict for {net x} [feed_points] {
        dict lappend points $net [list $x [dict get $tracks $net]]
    }
    pad_strap
    iovdd_line

    # Points to tracks
    dict for {net members} $points {
        if {![dict exists $tracks $net]} {
            error "gate net $net of the receiver has no track"
        }
        set track [dict get $tracks $net]
        set xs [points_to_track $members $track [receiver_rule track_width] [receiver_rule track_end]]
        set half [expr {[receiver_rule track_width] / 2.0}]
        if {$net ni {pad iovdd}} {
            net_label $net 1 [lindex $xs 0] [expr {$track - $half}] \
                [expr {[lindex $xs 0] + 0.2}] [expr {$track + $half}]
        }
    }
}

# x where the pad strap and the iovdd line meet their tracks
proc skidpad::feed_points {} {
    lassign [receiver_rule pad_strap] s0 s1
    lassign [receiver_rule iovdd_line] l0 l1
    return [dict create pad [expr {($s0 + $s1) / 2.0}] iovdd [expr {($l0 + $l1) / 2.0}]]
}

# True if a Metal3 rail of the net covers the box with room for a via
proc skidpad::under_rail {net x0 y0 x1 y1} {
    foreach rail [rails_of $net Metal3] {
        lassign $rail r0 r1
        if {$y0 >= $r0 + 0.1 && $y1 <= $r1 - 0.1} {
            return 1
        }
    }
    return 0
}

# Tie bars to their supplies: vss and vdd ties up to their Metal3 rails over
# the first device of the bar, the iovdd tie along Metal1 to its line
proc skidpad::tie_supplies {sizes} {
    set places [plan_value places]
    lassign [receiver_rule iovdd_line] l0 l1
    foreach tie [plan_value ties] {
        lassign $tie row kind net first last x0 y0 x1 y1
        switch -- $net {
            iovdd {
                rect m1 $l0 $y0 $x0 $y1
                via 1 $l0 $y0 $l1 $y1
            }
            vss - vdd {
                # The NMOS bars carry Metal2 along their length. Over the
                # PMOS row Metal2 stays over the first device, clear of the
                # p2c run.
                set r0 [expr {$x0 + 0.2}]
                set r1 [expr {$x1 - 0.2}]
                if {$row eq "pmos"} {
                    set r1 [expr {[dict get $places $first] + [receiver_width $sizes $first]}]
                }
                rect m2 $r0 $y0 $r1 $y1
                via 1 $r0 $y0 $r1 $y1
                set landed 0
                foreach rail [rails_of $net Metal3] {
                    lassign $rail rail0 rail1
                    set v0 [expr {max($y0, $rail0)}]
                    set v1 [expr {min($y1, $rail1)}]
                    if {$v1 - $v0 >= 0.5} {
                        via 2 $r0 $v0 $r1 $v1
                        set landed 1
                    }
                }
                if {!$landed} {
                    error "$net tie of $first lies under no $net rail"
                }
            }
            default {
                error "receiver tie on $net has no supply"
            }
        }
    }
}

# Metal2 link along the left edge through every Metal3 rail of one net,
# which joins the rails that no bridge joins
proc skidpad::rail_link {net} {
    set x0 [expr {[frame_value strip_depth] + 0.1}]
    set x1 [expr {$x0 + [pad_rule link_width]}]
    set rails [rails_of $net Metal3]
    rect m2 $x0 [expr {[lindex $rails 0 0] + 0.3}] $x1 [expr {[lindex $rails end 1] - 0.3}]
    foreach rail $rails {
        lassign $rail r0 r1
        via 2 $x0 [expr {$r0 + 0.3}] $x1 [expr {$r1 - 0.3}]
    }
}

# P+ tie of the substrate band to the iovss rail below the core band, so
# that the band outside the vss region does not float in a cell on its own
proc skidpad::substrate_tie {} {
    set rail {}
    foreach candidate [rails_of iovss Metal3] {
        if {[lindex $candidate 0] > [lindex [plan_value top_gap] 0]} {
            set rail $candidate
        }
    }
    if {$rail eq ""} {
        error "no iovss Metal3 rail between the iovdd rails and the core band"
    }
    set middle [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    set y0 [expr {$middle - [receiver_rule tie_height] / 2.0}]
    set y1 [expr {$y0 + [receiver_rule tie_height]}]
    set x0 [expr {[lindex [receiver_rule pad_strap] 1] + [receiver_rule band_tie_clear]}]
    set x1 [expr {[cell_width] - $x0}]
    tie_bar p_hv $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    via 1 $x0 $y0 $x1 $y1
    via 2 $x0 $y0 $x1 $y1
}

# Metal2 strap from the pad pin up to the pad track
proc skidpad::pad_strap {} {
    lassign [receiver_rule pad_strap] x0 x1
    lassign [pad_pin_box] px0 py0 px1 py1
    set top [expr {[dict get [plan_value tracks] pad] + 0.22}]
    rect m2 $x0 $py0 $x1 $top
}

# iovdd line: a Metal3 tongue of the iovdd rail into the top gap, then
# Metal2 under the iovss rail up to the iovdd tie over the PMOS row
proc skidpad::iovdd_line {} {
    variable wide_space
    lassign [receiver_rule iovdd_line] x0 x1
    lassign [plan_value top_gap] ty0 ty1
    set top {}
    foreach tie [plan_value ties] {
        lassign $tie row kind net - - - y0 - y1
        if {$net eq "iovdd"} {
            set top $y1
        }
    }
    if {$top eq ""} {
        error "receiver has no iovdd tie for its iovdd line"
    }
    rect m3 [expr {$x0 - 0.3}] [expr {$ty0 - 0.5}] [expr {$x1 + 0.3}] [expr {$ty1 - $wide_space}]
    rect m2 $x0 [expr {$ty0 + $wide_space}] $x1 $top
    via 2 $x0 [expr {$ty0 + $wide_space}] $x1 [expr {$ty1 - $wide_space}]
}
