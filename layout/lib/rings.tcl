# ==============================================================================
# rings.tcl  Guard rings and well or substrate ties
# ==============================================================================

namespace eval skidpad {

    # Diffusion and contact types of the ties, thick oxide and thin oxide
    variable tie_types {
        p_hv {hvpsd hvpsc}
        n_hv {hvnsd hvnsc}
        p_lv {psd psc}
        n_lv {nsd nsc}
    }

    # NWell around thick-oxide N+ ties, and from NWell to P+ substrate ties
    variable hv_well_margin 0.62
}

# One tie rectangle: diffusion, contacts kept 0.07 um inside it, Metal1
proc skidpad::tie_bar {kind x0 y0 x1 y1} {
    variable tie_types
    lassign [dict get $tie_types $kind] diffusion contact
    set inset [rule diff_surround]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect m1 $x0 $y0 $x1 $y1
}

# Sides of a closed ring of the given width inside the box, as rectangles
proc skidpad::ring_sides {x0 y0 x1 y1 width} {
    set inner_x0 [expr {$x0 + $width}]
    set inner_x1 [expr {$x1 - $width}]
    return [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 [expr {$y0 + $width}] $inner_x0 [expr {$y1 - $width}]] \
        [list $inner_x1 [expr {$y0 + $width}] $x1 [expr {$y1 - $width}]]]
}

# Closed guard ring whose outer edge is the box
proc skidpad::guard_ring {kind x0 y0 x1 y1 width} {
    variable tie_types
    lassign [dict get $tie_types $kind] diffusion contact
    set inset [rule diff_surround]
    foreach side [ring_sides $x0 $y0 $x1 $y1 $width] {
        rect $diffusion {*}$side
        rect m1 {*}$side
    }
    foreach side [ring_sides [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                      [expr {$x1 - $inset}] [expr {$y1 - $inset}] \
                      [expr {$width - 2.0 * $inset}]] {
        rect $contact {*}$side
    }
}

# N-well isolator: a ring of NWell whose outer edge is the box, holding a
# thick-oxide N+ ring of the given width. Returns the N+ ring box.
proc skidpad::nwell_isolator {x0 y0 x1 y1 width} {
    variable hv_well_margin
    set well_width [expr {$width + 2.0 * $hv_well_margin}]
    foreach side [ring_sides $x0 $y0 $x1 $y1 $well_width] {
        rect nwell {*}$side
    }
    set tie [list [expr {$x0 + $hv_well_margin}] [expr {$y0 + $hv_well_margin}] \
                 [expr {$x1 - $hv_well_margin}] [expr {$y1 - $hv_well_margin}]]
    guard_ring n_hv {*}$tie $width
    return $tie
}
