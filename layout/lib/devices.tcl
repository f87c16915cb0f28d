# ==============================================================================
# devices.tcl  Kit MOS generators placed by their active area
# ==============================================================================

namespace eval skidpad {
    variable instance_count 0
}

proc skidpad::rule {name} {
    return [dict get $sg13g2::ruleset $name]
}

proc skidpad::is_pmos {type} {
    return [string match *pmos $type]
}

# Well surround that the kit generator draws around a PMOS. Its thick-oxide
# PMOS overrides the ruleset with 0.62 um.
proc skidpad::well_surround {type} {
    if {![is_pmos $type]} {
        return 0.0
    }
    if {[string match *hv* $type]} {
        return 0.62
    }
    return [rule sub_surround]
}

# Geometry of one finger row of nf gates, relative to the left edge of the
# active area: gate pitch, width of a source or drain stripe of contacts,
# and the total active width
proc skidpad::finger_geometry {l nf ccols} {
    set contact [expr {[rule contact_size] + ($ccols - 1) * 0.34}]
    set surround [rule diff_surround]
    set to_gate [expr {[rule gate_to_diffcont] - [rule contact_size] / 2.0}]
    set pitch [expr {$l + 2.0 * $to_gate + $contact}]
    set stripe [expr {2.0 * $surround + $contact}]
    return [dict create pitch $pitch stripe $stripe contact $contact \
                to_gate $to_gate width [expr {$nf * $pitch + $stripe}]]
}

# x range of the contact column of stripe k (0 .. nf) of a finger row whose
# active area starts at x0
proc skidpad::stripe_range {geometry x0 k} {
    set left [expr {$x0 + $k * [dict get $geometry pitch] + [rule diff_surround]}]
    return [list $left [expr {$left + [dict get $geometry contact]}]]
}

# x range of gate k (0 .. nf-1)
proc skidpad::gate_range {geometry x0 l k} {
    set left [expr {$x0 + [rule diff_surround] + [dict get $geometry contact] \
                        + [dict get $geometry to_gate] + $k * [dict get $geometry pitch]}]
    return [list $left [expr {$left + $l}]]
}

# Place a kit device so that its active area starts at (x0, y0). Options
# are passed to the generator. Returns the instance name.
proc skidpad::place_fet {type w l nf x0 y0 args} {
    variable instance_count
    incr instance_count
    set name [format "dev%03d" $instance_count]
    set options [dict merge {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
                                 doports 0 ccols 1 full_metal 1} $args]
    set surround [well_surround $type]
    if {[is_pmos $type]} {
        set x_origin [expr {$x0 - $surround}]
        set y_origin [expr {$y0 - $surround}]
    } else {
        set x_origin $x0
        set y_origin [expr {$y0 - [rule gate_extension]}]
        if {[dict get $options botc]} {
            set y_origin [expr {$y0 - [rule gate_to_polycont] - [rule poly_surround] \
                                    - [rule contact_size] / 2.0}]
        }
    }
    set_box $x_origin $y_origin $x_origin $y_origin
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$options
    select cell $name
    lassign [box values] bx0 by0
    if {abs($bx0 - $x_origin) > 0.002 || abs($by0 - $y_origin) > 0.002} {
        move to [snap $x_origin]um [snap $y_origin]um
    }
    select clear
    return $name
}

# Fraction of the diffusion that the generator covers with contacts, so
# that every contact column stops end_clear short of both active ends
proc skidpad::contact_cover {w end_clear} {
    set full [expr {$w - 2.0 * [rule diff_surround]}]
    set wanted [expr {$w - 2.0 * $end_clear}]
    return [expr {int(floor(100.0 * $wanted / $full))}]
}

# One value of a device size table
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
# Small devices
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

# Via1 pins on each point and on a Metal1 track at height track, joined
# by Metal2 risers, and the track across them, width wide and reaching end
# past the outer points. Returns the sorted x of the points.
proc skidpad::points_to_track {points track width end} {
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
    set half [expr {$width / 2.0}]
    rect m1 [expr {[lindex $xs 0] - $end}] [expr {$track - $half}] \
        [expr {[lindex $xs end] + $end}] [expr {$track + $half}]
    return $xs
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
