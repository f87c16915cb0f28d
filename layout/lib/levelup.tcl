# ==============================================================================
# levelup.tcl  Level-up stage in the core band
# ==============================================================================

namespace eval skidpad {

    # Device sizes of the level-up, as its schematic gives them
    #   instance   type          w (um)   ng   l (um)
    variable levelup_sizes {
        MINV_N    {type sg13_lv_nmos  w   1.00  ng  1  l 0.13}
        MINV_P    {type sg13_lv_pmos  w   2.00  ng  1  l 0.13}
        MPULL_A   {type sg13_hv_nmos  w  10.00  ng  2  l 0.45}
        MPULL_B   {type sg13_hv_nmos  w  10.00  ng  2  l 0.45}
        MLATCH_A  {type sg13_hv_pmos  w   1.00  ng  1  l 0.50}
        MLATCH_B  {type sg13_hv_pmos  w   1.00  ng  1  l 0.50}
        MBUF_N    {type sg13_hv_nmos  w   4.00  ng  1  l 0.60}
        MBUF_P    {type sg13_hv_pmos  w   8.00  ng  1  l 0.50}
    }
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
        points_to_track $points $track 0.3 0.2
    }
}
