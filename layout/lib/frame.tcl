# ==============================================================================
# frame.tcl  Rails, edge strips and pins from the pad frame
# ==============================================================================

namespace eval skidpad {

    # Rails keep to the frame within this distance of each side edge
    variable rail_edge_zone 4.0

    # Space kept between wide metal shapes of different nets
    variable wide_space 0.6

    # TopMetal spaces beside a rail opening
    variable opening_space {TopMetal1 1.64 TopMetal2 2.0}

    # Rail stitching keeps these distances from a rail opening (TopVia1 and
    # TopVia2) and from each side edge (every via level). The edge distance
    # keeps the cut arrays of two abutting cells from joining into one array.
    variable opening_margin 2.5
    variable stitch_edge    1.0
}

proc skidpad::frame_value {name} {
    if {![namespace exists ::padframe] || ![info exists ::padframe::$name]} {
        error "pad frame has no value $name; source build/template/padframe.tcl first"
    }
    return [set ::padframe::$name]
}

proc skidpad::cell_width {} {
    return [frame_value pad_width]
}

# Intervals {y0 y1} of the rails of one net on one kit layer, bottom first
proc skidpad::rails_of {net layer} {
    set found {}
    foreach rail [frame_value rails] {
        lassign $rail rail_net rail_layer y0 y1
        if {$rail_net eq $net && $rail_layer eq $layer} {
            lappend found [list $y0 $y1]
        }
    }
    return [lsort -real -index 0 $found]
}

# Every rail interval on one layer, bottom first, as {y0 y1 net}
proc skidpad::rails_on {layer} {
    set found {}
    foreach rail [frame_value rails] {
        lassign $rail net rail_layer y0 y1
        if {$rail_layer eq $layer} {
            lappend found [list $y0 $y1 $net]
        }
    }
    return [lsort -real -index 0 $found]
}

# Free band on one layer between a rail of net_below and the rail of
# net_above that follows it, as {y0 y1}. With a point y given, the band
# must lie around it.
proc skidpad::rail_gap {layer net_below net_above {point {}}} {
    set rails [rails_on $layer]
    for {set index 0} {$index < [llength $rails] - 1} {incr index} {
        lassign [lindex $rails $index] y0 y1 net
        lassign [lindex $rails [expr {$index + 1}]] next_y0 next_y1 next_net
        if {$net ne $net_below || $next_net ne $net_above} {
            continue
        }
        if {$point eq "" || ($point >= $y1 && $point <= $next_y0)} {
            return [list $y1 $next_y0]
        }
    }
    error "no $layer gap from $net_below up to $net_above around y $point"
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# Draw every rail across the cell. openings is a list of {x0 x1 y_top}:
# the TopMetal rails below y_top are cut from x0 to x1 to pass the pad strap.
proc skidpad::draw_rails {openings} {
    variable rail_edge_zone
    variable opening_space
    variable rail_pieces {}
    set width [cell_width]
    foreach rail [frame_value rails] {
        lassign $rail net layer y0 y1
        set level [kit_metal_level $layer]
        rect [metal_type $level] 0 $y0 $width $y1
        set pieces [list [list 0 $width]]
        if {$level >= 6} {
            set space [dict get $opening_space $layer]
            foreach opening $openings {
                lassign $opening x0 x1 y_top
                if {$y0 >= $y_top} {
                    continue
                }
                set cut0 [expr {$x0 - $space}]
                set cut1 [expr {$x1 + $space}]
                if {$cut0 < $rail_edge_zone || $cut1 > $width - $rail_edge_zone} {
                    error "rail opening $x0 to $x1 reaches into the edge zone"
                }
                unpaint [metal_type $level] $cut0 $y0 $cut1 $y1
                set pieces [cut_spans $pieces $cut0 $cut1]
            }
        }
        foreach piece $pieces {
            lassign $piece left right
            lappend rail_pieces [list $net $level $left $y0 $right $y1]
        }
    }
}

# Label every drawn rail piece as the port of its net, so the abstract
# carries whole rails as pins.
proc skidpad::label_rails {net index} {
    variable rail_pieces
    foreach piece $rail_pieces {
        lassign $piece piece_net level x0 y0 x1 y1
        if {$piece_net eq $net} {
            port_label $net $level $index $x0 $y0 $x1 $y1
        }
    }
}

# x spans {x0 x1} of one rail as draw_rails left it on one metal level
proc skidpad::rail_spans {net level y0 y1} {
    variable rail_pieces
    set spans {}
    foreach piece $rail_pieces {
        lassign $piece piece_net piece_level x0 piece_y0 x1 piece_y1
        if {$piece_net eq $net && $piece_level == $level
            && $piece_y0 == $y0 && $piece_y1 == $y1} {
            lappend spans [list $x0 $x1]
        }
    }
    return $spans
}

proc skidpad::common_spans {first second} {
    set spans {}
    foreach span $first {
        foreach other $second {
            set x0 [expr {max([lindex $span 0], [lindex $other 0])}]
            set x1 [expr {min([lindex $span 1], [lindex $other 1])}]
            if {$x1 > $x0} {
                lappend spans [list $x0 $x1]
            }
        }
    }
    return $spans
}

proc skidpad::cut_spans {spans cut0 cut1} {
    set kept {}
    foreach span $spans {
        lassign $span x0 x1
        if {$cut1 <= $x0 || $cut0 >= $x1} {
            lappend kept $span
            continue
        }
        if {$cut0 > $x0} {
            lappend kept [list $x0 $cut0]
        }
        if {$cut1 < $x1} {
            lappend kept [list $cut1 $x1]
        }
    }
    return $kept
}

# Join the layers of every rail with vias along the whole overlap of each
# pair of layers, as the kit's pads do. Layers of one net that do not
# overlap are left to the caller.
proc skidpad::stitch_rails {openings} {
    variable opening_margin
    variable stitch_edge
    set inner [list [list $stitch_edge [expr {[cell_width] - $stitch_edge}]]]
    foreach net {iovss iovdd vdd vss} {
        for {set level 3} {$level < 7} {incr level} {
            set lower [lindex $skidpad::kit_metals [expr {$level - 1}]]
            set upper [lindex $skidpad::kit_metals $level]
            foreach low [rails_of $net $lower] {
                foreach high [rails_of $net $upper] {
                    set y0 [expr {max([lindex $low 0], [lindex $high 0])}]
                    set y1 [expr {min([lindex $low 1], [lindex $high 1])}]
                    if {$y1 - $y0 < 1.0} {
                        continue
                    }

                    # Spans where both rails are drawn
                    set spans [common_spans [rail_spans $net $level {*}$low] \
                                   [rail_spans $net [expr {$level + 1}] {*}$high]]
                    set spans [common_spans $spans $inner]
                    if {$level >= 5} {
                        foreach opening $openings {
                            lassign $opening x0 x1 y_top
                            if {$y0 < $y_top} {
                                set spans [cut_spans $spans [expr {$x0 - $opening_margin}] \
                                               [expr {$x1 + $opening_margin}]]
                            }
                        }
                    }

                    foreach span $spans {
                        via $level [lindex $span 0] $y0 [lindex $span 1] $y1
                    }
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Edge strips
# ------------------------------------------------------------------------------

# Magic type for an Activ strip: an N+ tie inside an NWell strip, otherwise
# P+ diffusion. Plain P+ diffusion is used because Magic draws pSD 0.18 um
# around it, which is the overhang of the frame's pSD strips.
proc skidpad::strip_activ_type {y0 y1} {
    foreach strip [frame_value strips] {
        lassign $strip layer well_y0 well_y1
        if {$layer eq "NWell" && $y0 >= $well_y0 && $y1 <= $well_y1} {
            return nsd
        }
    }
    foreach strip [frame_value strips] {
        lassign $strip layer implant_y0 implant_y1
        if {$layer eq "pSD" && $y0 >= $implant_y0 && $y1 <= $implant_y1} {
            return pdiff
        }
    }
    error "Activ strip $y0 to $y1 lies in no NWell or pSD strip"
}

# Draw the strips at both side edges. A strip that runs to the strip depth
# continues into the cell as a tie stub of stub_length; the stubs are
# returned as {kind y0 y1 x0 x1} for the left edge, with kind ntie or ptie.
proc skidpad::draw_strips {stub_length} {
    set width [cell_width]
    set depth [frame_value strip_depth]
    set stubs {}
    foreach strip [frame_value strips] {
        lassign $strip layer y0 y1 x0 x1
        set deep [expr {abs($x1 - $depth) < 0.001}]
        switch -- $layer {
            NWell  {set type nwell}
            Activ  {set type [strip_activ_type $y0 $y1]}
            Metal1 {set type m1}
            pSD    {continue}
            default {error "edge strip on $layer is not drawn by this generator"}
        }
        rect $type $x0 $y0 $x1 $y1
        rect $type [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
        if {!$deep} {
            continue
        }
        set end [expr {$depth + $stub_length}]
        switch -- $type {
            nwell {
                set well_end [expr {$end + 0.3}]
                rect nwell $depth $y0 $well_end $y1
                rect nwell [expr {$width - $well_end}] $y0 [expr {$width - $depth}] $y1
            }
            nsd - pdiff {
                set tie [expr {$type eq "nsd" ? "nsd" : "psd"}]
                set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
                rect $tie $depth $y0 $end $y1
                rect $tie [expr {$width - $end}] $y0 [expr {$width - $depth}] $y1
                set c0 [expr {$y0 + 0.07}]
                set c1 [expr {$y1 - 0.07}]
                rect $contact [expr {$depth + 0.15}] $c0 [expr {$end - 0.07}] $c1
                rect $contact [expr {$width - $end + 0.07}] $c0 [expr {$width - $depth - 0.15}] $c1
                lappend stubs [list [expr {$type eq "nsd" ? "ntie" : "ptie"}] $y0 $y1 $depth $end]
            }
            m1 {
                rect m1 $depth $y0 $end $y1
                rect m1 [expr {$width - $end}] $y0 [expr {$width - $depth}] $y1
            }
        }
    }
    return $stubs
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

proc skidpad::pad_pin_box {} {
    set x0 {} ; set x1 {} ; set y0 {} ; set y1 {}
    foreach pin [frame_value pad_pin] {
        lassign $pin layer px0 px1 py0 py1
        if {$x0 eq "" || $px0 > $x0} {set x0 $px0}
        if {$x1 eq "" || $px1 < $x1} {set x1 $px1}
        if {$y0 eq "" || $py0 > $y0} {set y0 $py0}
        if {$y1 eq "" || $py1 < $y1} {set y1 $py1}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc skidpad::draw_pad_pin {} {
    set levels {}
    foreach pin [frame_value pad_pin] {
        lassign $pin layer x0 x1 y0 y1
        set level [kit_metal_level $layer]
        rect [metal_type $level] $x0 $y0 $x1 $y1
        lappend levels $level
    }
    return [lsort -integer $levels]
}

# Core pin strap nearest the cell centre, on the strap layer's track grid,
# as {x0 y0 x1 y1 tab_y0}
proc skidpad::core_pin_box {} {
    set pin [frame_value core_pin]
    set layer [dict get $pin layer]
    set grid [dict get [frame_value tracks] $layer]
    set pitch [dict get $grid pitch]
    set offset [dict get $grid offset]
    set centre [expr {$offset + round(([cell_width] / 2.0 - $offset) / $pitch) * $pitch}]
    set half [expr {[dict get $pin width] / 2.0}]
    set top [frame_value height]
    return [list [expr {$centre - $half}] [dict get $pin y_bottom] \
                 [expr {$centre + $half}] $top \
                 [expr {$top - [dict get $pin tab_depth]}]]
}

proc skidpad::draw_core_pin {} {
    set pin [frame_value core_pin]
    lassign [core_pin_box] x0 y0 x1 y1 tab_y0
    rect [metal_type [kit_metal_level [dict get $pin layer]]] $x0 $y0 $x1 $y1
    set strap_level [kit_metal_level [dict get $pin layer]]
    set tab_level [kit_metal_level [dict get $pin tab_layer]]
    rect [metal_type $tab_level] $x0 $tab_y0 $x1 $y1

    # One row of cuts joins the tab to the strap. The tab is only as tall
    # as a cut with its end caps, so the via area is drawn here directly.
    if {$tab_level != $strap_level + 1} {
        error "core pin tab is not one layer above its strap"
    }
    set inset [expr {([dict get $pin tab_depth] - 0.20) / 2.0}]
    if {$inset < 0.045 - 0.001} {
        error "core pin tab of [dict get $pin tab_depth] um holds no via"
    }
    rect [lindex $skidpad::via_types [expr {$strap_level - 1}]] \
        [expr {$x0 + 0.1}] [expr {$tab_y0 + $inset}] [expr {$x1 - 0.1}] [expr {$y1 - $inset}]
    return [list $x0 $y0 $x1 $y1]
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
