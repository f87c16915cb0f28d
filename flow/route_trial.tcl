# ==============================================================================
# route_trial.tcl  OpenROAD routing past and into the pads
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set lef [file join $root build lef skidpad.lef]
set work [file join $root build route_trial]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref]
set tech_lef [file join $kit sg13g2_stdcell lef sg13g2_tech.lef]
set io_lef [file join $kit sg13g2_io lef sg13g2_io.lef]
set layers Metal2-Metal5
set ours skidpad_out_16ma

proc fail {message} {
    puts stderr "route_trial: $message"
    exit 1
}

for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        -lef    { set lef [file normalize [lindex $argv [incr index]]] }
        -work   { set work [file normalize [lindex $argv [incr index]]] }
        -layers { set layers [lindex $argv [incr index]] }
        -cell   { set ours [lindex $argv [incr index]] }
        default { fail "usage: tclsh flow/route_trial.tcl ?-lef FILE? ?-work FOLDER? ?-layers FIRST-LAST? ?-cell NAME?" }
    }
}
foreach file [list $lef $tech_lef $io_lef] {
    if {![file isfile $file]} {
        fail "missing $file"
    }
}
if {[auto_execok openroad] eq ""} {
    fail "openroad is not on PATH"
}

# Core pin of our pad from its abstract, and the kit pad with the same one
set kit_pads {
    c2p sg13g2_IOPadOut16mA
    p2c sg13g2_IOPadIn
}
set handle [open $lef]
set text [read $handle]
close $handle
set inside 0
set found 0
set core_pins {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {$words eq [list MACRO $ours]} {
        set inside 1
    } elseif {$inside && $words eq [list END $ours]} {
        set found 1
        break
    } elseif {$inside && [lindex $words 0] eq "PIN" && [lindex $words 1] in {c2p c2p_en p2c}} {
        lappend core_pins [lindex $words 1]
    }
}
if {!$found} {
    fail "no MACRO $ours in $lef"
}
if {[llength $core_pins] != 1 || ![dict exists $kit_pads $core_pins]} {
    fail "$ours has the core pins {$core_pins}; the trial routes one, c2p or p2c"
}
set core_pin $core_pins
set kit_pad [dict get $kit_pads $core_pin]
set direction [expr {$core_pin eq "p2c" ? "OUTPUT" : "INPUT"}]

# ------------------------------------------------------------------------------
# Trial design
# ------------------------------------------------------------------------------

# Our pad and the kit's stand side by side with their core edges at y 200.
# A pin above each joins its core pin (c2p of an output pad, p2c of an
# input pad), one net joins the die's sides across both pads at local y 100,
# and one joins pins just beside our pad's side edges at local y 179.68,
# inside the core-edge band.
set pads [list \
    u_ours $ours    60000 \
    u_kit  $kit_pad 240000]
set pad_y 20000
set pad_width 80000
set pad_height 180000
set die 400000

set pins {
    in_ours    to_ours Metal2 100320 400000
    in_kit     to_kit  Metal2 280320 400000
    past_west  past    Metal3      0 119700
    past_east  past    Metal3 400000 119700
    band_west  band    Metal2  59520 199680
    band_east  band    Metal2 140640 199680
}

file delete -force $work
file mkdir $work
set def [list "VERSION 5.8 ;" "DIVIDERCHAR \"/\" ;" "BUSBITCHARS \"\[\]\" ;" "DESIGN trial ;" \
    "UNITS DISTANCE MICRONS 1000 ;" "DIEAREA ( 0 0 ) ( $die $die ) ;"]
lappend def "COMPONENTS [expr {[llength $pads] / 3}] ;"
foreach {name cell x} $pads {
    lappend def "  - $name $cell + FIXED ( $x $pad_y ) N ;"
}
lappend def "END COMPONENTS" "PINS [expr {[llength $pins] / 5}] ;"
foreach {name net layer x y} $pins {
    set pin_direction [expr {$net in {to_ours to_kit} ? $direction : "INPUT"}]
    lappend def "  - $name + NET $net + DIRECTION $pin_direction + USE SIGNAL\
        + LAYER $layer ( -100 -100 ) ( 100 100 ) + FIXED ( $x $y ) N ;"
}
lappend def "END PINS" "NETS 4 ;" \
    "  - to_ours ( PIN in_ours ) ( u_ours $core_pin ) ;" \
    "  - to_kit ( PIN in_kit ) ( u_kit $core_pin ) ;" \
    "  - past ( PIN past_west ) ( PIN past_east ) ;" \
    "  - band ( PIN band_west ) ( PIN band_east ) ;" \
    "END NETS" "END DESIGN"
set handle [open [file join $work trial.def] w]
puts $handle [join $def \n]
close $handle

set handle [open [file join $work route.tcl] w]
puts $handle [join [list \
    "read_lef $tech_lef" \
    "read_lef $io_lef" \
    "read_lef $lef" \
    "read_def [file join $work trial.def]" \
    "make_tracks" \
    "set_routing_layers -signal $layers" \
    "global_route" \
    "detailed_route -output_drc [file join $work drc.rpt] -verbose 0" \
    "write_def [file join $work routed.def]"] \n]
close $handle

set start [clock milliseconds]
if {[catch {exec openroad -no_init -exit [file join $work route.tcl] >& [file join $work openroad.log]}]} {
    fail "openroad failed, see [file join $work openroad.log]"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# ------------------------------------------------------------------------------
# Routed wires inside the pads
# ------------------------------------------------------------------------------

# Wire pieces of each net as {layer x0 y0 x1 y1}, a via as a point on its cut layer
proc routed_nets {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\nNETS \d+ ;(.*?)\nEND NETS} $text -> section]} {
        fail "no NETS in $path"
    }
    set nets [dict create]
    foreach statement [split $section ";"] {
        set words [regexp -all -inline {\S+} $statement]
        if {[lindex $words 0] ne "-"} {
            continue
        }
        set net [lindex $words 1]
        set shapes {}
        set layer ""
        set last {}
        for {set index 2} {$index < [llength $words]} {incr index} {
            set word [lindex $words $index]
            if {$word in {ROUTED NEW}} {
                set layer [lindex $words [incr index]]
                set last {}
            } elseif {$word eq "(" && $layer ne ""} {
                lassign [lrange $words $index+1 $index+2] x y
                if {$x eq "*"} { set x [lindex $last 0] }
                if {$y eq "*"} { set y [lindex $last 1] }
                if {[llength $last] == 2} {
                    lappend shapes [list $layer {*}$last $x $y]
                }
                set last [list $x $y]
                set index [lsearch -start $index $words ")"]
            } elseif {[regexp {^(Via\d|TopVia\d)_} $word -> cut] && [llength $last] == 2} {
                lappend shapes [list $cut {*}$last {*}$last]
            } elseif {$word eq "RECT"} {
                set index [lsearch -start $index $words ")"]
            }
        }
        dict set nets $net $shapes
    }
    return $nets
}

set routed [file join $work routed.def]
if {![file isfile $routed]} {
    fail "OpenROAD wrote no routed design, see [file join $work openroad.log]"
}
set nets [routed_nets $routed]
set report [file join $work drc.rpt]
if {![file isfile $report]} {
    fail "OpenROAD wrote no DRC report, see [file join $work openroad.log]"
}
set handle [open $report]
set violations [llength [regexp -all -inline {violation type} [read $handle]]]
close $handle

puts "OpenROAD routed the trial on $layers in $seconds s with $violations DRC violations."
puts "Wires and vias inside each pad, in the pad's own um:"
puts [format "%-8s %-8s %-10s %18s %18s" instance net layer "x" "y"]
foreach {name cell x} $pads {
    set count 0
    dict for {net shapes} $nets {
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            set left [expr {max(min($x0, $x1) - $x, 0)}]
            set right [expr {min(max($x0, $x1) - $x, $pad_width)}]
            set bottom [expr {max(min($y0, $y1) - $pad_y, 0)}]
            set top [expr {min(max($y0, $y1) - $pad_y, $pad_height)}]
            if {$right < $left || $top < $bottom
                    || ($right == $left && $left in [list 0 $pad_width])
                    || ($top == $bottom && $bottom in [list 0 $pad_height])} {
                continue
            }
            puts [format "%-8s %-8s %-10s %8.3f %8.3f  %8.3f %8.3f" $name $net $layer \
                [expr {$left / 1000.0}] [expr {$right / 1000.0}] \
                [expr {$bottom / 1000.0}] [expr {$top / 1000.0}]]
            incr count
        }
    }
    if {$count == 0} {
        puts [format "%-8s none" $name]
    }
}
