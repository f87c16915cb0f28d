# ==============================================================================
# template.test  Tests of the kit pad frame reader
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set reader [file join $root template read_kit_frame.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests template]
set kit_gds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]

source $reader
set tolerance $::kitframe::tolerance

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs the reader and returns {code stderr output_exists}
proc run_reader {name args} {
    global reader work
    set out [file join $work $name.tcl]
    set errors [file join $work $name.stderr]
    set code [catch {exec [info nameofexecutable] $reader {*}$args -out $out 2> $errors}]
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $message [file exists $out]]
}

proc load_frame {path namespace} {
    set interp [interp create]
    $interp eval [list source $path]
    set frame [dict create]
    foreach name [$interp eval [list info vars ${namespace}::*]] {
        dict set frame [namespace tail $name] [$interp eval [list set $name]]
    }
    interp delete $interp
    return $frame
}

proc near {a b} {
    expr {abs($a - $b) <= $::tolerance}
}

proc near_list {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {![near $a $b]} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# Two lists of items that must match one to one
proc set_differences {what actual expected} {
    set messages {}
    set unmatched $actual
    foreach item $expected {
        set found -1
        for {set index 0} {$index < [llength $unmatched]} {incr index} {
            if {[near_list [lindex $unmatched $index] $item]} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            lappend messages "$what {[list {*}$item]} is missing"
        } else {
            set unmatched [lreplace $unmatched $found $found]
        }
    }
    foreach item $unmatched {
        lappend messages "$what {[list {*}$item]} is not in the plan"
    }
    return $messages
}

# Differences between a frame and the plan's table
proc frame_differences {frame expected} {
    set messages {}

    foreach name {site corner_site} {
        set actual [dict get $frame $name]
        set wanted [dict get $expected $name]
        foreach key {name width height} {
            if {![near_list [list [dict get $actual $key]] [list [dict get $wanted $key]]]} {
                lappend messages "$name $key is [dict get $actual $key], the plan has [dict get $wanted $key]"
            }
        }
    }
    foreach name {height pad_width} {
        if {![near [dict get $frame $name] [dict get $expected $name]]} {
            lappend messages "$name is [dict get $frame $name], the plan has [dict get $expected $name]"
        }
    }

    set rails {}
    foreach {net layers intervals} [dict get $expected rails] {
        foreach layer $layers {
            foreach interval $intervals {
                lappend rails [list $net $layer {*}$interval]
            }
        }
    }
    lappend messages {*}[set_differences rail [dict get $frame rails] $rails]

    set strips [dict get $frame strips]
    foreach wanted [dict get $expected edge_strips] {
        set found 0
        foreach strip $strips {
            if {[near_list [lrange $strip 0 3] $wanted]} {
                set found 1
            }
        }
        if {!$found} {
            lappend messages "edge strip {$wanted} is missing"
        }
    }
    foreach y [dict get $expected core_ties] {
        foreach layers {{NWell pSD} {Activ} {Metal1}} {
            set found 0
            foreach strip $strips {
                lassign $strip layer y0 y1
                if {$layer in $layers && $y0 <= $y && $y <= $y1} {
                    set found 1
                }
            }
            if {!$found} {
                lappend messages "no [join $layers { or }] strip covers the core-side tie at y $y"
            }
        }
    }

    set pins {}
    foreach {layers x0 x1 y0 y1} [dict get $expected pad_pin] {
        foreach layer $layers {
            lappend pins [list $layer $x0 $x1 $y0 $y1]
        }
    }
    lappend messages {*}[set_differences "pad pin" [dict get $frame pad_pin] $pins]

    set core [dict get $frame core_pin]
    set wanted [dict get $expected core_pin]
    foreach key {layer tab_layer} {
        if {[dict get $core $key] ne [dict get $wanted $key]} {
            lappend messages "core pin $key is [dict get $core $key], the plan has [dict get $wanted $key]"
        }
    }
    if {![near [dict get $core tab_depth] [dict get $wanted tab_depth]]} {
        lappend messages "core pin tab depth is [dict get $core tab_depth], the plan has [dict get $wanted tab_depth]"
    }
    if {![near [dict get $frame height] [dict get $wanted top]]} {
        lappend messages "core pins end at y [dict get $frame height], the plan has [dict get $wanted top]"
    }
    return $messages
}

proc python_exe {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, the GDS cases cannot be written"
    }
    return $::env(PYTHON_EXE)
}

# Kit GDS subsets with one planted fault each, written under build/
proc write_fault_gds {} {
    global kit_gds work
    set script {
import sys
import klayout.db as db

source, target, fault = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
pad = layout.cell("sg13g2_IOPadOut16mA")
filler = layout.cell("sg13g2_Filler2000")
if fault == "mirror":
    # Activ at the right edge only
    pad.shapes(layout.layer(1, 0)).insert(db.DBox(79.5, 1.0, 80.0, 2.0))
elif fault == "stray":
    # Passiv at both side edges
    for x0, x1 in ((0.0, 0.5), (79.5, 80.0)):
        pad.shapes(layout.layer(9, 0)).insert(db.DBox(x0, 1.0, x1, 2.0))
elif fault == "notch":
    # Two NWell strips, the shallow piece below in one and above in the other
    pieces = [(-0.3, 0.6, 0.5, 1.0), (-0.3, 0.8, 1.0, 1.5),
              (-0.3, 0.8, 2.0, 2.5), (-0.3, 0.6, 2.5, 3.0)]
    for x0, x1, y0, y1 in pieces:
        for left, right in ((x0, x1), (80.0 - x1, 80.0 - x0)):
            pad.shapes(layout.layer(31, 0)).insert(db.DBox(left, y0, right, y1))
elif fault == "overhang":
    # NWell strip whose overhang changes along the edge
    pieces = [(-0.5, 0.6, 0.5, 1.0), (-0.3, 0.6, 1.0, 1.5)]
    for x0, x1, y0, y1 in pieces:
        for left, right in ((x0, x1), (80.0 - x1, 80.0 - x0)):
            pad.shapes(layout.layer(31, 0)).insert(db.DBox(left, y0, right, y1))
options = db.SaveLayoutOptions()
options.clear_cells()
options.add_cell(pad.cell_index())
options.add_cell(filler.cell_index())
layout.write(target, options)
}
    foreach fault {mirror stray notch overhang} {
        exec [python_exe] - $kit_gds [file join $work $fault.gds] $fault << $script
    }
}

set expected [load_frame [file join $cases padframe_expected.tcl] padframe_expected]

# ------------------------------------------------------------------------------
# Kit frame
# ------------------------------------------------------------------------------

set kit_run [run_reader kit]

test template-1.1 {reader runs on the kit views} -body {
    lrange $::kit_run 0 0
} -result 0

test template-1.2 {kit frame agrees with the plan's table} -body {
    frame_differences [load_frame [file join $work kit.tcl] padframe] $expected
} -result {}

test template-1.3 {frame carries the banner and the generated-by line} -body {
    set channel [open [file join $work kit.tcl] r]
    set text [read $channel]
    close $channel
    list [regexp {^# =+\n# padframe\.tcl } $text] \
        [regexp {Generated by template/read_kit_frame\.tcl from sg13g2_io\.lef} $text]
} -result {1 1}

test template-1.4 {kit filler differences are reported, kit views agree} -body {
    set frame [load_frame [file join $work kit.tcl] padframe]
    list [lsearch -exact -index 0 [dict get $frame filler_differences] {strips Activ}] \
        [dict get $frame view_differences]
} -result {2 {}}

test template-1.5 {tracks and core pin come from the kit LEFs} -body {
    set frame [load_frame [file join $work kit.tcl] padframe]
    list [dict get $frame tracks Metal2 pitch] [dict get $frame tracks Metal2 offset] \
        [dict get $frame core_pin width] [dict get $frame core_pin y_bottom]
} -result {0.48 0.00 3.71 167.00}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

test template-2.1 {rail moved by 0.005 um is reported} -body {
    lassign [run_reader shift -lef [file join $cases padframe_rail_shift.lef]] code message
    set frame [load_frame [file join $work shift.tcl] padframe]
    list $code [frame_differences $frame $expected] \
        [regexp {GDS differs from LEF in sg13g2_IOPadOut16mA Metal4.drawing} $message] \
        [llength [dict get $frame view_differences]]
} -result {0 {{rail {iovss Metal4 126.0 134.0} is missing} {rail {iovss Metal4 126.005 134.00} is not in the plan}} 1 2}

test template-2.2 {rail moved by 0.002 um is within the tolerance} -body {
    set channel [open [file join $cases padframe_rail_shift.lef] r]
    set text [read $channel]
    close $channel
    set lef [file join $work within.lef]
    set channel [open $lef w]
    puts -nonewline $channel [string map {"RECT 0.000 126.005 80.000 134.000" "RECT 0.000 126.002 80.000 134.000"} $text]
    close $channel
    lassign [run_reader within -lef $lef] code
    set frame [load_frame [file join $work within.tcl] padframe]
    list $code [frame_differences $frame $expected] [dict get $frame view_differences]
} -result {0 {} {}}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

# Each failing run gives exit 1, one stderr line and no output file
proc failure {name pattern args} {
    lassign [run_reader $name {*}$args] code message exists
    list $code [llength [split $message \n]] [regexp -- $pattern $message] $exists
}

test template-3.1 {unknown kit fails} -body {
    failure nokit {kit nokit is not supported} -kit nokit
} -result {1 1 1 0}

test template-3.2 {missing LEF fails} -body {
    failure nolef {I/O LEF .*missing\.lef is missing} -lef [file join $work missing.lef]
} -result {1 1 1 0}

test template-3.3 {RECT with three values fails} -body {
    failure garbled {padframe_garbled\.lef line 29: RECT takes 4 values, found 3} \
        -lef [file join $cases padframe_garbled.lef]
} -result {1 1 1 0}

test template-3.4 {LEF cut off inside a MACRO fails} -body {
    failure truncated {padframe_truncated\.lef ends inside PORT of PIN iovss of MACRO sg13g2_IOPadOut16mA} \
        -lef [file join $cases padframe_truncated.lef]
} -result {1 1 1 0}

test template-3.5 {unparsed PORT statement fails} -body {
    failure unparsed {line 29: unparsed statement 'RECTANGLE' in PORT} \
        -lef [file join $cases padframe_unparsed.lef]
} -result {1 1 1 0}

test template-3.6 {LEF without sg13g2_ioSite fails} -body {
    failure nosite {has no SITE sg13g2_ioSite} -lef [file join $cases padframe_nosite.lef]
} -result {1 1 1 0}

test template-3.7 {LEF without sg13g2_IOPadOut16mA fails} -body {
    failure nomacro {has no MACRO sg13g2_IOPadOut16mA} -lef [file join $cases padframe_nomacro.lef]
} -result {1 1 1 0}

test template-3.8 {missing GDS fails} -body {
    failure nogds {I/O GDS .*missing\.gds is missing} -gds [file join $work missing.gds]
} -result {1 1 1 0}

test template-3.9 {unreadable GDS fails in the KLayout step} -body {
    set gds [file join $work garbled.gds]
    set channel [open $gds w]
    puts $channel "not a stream file"
    close $channel
    failure badgds {KLayout step on garbled\.gds failed: cannot read} -gds $gds
} -result {1 1 1 0}

test template-3.10 {KLayout step that prints nothing fails} -setup {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) [auto_execok true]
} -body {
    failure silent {KLayout step on sg13g2_io\.gds printed nothing}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {1 1 1 0}

write_fault_gds

test template-3.11 {right edge that is not the mirror of the left fails} -body {
    failure mirror {right edge of sg13g2_IOPadOut16mA is not the mirror of its left edge on Activ\.drawing} \
        -gds [file join $work mirror.gds]
} -result {1 1 1 0}

test template-3.12 {layer at the edge without a rule fails} -body {
    failure stray {sg13g2_IOPadOut16mA has Passiv\.drawing at its (left|right) edge and the reader has no rule} \
        -gds [file join $work stray.gds]
} -result {1 1 1 0}

test template-3.13 {NWell overhang that no strip can hold fails} -body {
    failure overhang {sg13g2_IOPadOut16mA has 1 shape\(s\) on NWell\.drawing up to 0\.500 um beyond its left edge} \
        -gds [file join $work overhang.gds]
} -result {1 1 1 0}

test template-3.14 {strip depth is the least depth, in either order} -body {
    lassign [run_reader notch -gds [file join $work notch.gds]] code
    set frame [load_frame [file join $work notch.tcl] padframe]
    list $code [lrange [dict get $frame strips] 0 1]
} -result {0 {{NWell          0.50     1.50    -0.30     0.60} {NWell          2.00     3.00    -0.30     0.60}}}

# Stand-in for the KLayout step that prints the given text
proc fake_klayout {name text} {
    set path [file join $::work $name.sh]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'EOF'\n${text}EOF"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

test template-3.15 {unknown record in the KLayout output fails} -setup {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) [fake_klayout unknown "frame_edges 1\ndbu 0.001\nshape x y\nend\n"]
} -body {
    failure unknown {unparsed line 3 of the KLayout output: 'shape x y'}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {1 1 1 0}

test template-3.16 {KLayout output without its end line fails} -setup {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) [fake_klayout cutoff "frame_edges 1\ndbu 0.001\n"]
} -body {
    failure cutoff {KLayout output is cut off}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {1 1 1 0}

test template-3.17 {stale output is removed by a failing run} -body {
    set out [file join $work stale.tcl]
    set channel [open $out w]
    puts $channel "namespace eval padframe {}"
    close $channel
    failure stale {kit nokit is not supported} -kit nokit
} -result {1 1 1 0}

# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
