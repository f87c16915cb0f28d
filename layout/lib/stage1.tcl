# ==============================================================================
# stage1.tcl  Stage 1 pre-driver under the core rails
# ==============================================================================

# Stage 1 device at its place, hung from the line top with its gate contact
# above. Returns its finger geometry, finger count, x0, y0 and x1.
proc skidpad::hung_fet {sizes instance top} {
    set ng [size_of $sizes $instance ng]
    set w [expr {[size_of $sizes $instance w] / $ng}]
    set l [size_of $sizes $instance l]
    set x0 [place_of $instance]
    set y0 [expr {$top - $w}]
    place_fet [size_of $sizes $instance type] $w $l $ng $x0 $y0 topc 1 conn_gates 1
    set geometry [finger_geometry $l $ng 1]
    return [list $geometry $ng $x0 $y0 [expr {$x0 + [dict get $geometry width]}]]
}

# Lines of stage 1 below the level-up region: the pre bus {y0 y1} and the
# line that the devices hang from, as {bus0 bus1 top}
proc skidpad::stage1_lines {} {
    set bus0 [expr {[plan_value digital_y] - 2.4}]
    return [list $bus0 [expr {$bus0 + 0.8}] [expr {$bus0 - 1.5}]]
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
    lassign [stage1_lines] bus0 bus1 top

    # NMOS with its P+ tie to the iovss rail above
    lassign [hung_fet $sizes MPRE_N $top] n_geo n_ng n_x0 n_y0 n_x1
    set n_tie [list [expr {$n_x0 - 0.5}] [expr {$n_y0 - 1.8}] [expr {$n_x1 + 0.5}] [expr {$n_y0 - 1.0}]]
    tie_bar p_hv {*}$n_tie
    rect m2 {*}$n_tie
    via 1 {*}$n_tie
    via 2 {*}$n_tie

    # PMOS in its own iovdd well, tie to the iovdd line at the right
    lassign [hung_fet $sizes MPRE_P $top] p_geo p_ng p_x0 p_y0 p_x1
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
    set line_r1 [plan_get iovdd_line_right_x1 [expr {$width - $line_l0}]]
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

    # pre bus and channels; a cell that uses the right channel for another
    # net ends the bus short of it
    rect m2 $ch0 $bus0 [plan_get pre_bus_x1 $cr1] $bus1
    rect m2 $ch0 [lindex [plan_value p_bar] 0] $ch1 $bus1
    if {[plan_get pre_right_channel 1]} {
        rect m2 $cr0 [lindex [plan_value p_bar] 0] $cr1 $bus1
    }
    net_label pre 2 [expr {$ch1 + 8.0}] $bus0 [expr {$ch1 + 9.0}] $bus1

    # lvl: gate bars joined on Metal1, then up to the level-up
    set g0 [expr {$top + 0.14}]
    set g1 [expr {$top + 0.30}]
    rect m1 [expr {$n_x1 - 0.5}] $g0 [expr {$p_x0 + 0.5}] $g1
    set lvl_x [place_of lvl_wire]
    rect m1 [expr {$lvl_x - 0.2}] $g0 [expr {$lvl_x + 0.2}] [expr {$digital - 0.5}]
    net_label lvl 1 [expr {$lvl_x - 0.2}] [expr {$bus1 + 0.2}] [expr {$lvl_x + 0.2}] [expr {$bus1 + 0.5}]
    plan_set stage1 [dict create p_tie $p_tie line_right [list $line_r0 $line_r1]]
    return [list $lvl_x [expr {$digital - 0.72}]]
}
