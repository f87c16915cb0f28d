# ==============================================================================
# paint.tcl  Rectangles, via stacks and labels for Magic
# ==============================================================================

namespace eval skidpad {

    # Magic types of the kit's metal stack, Metal1 to TopMetal2
    variable metal_types {m1 m2 m3 m4 m5 m6 m7}
    variable via_types   {via1 via2 via3 via4 via5 via6}
    variable kit_metals  {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # Inset of each via area from the metal it joins. Magic's cut arrays
    # keep 5 nm from the area edge for Via1 to Via4, so the metals get the
    # 50 nm end cap from this inset. TopVia1 cuts keep 0.10 um, and
    # TopMetal1 needs 0.42 um around them. TopVia2 cuts keep 0.50 um.
    variable via_inset {0.06 0.06 0.06 0.06 0.35 0.0}

    # Smallest via area that still gets one cut
    variable via_min {0.20 0.20 0.20 0.20 0.62 1.90}
}

proc skidpad::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc skidpad::set_box {x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc skidpad::rect {type x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $type rectangle $x0 $y0 $x1 $y1"
    }
    set_box $x0 $y0 $x1 $y1
    paint $type
}

proc skidpad::unpaint {type x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    erase $type
}

proc skidpad::metal_type {level} {
    variable metal_types
    return [lindex $metal_types [expr {$level - 1}]]
}

proc skidpad::kit_metal_level {name} {
    variable kit_metals
    set level [lsearch -exact $kit_metals $name]
    if {$level < 0} {
        error "unknown metal layer $name"
    }
    return [expr {$level + 1}]
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Via area between metal level and level + 1, inside a rectangle that both
# metals already cover. Returns 0 when the rectangle is too small for a cut.
proc skidpad::via {level x0 y0 x1 y1} {
    variable via_types
    variable via_inset
    variable via_min
    set index [expr {$level - 1}]
    set inset [lindex $via_inset $index]
    set vx0 [expr {$x0 + $inset}]
    set vy0 [expr {$y0 + $inset}]
    set vx1 [expr {$x1 - $inset}]
    set vy1 [expr {$y1 - $inset}]
    set smallest [lindex $via_min $index]
    if {$vx1 - $vx0 < $smallest - 0.001 || $vy1 - $vy0 < $smallest - 0.001} {
        return 0
    }
    rect [lindex $via_types $index] $vx0 $vy0 $vx1 $vy1
    return 1
}

# Metals from level low to level high over one rectangle, with every via
# level between them
proc skidpad::stack {low high x0 y0 x1 y1} {
    for {set level $low} {$level <= $high} {incr level} {
        rect [metal_type $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        via $level $x0 $y0 $x1 $y1
    }
}

# Vias only, for metals drawn elsewhere
proc skidpad::via_stack {low high x0 y0 x1 y1} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x0 $y0 $x1 $y1
    }
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc skidpad::net_label {name level x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c [metal_type $level]
}

proc skidpad::port_label {name level index x0 y0 x1 y1} {
    net_label $name $level $x0 $y0 $x1 $y1
    port make $index
}
