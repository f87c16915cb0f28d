# ==============================================================================
# compensated.tcl  Compensated output pad and its gate control block
# ==============================================================================

namespace eval skidpad {

    # Device sizes of the compensated pad stages, as its schematic gives them
    #   instance   type          w (um)   ng   l (um)
    variable compensated_sizes [dict merge {
        M1A       {type sg13_hv_nmos  w  39.00  ng  3  l 0.60}
        M1B       {type sg13_hv_nmos  w  39.00  ng  3  l 0.60}
        M1C       {type sg13_hv_nmos  w  39.00  ng  3  l 0.60}
        M1D       {type sg13_hv_nmos  w  39.00  ng  3  l 0.60}
        MNINV     {type sg13_hv_nmos  w  39.00  ng  3  l 0.60}
        M1P_A     {type sg13_hv_pmos  w  85.00  ng  5  l 0.50}
        M1P_B     {type sg13_hv_pmos  w  85.00  ng  5  l 0.50}
        M1P_C     {type sg13_hv_pmos  w  85.00  ng  5  l 0.50}
        M1P_D     {type sg13_hv_pmos  w  85.00  ng  5  l 0.50}
        MPINV     {type sg13_hv_pmos  w  85.00  ng  5  l 0.50}
        M2        {type sg13_hv_pmos  w  16.00  ng  4  l 0.50}
        M2P       {type sg13_hv_nmos  w  16.00  ng  4  l 0.60}
        M3_N      {type sg13_hv_nmos  w  10.00  ng  2  l 0.60}
        M3_P      {type sg13_hv_pmos  w  20.00  ng  2  l 0.50}
        M3P_N     {type sg13_hv_nmos  w  10.00  ng  2  l 0.60}
        M3P_P     {type sg13_hv_pmos  w  20.00  ng  2  l 0.50}
        MSENSE_N  {type sg13_hv_nmos  w   4.00  ng  1  l 0.60}
        MSENSE_P  {type sg13_hv_pmos  w   8.00  ng  1  l 0.50}
        MPRE_N    {type sg13_hv_nmos  w  26.40  ng  4  l 0.60}
        MPRE_P    {type sg13_hv_pmos  w  57.60  ng  6  l 0.50}
    } $levelup_sizes]

    # Stage 2 groups, left end of the row first. The inverting parts share
    # the left pre channel with stage 1; the M1 parts take their gates from
    # the right end.
    variable compensated_groups {
        pmos {MPINV {M1P_A M1P_B M1P_C M1P_D}}
        nmos {MNINV {M1A M1B M1C M1D}}
    }

    # Gate control devices, left to right in each row, with the net of the
    # gate and of each source or drain stripe. The nmos row stands on the
    # iovss substrate, the pmos row in the iovdd well of stage 1, and the
    # well row in an N-well of its own, tied to g1n.
    #   instance   row    gate    stripes
    variable control_devices {
        M3_N      {row nmos  gate pad    stripes {pre g1n pre}}
        M3P_N     {row nmos  gate sense  stripes {pre g1p pre}}
        MSENSE_N  {row nmos  gate pad    stripes {iovss sense}}
        M2P       {row nmos  gate pad    stripes {g1p iovdd g1p iovdd g1p}}
        M3_P      {row pmos  gate sense  stripes {pre g1n pre}}
        M3P_P     {row pmos  gate pad    stripes {pre g1p pre}}
        MSENSE_P  {row pmos  gate pad    stripes {iovdd sense}}
        M2        {row well  gate pad    stripes {g1n iovss g1n iovss g1n}}
    }

    # Net of the tie of each row
    variable control_ties {nmos iovss pmos iovdd well g1n}

    # Metal3 tracks of the control block, bottom first, in the free band
    # between the iovss rail of the core band and the pre bus
    variable control_tracks {pad sense g1p g1n iovdd}

    # Design values of the control block, um
    variable control_rules {
        stage1_n       12.0
        stage1_p       40.0
        device_gap      1.64
        row_gap         2.3
        well_space      2.0
        track_width     0.4
        track_pitch     0.75
        rail_clear      0.55
        bus_clear       0.3
        pad_riser       1.0
    }
}

proc skidpad::control_rule {name} {
    variable control_rules
    return [dict get $control_rules $name]
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

proc skidpad::compensated_pad {cell sizes} {
    variable compensated_groups
    variable wide_space
    set pmos_groups [dict get $compensated_groups pmos]
    set nmos_groups [dict get $compensated_groups nmos]
    set stubs [begin_pad $cell $sizes [lindex $pmos_groups 1 0] [lindex $nmos_groups 1 0]]

    # The right channel carries g1p; g1n has its own riser beside it, and
    # the right iovdd line narrows to make room for that riser
    lassign [plan_value channel_right] cr0 cr1
    set riser0 [expr {[lindex [plan_value n_activ] 2] + 0.6 + $wide_space}]
    set riser1 [expr {$cr0 - $wide_space}]
    plan_set g1n_riser [list $riser0 $riser1]
    plan_set places [dict create MPRE_N [control_rule stage1_n] MPRE_P [control_rule stage1_p]]
    plan_set pre_right_channel 0
    plan_set iovdd_line_right_x1 [expr {$riser0 - $wide_space}]
    control_plan $sizes

    # Stage 2
    lassign [stage2_pmos $sizes $pmos_groups] p_left p_right
    lassign [stage2_nmos $sizes $nmos_groups] n_left n_right
    gate_stub_left $p_left
    gate_stub_left $n_left
    gate_stub_right $p_right $cr1
    gate_stub_right $n_right $riser1
    stage2_plates
    source_comb
    pad_connection
    ring_ties

    # Core side
    core_rail_ties
    strip_ties $stubs
    set lvl_end [stage1 $sizes]
    control_block $sizes $n_right
    levelup $sizes $lvl_end
    finish_pad
}

# Gate pad at the right end of a row to a Metal2 run that ends at x1
proc skidpad::gate_stub_right {pad x1} {
    lassign $pad x0 y0 pad_x1 y1
    rect m2 $x0 $y0 $x1 $y1
    via 1 {*}$pad
}

# ------------------------------------------------------------------------------
# Control block plan
# ------------------------------------------------------------------------------

# Width of a device's active area
proc skidpad::device_width {sizes instance} {
    set geometry [finger_geometry [size_of $sizes $instance l] [size_of $sizes $instance ng] 1]
    return [dict get $geometry width]
}

proc skidpad::finger_of {sizes instance} {
    return [expr {[size_of $sizes $instance w] / [size_of $sizes $instance ng]}]
}

# The table must give one net per stripe of the device
proc skidpad::check_stripes {sizes instance} {
    variable control_devices
    set stripes [llength [dict get $control_devices $instance stripes]]
    set ng [size_of $sizes $instance ng]
    if {$stripes != $ng + 1} {
        error "control device $instance has $ng fingers but $stripes stripe nets"
    }
}

proc skidpad::row_devices {row} {
    variable control_devices
    set devices {}
    dict for {instance entry} $control_devices {
        if {[dict get $entry row] eq $row} {
            lappend devices $instance
        }
    }
    return $devices
}

# Places of the control devices and tracks, from stage 1 and the frame.
# Sets the plan entries control and pre_bus_x1.
proc skidpad::control_plan {sizes} {
    variable control_devices
    variable control_tracks
    set gap [control_rule device_gap]
    lassign [stage1_lines] bus0 bus1 stage_top
    set n_x1 [expr {[place_of MPRE_N] + [device_width $sizes MPRE_N]}]
    set p_x0 [place_of MPRE_P]
    set p_x1 [expr {$p_x0 + [device_width $sizes MPRE_P]}]
    set p_y0 [expr {$stage_top - [finger_of $sizes MPRE_P]}]

    # x places: the nmos row after the stage 1 NMOS, the pmos row after the
    # stage 1 PMOS in its well, the well row at the space of wells on
    # different nets from that well
    set places {}
    set x(nmos) [expr {$n_x1 + [control_rule row_gap]}]
    set x(pmos) [expr {$p_x1 + $gap}]
    foreach row {nmos pmos well} {
        if {$row eq "well"} {
            set well_x1 [expr {$x(pmos) - $gap + 0.5 + 0.7}]
            set x(well) [expr {$well_x1 + [control_rule well_space] + 1.2}]
        }
        set tallest($row) 0.0
        foreach instance [row_devices $row] {
            check_stripes $sizes $instance
            dict set places $instance $x($row)
            set x($row) [expr {$x($row) + [device_width $sizes $instance] + $gap}]
            set tallest($row) [expr {max($tallest($row), [finger_of $sizes $instance])}]
        }
    }

    # Heights: the nmos and well rows keep their gate pins clear of the lvl
    # bar of stage 1, the pmos row stands on the stage 1 PMOS
    set n_top [expr {$stage_top + 0.14 - 0.72 - [control_rule bus_clear]}]
    set n_y0 [snap [expr {$n_top - max($tallest(nmos), $tallest(well))}]]
    set rows [dict create \
                  nmos [dict create y0 $n_y0 tie [list [expr {$n_y0 - 1.8}] [expr {$n_y0 - 1.0}]]] \
                  well [dict create y0 $n_y0 tie [list [expr {$n_y0 - 1.6}] [expr {$n_y0 - 0.9}]]] \
                  pmos [dict create y0 $p_y0 tie [list [expr {$p_y0 - 1.6}] [expr {$p_y0 - 0.9}]]]]
    if {$p_y0 + $tallest(pmos) + 0.72 > $bus0 - [control_rule bus_clear]} {
        error [format "control pmos fingers of %.2f um reach the pre bus" $tallest(pmos)]
    }

    # The nmos tie and the drains on iovss land on the iovss rail of the
    # core band
    set core_rail {}
    foreach rail [rails_of iovss Metal3] {
        if {[lindex $rail 0] > [lindex [plan_value top_gap] 0]} {
            set core_rail $rail
            break
        }
    }
    if {$core_rail eq ""} {
        error "no iovss Metal3 rail in the core band"
    }
    lassign $core_rail rail0 rail1
    if {[lindex [dict get $rows nmos tie] 0] < $rail0 + 0.3} {
        error "control nmos tie lies below the iovss rail of the core band"
    }

    # Tracks between that rail and the pre bus
    set tracks {}
    set y [expr {$rail1 + [control_rule rail_clear]}]
    foreach net $control_tracks {
        set y1 [expr {$y + [control_rule track_width]}]
        dict set tracks $net [list $y $y1]
        set y [expr {$y + [control_rule track_pitch]}]
    }
    if {$y1 > $bus0 - [control_rule bus_clear]} {
        error "control tracks reach the pre bus"
    }

    # pad riser from the top gap bars, between the nmos row and stage 1
    set n_tie_x1 [expr {$x(nmos) - $gap + 0.5}]
    set riser_x0 [expr {($n_tie_x1 + $p_x0 - [control_rule pad_riser]) / 2.0}]
    if {$riser_x0 < $n_tie_x1 + 0.6} {
        error "no room for the pad riser between the control nmos row and stage 1"
    }

    # The pre bus reaches every pre stripe and stops short of the g1n riser
    set bus_x1 [expr {$p_x1 + 0.5}]
    dict for {instance entry} $control_devices {
        set geometry [finger_geometry [size_of $sizes $instance l] [size_of $sizes $instance ng] 1]
        set k 0
        foreach net [dict get $entry stripes] {
            if {$net eq "pre"} {
                lassign [stripe_range $geometry [dict get $places $instance] $k] c0 c1
                set bus_x1 [expr {max($bus_x1, $c1 + 0.5)}]
            }
            incr k
        }
    }
    if {$bus_x1 > [lindex [plan_value g1n_riser] 0] - 1.0} {
        error "pre bus reaches the g1n riser"
    }
    plan_set pre_bus_x1 $bus_x1
    plan_set control [dict create places $places rows $rows tracks $tracks rail $core_rail \
                          pad_riser [list $riser_x0 [expr {$riser_x0 + [control_rule pad_riser]}]]]
}

# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

proc skidpad::control_block {sizes n_right} {
    variable control_devices
    variable control_ties
    set control [plan_value control]
    set rows [dict get $control rows]
    set tracks [dict get $control tracks]
    set rail1 [lindex [dict get $control rail] 1]
    set stage [plan_value stage1]
    lassign [stage1_lines] bus0 bus1
    foreach instance [dict keys $control_devices] {
        set row [dict get $control_devices $instance row]
        set d($instance) [small_fet $sizes $instance [dict get $control places $instance] \
                              [dict get $rows $row y0] top]
    }

    # Ties: the nmos row to the iovss rail, the pmos row joined to the tie
    # of the stage 1 PMOS, the well row in its own N-well
    foreach row {nmos pmos well} {
        set x0 {}
        foreach instance [row_devices $row] {
            set dx0 [expr {[dict get $d($instance) x0] - 0.5}]
            set dx1 [expr {[dict get $d($instance) x1] + 0.5}]
            set dy1 [expr {[dict get $d($instance) y1] + 0.9}]
            if {$x0 eq ""} {
                lassign [list $dx0 $dx1 $dy1] x0 x1 top
            }
            lassign [list [expr {min($x0, $dx0)}] [expr {max($x1, $dx1)}] [expr {max($top, $dy1)}]] x0 x1 top
        }
        lassign [dict get $rows $row tie] ty0 ty1
        set tie_top($row) $ty1
        switch -- $row {
            nmos {
                tie_bar p_hv $x0 $ty0 $x1 $ty1
                rect m2 $x0 $ty0 $x1 $ty1
                via 1 $x0 $ty0 $x1 $ty1
                via 2 $x0 $ty0 $x1 $ty1
                continue
            }
            pmos {
                set x0 [lindex [dict get $stage p_tie] 2]
            }
        }
        tie_bar n_hv $x0 $ty0 $x1 $ty1
        rect nwell [expr {$x0 - 0.7}] [expr {$ty0 - 0.7}] [expr {$x1 + 0.7}] $top
    }

    # Stripes: the row's tie net down to the tie on Metal1, pre up to the
    # bus, iovss onto the rail, the rest to their tracks. The tie of the well
    # row reaches its net only through the stripes.
    set risers {}
    dict for {instance entry} $control_devices {
        set row [dict get $entry row]
        set y0 [expr {[dict get $d($instance) y0] + 0.1}]
        set y1 [expr {[dict get $d($instance) y1] - 0.1}]
        set k 0
        foreach net [dict get $entry stripes] {
            lassign [dict get $d($instance) range$k] c0 c1
            set s0 [expr {$c0 - 0.08}]
            set s1 [expr {$c1 + 0.08}]
            if {$net eq [dict get $control_ties $row]} {
                stripe_to $d($instance) $k $tie_top($row)
            }
            incr k
            if {$net eq [dict get $control_ties $row] && $row ne "well"} {
                continue
            }
            rect m2 $s0 $y0 $s1 $y1
            via 1 $s0 $y0 $s1 $y1
            switch -- $net {
                pre {
                    rect m2 $s0 $y0 $s1 $bus1
                }
                iovss {
                    via 2 $s0 $y0 $s1 [expr {min($y1, $rail1 - 0.3)}]
                }
                default {
                    lappend risers $net [list $s0 $y0 $s1]
                }
            }
        }

        # Gate pin; a gate with no net is left open
        lassign [dict get $d($instance) gate] px py
        pin $px $py
        if {[dict get $entry gate] ne ""} {
            lappend risers [dict get $entry gate] [list [expr {$px - 0.18}] [expr {$py - 0.22}] [expr {$px + 0.18}]]
        }
    }

    # Nets from outside the block: pad from the top gap bars, g1n and g1p
    # from the stage 2 gate pads, iovdd from the right line
    lassign [dict get $control pad_riser] x0 x1
    lappend risers pad [list $x0 [expr {[lindex [plan_value top_gap] 1] - 1.0}] $x1]
    lassign [plan_value g1n_riser] x0 x1
    lappend risers g1n [list $x0 [lindex $n_right 1] $x1]
    lassign [plan_value channel_right] x0 x1
    lappend risers g1p [list $x0 [lindex [plan_value p_bar] 0] $x1]
    lassign [dict get $stage line_right] x0 x1
    lappend risers iovdd [list $x0 [lindex [dict get $stage p_tie] 3] $x1]

    # Risers to their tracks; Metal3 keeps out of the rail edge zone
    set spans {}
    set edge [expr {[cell_width] - $skidpad::rail_edge_zone}]
    foreach {net riser} $risers {
        lassign $riser x0 y x1
        lassign [dict get $tracks $net] t0 t1
        rect m2 $x0 [expr {min($y, $t0)}] $x1 [expr {max($y, $t1)}]
        set x1 [expr {min($x1, $edge)}]
        via 2 $x0 $t0 $x1 $t1
        dict lappend spans $net $x0 $x1
    }
    dict for {net xs} $spans {
        set xs [lsort -real $xs]
        lassign [dict get $tracks $net] t0 t1
        rect m3 [lindex $xs 0] $t0 [lindex $xs end] $t1
        if {$net in {g1n g1p sense}} {
            net_label $net 3 [lindex $xs 0] $t0 [expr {[lindex $xs 0] + 0.4}] $t1
        }
    }
}
