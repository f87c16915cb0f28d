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
        landing_width   0.66
        landing_gap     0.3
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

    variable plan {}

    # Device sizes of the standard pad stages, as its schematics give them
    #   instance   type          w (um)   ng   l (um)
    variable standard_sizes [dict merge {
        MOUT_NA   {type sg13_hv_nmos  w  78.00  ng  6  l 0.60}
        MOUT_NB   {type sg13_hv_nmos  w  78.00  ng  6  l 0.60}
        MOUT_PA   {type sg13_hv_pmos  w 170.00  ng 10  l 0.50}
        MOUT_PB   {type sg13_hv_pmos  w 170.00  ng 10  l 0.50}
        MPRE_N    {type sg13_hv_nmos  w  21.20  ng  4  l 0.60}
        MPRE_P    {type sg13_hv_pmos  w  45.60  ng  6  l 0.50}
    } $levelup_sizes]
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

proc skidpad::plan_get {name default} {
    variable plan
    if {[dict exists $plan $name]} {
        return [dict get $plan $name]
    }
    return $default
}

# Place of a core-side device; a cell may move stage 1 with the plan's
# places entry
proc skidpad::place_of {name} {
    variable core_places
    return [dict get [dict merge $core_places [plan_get places {}]] $name]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Bands and x ranges of the cell, from the frame and the finger widths of
# one stage 2 PMOS and one stage 2 NMOS
proc skidpad::make_plan {sizes pmos nmos} {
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
    set p_finger [expr {[size_of $sizes $pmos w] / [size_of $sizes $pmos ng]}]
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
    set n_finger [expr {[size_of $sizes $nmos w] / [size_of $sizes $nmos ng]}]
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

    dict set plan digital_y [core_band_bottom]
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
# Generator
# ------------------------------------------------------------------------------

proc skidpad::output_pad {cell sizes drive} {
    if {$drive ni {full half}} {
        error "drive must be full or half, not $drive"
    }
    equal_halves $sizes MOUT_PA MOUT_PB
    equal_halves $sizes MOUT_NA MOUT_NB
    set stubs [begin_pad $cell $sizes MOUT_PA MOUT_NA]

    # Stage 2
    lassign [stage2_pmos $sizes {MOUT_PA MOUT_PB}] p_left p_right
    lassign [stage2_nmos $sizes {MOUT_NA MOUT_NB}] n_left n_right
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
    finish_pad
}

# Bottom of the core band, where the substrate region of the core-side
# devices starts, just above the P+ strip of the edge substrate band
proc skidpad::core_band_bottom {} {
    set top_gap [rail_gap Metal3 iovdd iovss]
    set band_top 0.0
    foreach strip [frame_value strips] {
        lassign $strip layer y0 y1
        if {$layer eq "pSD" && $y0 < [lindex $top_gap 1]} {
            set band_top [expr {max($band_top, $y1)}]
        }
    }
    return [expr {$band_top + 0.65}]
}

# Opens the cell, makes its plan and draws the frame: rails, edge strips and
# pins. Returns the strip stubs.
proc skidpad::begin_pad {cell sizes pmos nmos} {
    open_pad $cell
    make_plan $sizes $pmos $nmos
    lassign [plan_value strap_x] sx0 sx1
    lassign [plan_value top_gap] ty0 ty1
    return [draw_frame [list [list $sx0 $sx1 $ty1]]]
}

proc skidpad::open_pad {cell} {
    variable instance_count
    set instance_count 0
    drc off
    load $cell -silent
    select top cell
}

# Rails with the given openings, edge strips and pins. Returns the strip
# stubs.
proc skidpad::draw_frame {openings} {
    draw_rails $openings
    stitch_rails $openings
    set stubs [draw_strips 3.0]
    draw_pad_pin
    draw_core_pin
    return $stubs
}

# Port labels, in the order of the schematic, and the abutment box
proc skidpad::finish_pad {{ports {c2p iovdd iovss pad vdd vss}}} {
    set index 0
    foreach port $ports {
        incr index
        switch -- $port {
            c2p - p2c {
                lassign [core_pin_box] x0 y0 x1 y1
                port_label $port 2 $index $x0 $y0 $x1 $y1
            }
            pad {
                port_label pad 2 $index {*}[plan_value pad_box]
            }
            default {
                label_rails $port $index
            }
        }
    }

    # Written as prBoundary
    set_box 0 0 [cell_width] [frame_value height]
    units internal
    property FIXED_BBOX [box values]
    units microns
}
