# ==============================================================================
# write_lef.tcl  Library abstract from the cells' GDS
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set frame_file [file join $root build template padframe.tcl]
set gds_folder [file join $root build gds]

proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Cell classes and pin kinds
# ------------------------------------------------------------------------------

# Class of each cell, following the kit's own abstracts.
set classes {
    skidpad_out_16ma   {PAD OUTPUT}
    skidpad_out_8ma    {PAD OUTPUT}
    skidpad_out_comp   {PAD OUTPUT}
    skidpad_in         {PAD INPUT}
    skidpad_bidir_16ma {PAD INOUT}
    skidpad_iovdd      {PAD POWER}
    skidpad_iovss      {PAD POWER}
    skidpad_fill_10    {PAD SPACER}
    skidpad_corner     {PAD SPACER}
}

# The pad pin takes its direction from the cell class.
set pin_kinds {
    c2p    {INPUT  SIGNAL}
    c2p_en {INPUT  SIGNAL}
    p2c    {OUTPUT SIGNAL}
    pad    {CLASS  SIGNAL}
    vdd    {INOUT  POWER}
    iovdd  {INOUT  POWER}
    vss    {INOUT  GROUND}
    iovss  {INOUT  GROUND}
}

set core_pins {c2p c2p_en p2c}

proc direction {pin class} {
    global pin_kinds
    set direction [lindex [dict get $pin_kinds $pin] 0]
    if {$direction ne "CLASS"} {
        return $direction
    }
    switch -- [lindex $class 1] {
        OUTPUT  { return OUTPUT }
        INPUT   { return INPUT }
        default { return INOUT }
    }
}

# ------------------------------------------------------------------------------
# Obstructions and pin access
# ------------------------------------------------------------------------------

# As in the kit's pads, the top 2.0 um stay open on Metal3 to TopMetal1, so
# a router reaches the core pins' tabs there, while Metal1 to Via2 are
# obstructed up to the top edge and TopMetal2 over the height of its metal.
set core_band 2.0

set full_height_layers {Metal1 Via1 Metal2 Via2}
set below_band_layers  {Metal3 Metal4 Metal5 TopMetal1}
set spanned_layers     {TopMetal2}
set layer_order        {Metal1 Via1 Metal2 Via2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

# Routing layers of the kit's ORFS platform
set routing_layers {Metal2 Metal3 Metal4 Metal5}

# Reads a LEF text into a dictionary of macros, with every length in nm.
# Each statement stands on its own line, as in the kit's LEF and in ours.
proc read_lef {text source} {
    set macros [dict create]
    set state top
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set word [lindex $words 0]
        set statement [expr {[lindex $words end] eq ";"}]
        set read 1
        switch -- $state/$word {
            top/VERSION - top/BUSBITCHARS - top/DIVIDERCHAR -
            site/CLASS - site/SYMMETRY - site/SIZE -
            macro/ORIGIN - macro/FOREIGN - macro/SYMMETRY - macro/SITE -
            pin/DIRECTION - pin/USE - pin/SHAPE {
                set read $statement
            }
            top/SITE {
                set block [lindex $words 1]
                set state site
            }
            top/MACRO {
                set macro [lindex $words 1]
                set read [expr {[llength $words] == 2 && ![dict exists $macros $macro]}]
                lassign {} class width height
                set pins [dict create]
                set obs {}
                set state macro
            }
            macro/CLASS {
                set class [lrange $words 1 end-1]
                set read $statement
            }
            macro/SIZE {
                lassign $words - size_x by size_y
                set read [expr {$statement && $by eq "BY" && [llength $words] == 5
                    && [string is double -strict $size_x] && [string is double -strict $size_y]}]
                if {$read} {
                    set width [expr {round($size_x * 1000)}]
                    set height [expr {round($size_y * 1000)}]
                }
            }
            macro/PIN {
                set block [lindex $words 1]
                dict set pins $block {}
                set state pin
            }
            macro/OBS - pin/PORT {
                set layer ""
                set state [expr {$word eq "OBS" ? "obs" : "port"}]
            }
            port/LAYER - obs/LAYER {
                set layer [lindex $words 1]
                set read [expr {$statement && [llength $words] == 3}]
            }
            port/RECT - obs/RECT {
                set rect [lrange $words 1 4]
                set read [expr {$statement && [llength $words] == 6 && $layer ne ""}]
                foreach value $rect {
                    if {![string is double -strict $value]} {
                        set read 0
                    }
                }
                if {$read} {
                    lassign [lmap value $rect {expr {round($value * 1000)}}] x0 y0 x1 y1
                    set read [expr {$x0 < $x1 && $y0 < $y1}]
                    if {$state eq "obs"} {
                        lappend obs [list $layer $x0 $y0 $x1 $y1]
                    } else {
                        dict lappend pins $block [list $layer $x0 $y0 $x1 $y1]
                    }
                }
            }
            port/END - obs/END {
                set read [expr {[llength $words] == 1}]
                set state [expr {$state eq "obs" ? "macro" : "pin"}]
            }
            site/END - pin/END {
                set read [expr {$words eq [list END $block]}]
                set state [expr {$state eq "site" ? "top" : "macro"}]
            }
            macro/END {
                set read [expr {$words eq [list END $macro]}]
                dict set macros $macro [dict create class $class width $width height $height pins $pins obs $obs]
                set state top
            }
            top/END {
                set read [expr {$words eq {END LIBRARY}}]
                set state library_end
            }
            default {
                set read 0
            }
        }
        if {!$read} {
            fail "$source line $number not read: $line"
        }
    }
    if {$state ni {top library_end}} {
        fail "$source ends inside a block ($state)"
    }
    if {[dict size $macros] == 0} {
        fail "$source holds no MACRO"
    }
    return $macros
}

# First piece of the area x 0 to width, y 0 to top that no rectangle
# covers, as {x0 y0 x1 y1}, or nothing.
proc first_opening {rects width top} {
    set levels [list 0 $top]
    foreach rect $rects {
        foreach y [list [lindex $rect 1] [lindex $rect 3]] {
            if {$y > 0 && $y < $top} {
                lappend levels $y
            }
        }
    }
    set levels [lsort -integer -unique $levels]
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 <= $lower && $y1 >= $upper} {
                lappend spans [list $x0 $x1]
            }
        }
        set reach 0
        set next $width
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x0 x1
            if {$x0 > $reach} {
                set next $x0
                break
            }
            set reach [expr {max($reach, $x1)}]
        }
        if {$reach < $width} {
            return [list $reach $lower [expr {min($next, $width)}] $upper]
        }
    }
    return {}
}

proc overlaps {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# Pin access of every macro, as a list of problems
proc pin_access {macros} {
    global core_band full_height_layers below_band_layers routing_layers core_pins
    set problems {}
    set band [expr {round($core_band * 1000)}]
    dict for {macro data} $macros {
        dict with data {}
        if {$width eq "" || $height eq ""} {
            lappend problems "$macro has no SIZE"
            continue
        }

        # Side-to-side cover below the band
        set top [expr {$height - $band}]
        foreach layer [concat $full_height_layers $below_band_layers] {
            set rects {}
            foreach shape [concat $obs {*}[dict values $pins]] {
                if {[lindex $shape 0] eq $layer} {
                    lappend rects [lrange $shape 1 4]
                }
            }
            set opening [first_opening $rects $width $top]
            if {[llength $opening] > 0} {
                lassign [lmap value $opening {format %.3f [expr {$value / 1000.0}]}] x0 y0 x1 y1
                lappend problems "$macro is open on $layer at x $x0 to $x1, y $y0 to $y1, below the core-edge band"
            }
        }

        # Core pins reached from the top edge
        foreach pin $core_pins {
            if {![dict exists $pins $pin]} {
                continue
            }
            set reachable 0
            foreach shape [dict get $pins $pin] {
                if {[lindex $shape 0] ni $routing_layers || [lindex $shape 4] != $height} {
                    continue
                }
                set clear 1
                foreach obstruction $obs {
                    if {[lindex $obstruction 0] eq [lindex $shape 0] && [overlaps $shape $obstruction]} {
                        set clear 0
                    }
                }
                if {$clear} {
                    set reachable 1
                }
            }
            if {!$reachable} {
                lappend problems "$macro has no shape of $pin at the top edge on a routing layer ($routing_layers) clear of OBS"
            }
        }
    }
    return $problems
}

proc check_file {path} {
    if {![file isfile $path]} {
        fail "abstract missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set macros [read_lef $text $path]
    set problems [pin_access $macros]
    if {[llength $problems] > 0} {
        fail "pin access of $path:\n[join $problems \n]"
    }
    return [dict size $macros]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set out ""
set checked ""
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-out"} {
        set out [lindex $argv [incr index]]
    } elseif {$word eq "-frame"} {
        set frame_file [lindex $argv [incr index]]
    } elseif {$word eq "-gds"} {
        set gds_folder [lindex $argv [incr index]]
    } elseif {$word eq "-check"} {
        set checked [lindex $argv [incr index]]
    } else {
        lappend cells $word
    }
}
if {$checked ne "" && $out eq "" && [llength $cells] == 0} {
    set count [check_file $checked]
    puts "write_lef: every macro of $checked gives pin access ($count read)"
    exit 0
}
if {$out eq "" || $checked ne "" || [llength $cells] == 0} {
    fail "usage: tclsh flow/write_lef.tcl -out FILE ?-frame FILE? ?-gds FOLDER? CELL ...\
        \n       tclsh flow/write_lef.tcl -check FILE"
}
if {![file isfile $frame_file]} {
    fail "pad frame missing: $frame_file"
}
source $frame_file
set height $padframe::height
set site_width [dict get $padframe::site width]

# ------------------------------------------------------------------------------
# Cell shapes
# ------------------------------------------------------------------------------

proc shape_requests {} {
    global core_pins core_band full_height_layers below_band_layers spanned_layers height
    set requests {}
    foreach rail $padframe::rails {
        lappend requests "rail $rail"
    }
    foreach pin $padframe::pad_pin {
        lassign $pin layer x0 x1 y0 y1
        lappend requests "pad $layer $x0 $x1 $y0 $y1"
    }
    set strap [dict get $padframe::core_pin layer]
    set tab [dict get $padframe::core_pin tab_layer]
    set bottom [dict get $padframe::core_pin y_bottom]
    set depth [dict get $padframe::core_pin tab_depth]
    foreach net $core_pins {
        lappend requests "core $net $strap $tab $bottom $depth"
    }
    foreach layer $full_height_layers {
        lappend requests "cover $layer 0 $height"
    }
    foreach layer $below_band_layers {
        lappend requests "cover $layer 0 [expr {$height - $core_band}]"
    }
    foreach layer $spanned_layers {
        lappend requests "span $layer"
    }
    return [join $requests \n]
}

# Boundary, ports, pins and obstructions of a cell from its GDS
proc cell_shapes {cell gds} {
    global root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join $root flow frame_pins.py]
    if {[catch {exec $python $script $gds $cell << [shape_requests]} text]} {
        fail "shapes of $cell not read: $text"
    }
    set boundary {}
    set ports {}
    set pins [dict create]
    set obs {}
    set count -1
    foreach line [split $text \n] {
        if {[regexp {^boundary (\S+) (\S+) (\S+) (\S+)$} $line -> x0 y0 x1 y1]} {
            set boundary [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^port (\S+)$} $line -> net]} {
            lappend ports $net
        } elseif {[regexp {^pin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> net layer x0 y0 x1 y1]} {
            dict lappend pins $net [list $layer $x0 $y0 $x1 $y1]
        } elseif {[regexp {^obs (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> layer x0 y0 x1 y1]} {
            lappend obs [list $layer $x0 $y0 $x1 $y1]
        } elseif {![regexp {^end (\d+)$} $line -> count]} {
            fail "unread line from frame_pins.py: $line"
        }
    }
    set lines [expr {[llength $obs] + [llength [concat {*}[dict values $pins]]]}]
    if {$count != $lines} {
        fail "frame_pins.py ended early for $cell"
    }
    if {[llength $boundary] != 4} {
        fail "frame_pins.py gave no boundary for $cell"
    }
    return [dict create boundary $boundary ports $ports pins $pins obs $obs]
}

# ------------------------------------------------------------------------------
# Library file
# ------------------------------------------------------------------------------

proc rect_line {x0 y0 x1 y1} {
    format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1
}

proc macro_text {cell class site shapes} {
    global pin_kinds core_pins layer_order height site_width

    lassign [dict get $shapes boundary] x0 y0 width top
    set sites [expr {$width / $site_width}]
    if {$x0 != 0 || $y0 != 0 || abs($top - $height) > 0.001 || abs($sites - round($sites)) > 1e-6} {
        fail "$cell is [expr {$width - $x0}] by [expr {$top - $y0}] in its GDS, not whole sites by $height"
    }
    set lines [list "MACRO $cell" \
        "  CLASS $class ;" \
        "  ORIGIN 0.000 0.000 ;" \
        "  FOREIGN $cell 0.000 0.000 ;" \
        [format "  SIZE %.3f BY %.3f ;" $width $height] \
        "  SYMMETRY X Y R90 ;" \
        "  SITE $site ;"]

    # Pins
    set pins [dict get $shapes pins]
    foreach pin [lsort [dict get $shapes ports]] {
        if {![dict exists $pin_kinds $pin]} {
            fail "$cell has a pin '$pin' that a pad cell does not have"
        }
        if {![dict exists $pins $pin]} {
            if {$pin in $core_pins} {
                fail "$cell has no $pin metal from y [dict get $padframe::core_pin y_bottom] to the top edge under its label"
            }
            fail "$cell has no drawn $pin metal on the frame's pin areas"
        }
        lappend lines "  PIN $pin" \
            "    DIRECTION [direction $pin $class] ;" \
            "    USE [lindex [dict get $pin_kinds $pin] 1] ;"
        if {$pin in $core_pins} {
            set ports [list [dict get $pins $pin]]
        } else {
            set ports [lmap shape [dict get $pins $pin] {list $shape}]
        }
        foreach port $ports {
            lappend lines "    PORT"
            foreach shape $port {
                lappend lines "      LAYER [lindex $shape 0] ;" [rect_line {*}[lrange $shape 1 4]]
            }
            lappend lines "    END"
        }
        lappend lines "  END $pin"
    }

    # Obstructions
    foreach shape [dict get $shapes obs] {
        if {[lindex $shape 0] ni $layer_order} {
            fail "$cell has OBS on [lindex $shape 0], which the abstract does not list"
        }
    }
    lappend lines "  OBS"
    foreach layer $layer_order {
        set rects [lsearch -all -inline -index 0 [dict get $shapes obs] $layer]
        if {[llength $rects] == 0} {
            continue
        }
        lappend lines "      LAYER $layer ;"
        foreach shape $rects {
            lappend lines [rect_line {*}[lrange $shape 1 4]]
        }
    }
    lappend lines "  END" "END $cell"
    return [join $lines \n]
}

file delete $out
set macros {}
foreach cell $cells {
    set gds [file join $gds_folder $cell.gds]
    if {![file isfile $gds]} {
        fail "layout of $cell missing: $gds"
    }
    if {![dict exists $classes $cell]} {
        fail "no LEF class for $cell"
    }
    set site [dict get [expr {$cell eq "skidpad_corner" ? $padframe::corner_site : $padframe::site}] name]
    lappend macros [macro_text $cell [dict get $classes $cell] $site [cell_shapes $cell $gds]]
}

# The abstract gets its final name only once its pin access is read back.
file mkdir [file dirname $out]
set unchecked $out.unchecked
set handle [open $unchecked w]
puts $handle "# =============================================================================="
puts $handle "# skidpad.lef  Abstracts of the skid-pad pad cells"
puts $handle "# =============================================================================="
puts $handle "# Generated by flow/write_lef.tcl from the cells' GDS and the pad frame."
puts $handle "# The sites are the kit's (sg13g2_io); read this file after the kit's LEF."
puts $handle [format "# As in the kit's pads, OBS leave the top %.1f um open on Metal3 and above." $core_band]
puts $handle ""
puts $handle "VERSION 5.7 ;"
puts $handle "BUSBITCHARS \"\[\]\" ;"
puts $handle "DIVIDERCHAR \"/\" ;"
puts $handle ""
puts $handle [join $macros "\n\n"]
puts $handle ""
puts $handle "END LIBRARY"
close $handle
check_file $unchecked
file rename -force $unchecked $out
