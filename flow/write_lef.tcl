# ==============================================================================
# write_lef.tcl  Library abstract from the cells' GDS
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set frame_file [file join $root build template padframe.tcl]
set gds_folder [file join $root build gds]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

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

set pin_kinds {
    c2p    {INPUT  SIGNAL}
    c2p_en {INPUT  SIGNAL}
    p2c    {OUTPUT SIGNAL}
    pad    {INOUT  SIGNAL}
    vdd    {INOUT  POWER}
    iovdd  {INOUT  POWER}
    vss    {INOUT  GROUND}
    iovss  {INOUT  GROUND}
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set out ""
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-out"} {
        set out [lindex $argv [incr index]]
    } elseif {$word eq "-frame"} {
        set frame_file [lindex $argv [incr index]]
    } elseif {$word eq "-gds"} {
        set gds_folder [lindex $argv [incr index]]
    } else {
        lappend cells $word
    }
}
if {$out eq "" || [llength $cells] == 0} {
    fail "usage: tclsh flow/write_lef.tcl -out FILE ?-frame FILE? ?-gds FOLDER? CELL ..."
}
if {![file isfile $frame_file]} {
    fail "pad frame missing: $frame_file"
}
source $frame_file
set site_name [dict get $padframe::site name]
set corner_site [dict get $padframe::corner_site name]

# ------------------------------------------------------------------------------
# Magic abstracts
# ------------------------------------------------------------------------------

# Magic reads each GDS back, so the abstract is made from what was written.
set work [file join [file dirname [file normalize $out]] cells]
file delete -force $work
file mkdir $work
set script [file join $work write.tcl]
set handle [open $script w]
foreach cell $cells {
    set gds [file join $gds_folder $cell.gds]
    if {![file isfile $gds]} {
        close $handle
        fail "layout of $cell missing: $gds"
    }
    if {![dict exists $classes $cell]} {
        close $handle
        fail "no LEF class for $cell"
    }
    puts $handle "gds read $gds"
    puts $handle "load $cell"
    puts $handle "lef write [file join $work $cell.lef] -hide -pinonly"
}
puts $handle "quit -noprompt"
close $handle
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script >& [file join $work magic.log]}]} {
    fail "Magic failed, see [file join $work magic.log]"
}

# ------------------------------------------------------------------------------
# Rail and pad pins
# ------------------------------------------------------------------------------

# Magic clips a port label to one tile of its layer on GDS output, so the rail
# and pad pins are taken from the drawn metal in the frame's rail and pad areas.
proc frame_pins {cell gds text} {
    global root
    set requests {}

    # Core pins reach the top edge on Metal2, with a tab on the layer above
    lassign [dict values $padframe::core_pin] - - tab_layer tab_depth
    set tab_y0 [expr {$padframe::height - $tab_depth}]
    set net ""
    set layer ""
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            PIN   { set net [lindex $line 1] }
            LAYER { set layer [lindex $line 1] }
            RECT {
                if {$net in {c2p c2p_en p2c} && $layer eq "Metal2"} {
                    lassign [lrange $line 1 4] x0 y0 x1 y1
                    lappend requests "core $net Metal2 $x0 $x1 $y0 $padframe::height"
                    lappend requests "core $net $tab_layer $x0 $x1 $tab_y0 $padframe::height"
                }
            }
        }
    }
    foreach rail $padframe::rails {
        lappend requests "rail $rail"
    }
    foreach pin $padframe::pad_pin {
        lassign $pin layer x0 x1 y0 y1
        lappend requests "pad $layer $x0 $x1 $y0 $y1"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join $root flow frame_pins.py]
    if {[catch {exec $python $script $gds $cell << [join $requests \n]} text]} {
        fail "pin shapes of $cell not read: $text"
    }
    set pins [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^pin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> net layer x0 y0 x1 y1]} {
            dict lappend pins $net [list $layer $x0 $y0 $x1 $y1]
        } elseif {[regexp {^end (\d+)$} $line -> count]} {
            set ended 1
        } else {
            fail "unread line from frame_pins.py: $line"
        }
    }
    if {!$ended} {
        fail "frame_pins.py ended early for $cell"
    }
    return $pins
}

proc port_lines {shapes} {
    set lines {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        lappend lines "    PORT" "      LAYER $layer ;" \
            [format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1] "    END"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Library file
# ------------------------------------------------------------------------------

# Keep the MACRO body of a Magic abstract, with the kit's header lines.
proc macro_body {cell text classes pin_kinds site height frame} {
    set start [string first "MACRO $cell\n" $text]
    set stop [string first "END $cell\n" $text]
    if {$start < 0 || $stop < 0} {
        fail "abstract of $cell has no MACRO $cell"
    }
    set lines [split [string range $text $start [expr {$stop - 1}]] \n]
    set body {}
    set pin ""
    set skipping 0
    set size_seen 0
    foreach line $lines {
        set word [lindex $line 0]
        if {$skipping} {
            if {$line eq "  END $pin"} {
                set skipping 0
                lappend body $line
            }
            continue
        }
        switch -- $word {
            MACRO - CLASS - FOREIGN - ORIGIN {
                continue
            }
            SIZE {
                lassign [lrange $line 1 3] width by magic_height
                set site_width [dict get $padframe::site width]
                set sites [expr {$width / $site_width}]
                if {abs($magic_height - $height) > 0.001 || abs($sites - round($sites)) > 1e-6} {
                    fail "$cell is $width by $magic_height in its GDS, not whole sites by $height"
                }
                set size_seen 1
                continue
            }
            PIN {
                set pin [lindex $line 1]
                if {![dict exists $pin_kinds $pin]} {
                    fail "$cell has a pin '$pin' that a pad cell does not have"
                }
                lassign [dict get $pin_kinds $pin] direction use
                lappend body $line "    DIRECTION $direction ;" "    USE $use ;"
                if {[dict exists $frame $pin]} {
                    lappend body {*}[port_lines [dict get $frame $pin]]
                    set skipping 1
                } elseif {$pin in {pad vdd vss iovdd iovss}} {
                    fail "$cell has no drawn $pin metal on the frame's pin areas"
                }
                continue
            }
            DIRECTION - USE {
                continue
            }
        }
        lappend body $line
    }
    if {!$size_seen} {
        fail "abstract of $cell has no SIZE"
    }
    set head [list "MACRO $cell" \
        "  CLASS [dict get $classes $cell] ;" \
        "  ORIGIN 0.000 0.000 ;" \
        "  FOREIGN $cell 0.000 0.000 ;" \
        [format "  SIZE %.3f BY %.3f ;" $width $height] \
        "  SYMMETRY X Y R90 ;" \
        "  SITE $site ;"]
    return [join [concat $head $body [list "END $cell"]] \n]
}

set macros {}
foreach cell $cells {
    set file [file join $work $cell.lef]
    if {![file isfile $file]} {
        fail "Magic wrote no abstract for $cell"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set site [expr {$cell eq "skidpad_corner" ? $corner_site : $site_name}]
    set frame [frame_pins $cell [file join $gds_folder $cell.gds] $text]
    lappend macros [macro_body $cell $text $classes $pin_kinds $site $padframe::height $frame]
}

file mkdir [file dirname $out]
set handle [open $out w]
puts $handle "# =============================================================================="
puts $handle "# skidpad.lef  Abstracts of the skid-pad pad cells"
puts $handle "# =============================================================================="
puts $handle "# Generated by flow/write_lef.tcl from the cells' GDS through Magic's lef write."
puts $handle "# The sites are the kit's (sg13g2_io); read this file after the kit's LEF."
puts $handle ""
puts $handle "VERSION 5.7 ;"
puts $handle "BUSBITCHARS \"\[\]\" ;"
puts $handle "DIVIDERCHAR \"/\" ;"
puts $handle ""
puts $handle [join $macros "\n\n"]
puts $handle ""
puts $handle "END LIBRARY"
close $handle
