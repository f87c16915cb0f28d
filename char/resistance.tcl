# ==============================================================================
# resistance.tcl  Wire resistance of output pad straps and rails
# ==============================================================================

package require Tcl 8.6
package require cmdline
package require fileutil

namespace eval resistance {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable script    [file join $root char resistance.py]
    variable frame     [file join $root build template padframe.tcl]
    variable gds       [file join $root build gds]
    variable out       [file join $root build resistance]
    variable grid      0.5
    variable workers   3
    variable kit_cell  sg13g2_IOPadOut16mA
    variable kit_gds   ""

    # SG13G2 Process Specification, sections 2.13 and 2.14, target values
    #   metal        GDS        ohm/sq
    variable metals {
        Metal1       {8 0}      0.110
        Metal2       {10 0}     0.088
        Metal3       {30 0}     0.088
        Metal4       {50 0}     0.088
        Metal5       {67 0}     0.088
        TopMetal1    {126 0}    0.018
        TopMetal2    {134 0}    0.011
    }
    #   via          GDS        below        above        ohm    side (um)
    variable vias {
        Via1         {19 0}     Metal1       Metal2       9.0    0.19
        Via2         {29 0}     Metal2       Metal3       9.0    0.19
        Via3         {49 0}     Metal3       Metal4       9.0    0.19
        Via4         {66 0}     Metal4       Metal5       9.0    0.19
        TopVia1      {125 0}    Metal5       TopMetal1    2.2    0.42
        TopVia2      {133 0}    TopMetal1    TopMetal2    1.1    0.90
    }
    variable contact_ohms 17.0
    variable layers {
        Cont         {6 0}
        Activ        {1 0}
        GatPoly      {5 0}
        NWell        {31 0}
        prBoundary   {189 4}
    }

    # The piece of pad strap for the hand check lies clear of the pad pin
    # block and the bars at its top, where the drawn strap is 8 um wide
    variable strap_check {x0 30.0 y0 10.0 x1 50.0 y1 115.0 width 8.0 layers {TopMetal1 TopMetal2}}
    variable hand_tolerance 0.05

    # Ring nets, and kit pads on each side of the cell in the strip
    variable ring_nets  {iovss iovdd}
    variable strip_side 2

    variable strap_figures {pad_nmos_drain nmos_source_iovss pad_pmos_drain pmos_source_iovdd}
}

proc resistance::fail {message} {
    return -code error -errorcode {RESISTANCE} "resistance: $message"
}

proc resistance::write_file {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile $path $text
}

# ------------------------------------------------------------------------------
# Specification for the mesh
# ------------------------------------------------------------------------------

proc resistance::load_frame {path} {
    if {![file isfile $path]} {
        fail "pad frame missing: $path"
    }
    if {[namespace exists ::padframe]} {
        namespace delete ::padframe
    }
    if {[catch {uplevel #0 [list source $path]} problem]} {
        fail "cannot read pad frame $path: $problem"
    }
    foreach name {rails pad_pin pad_width} {
        if {![info exists ::padframe::$name]} {
            fail "pad frame $path has no $name"
        }
    }
}

proc resistance::spec_text {} {
    variable metals
    variable vias
    variable layers
    variable grid
    set lines {}
    foreach {name gds sheet} $metals {
        lappend lines [format "metal    %-12s %3d %2d  %.4f" $name {*}$gds $sheet]
    }
    foreach {name gds below above ohms side} $vias {
        lappend lines [format "via      %-12s %3d %2d  %-12s %-12s %.2f  %.2f" $name {*}$gds $below $above $ohms $side]
    }
    foreach {name gds} $layers {
        lappend lines [format "layer    %-12s %3d %2d" $name {*}$gds]
    }
    foreach pin $::padframe::pad_pin {
        lappend lines "pad_pin  $pin"
    }
    foreach rail $::padframe::rails {
        lappend lines "rail     $rail"
    }
    lappend lines "grid     $grid"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Mesh runs
# ------------------------------------------------------------------------------

# Returns a dict of figure to {ohms nodes iterations} and of columns to
# {count contacts}, or raises an error at the first line that is not a
# result.
proc resistance::parse {text} {
    set figures [dict create]
    set columns [dict create]
    set ended 0
    set text [string trimright $text \n]
    if {$text eq ""} {
        error "the mesh run printed nothing"
    }
    set real {[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?}

    foreach line [split $text \n] {
        if {$ended} {
            error "line after the end line: '$line'"
        }
        if {$line eq "RESISTANCE end"} {
            set ended 1
        } elseif {[regexp "^RESISTANCE (\\w+) ($real) (\[0-9\]+) (\[0-9\]+)\$" $line -> name ohms nodes iterations]} {
            if {[dict exists $figures $name]} {
                error "second value for $name: '$line'"
            }
            if {$ohms <= 0} {
                error "resistance not above zero: '$line'"
            }
            dict set figures $name [list $ohms $nodes $iterations]
        } elseif {[regexp {^COLUMNS (\w+) ([1-9][0-9]*) ([1-9][0-9]*)$} $line -> name count contacts]} {
            if {[dict exists $columns $name]} {
                error "second count for $name: '$line'"
            }
            dict set columns $name [list $count $contacts]
        } else {
            error "unparsed line: '$line'"
        }
    }
    if {!$ended} {
        error "no end line"
    }
    return [list $figures $columns]
}

proc resistance::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Runs the mesh on each job {name arguments}, a few at a time, and returns
# a dict of name to {ok RESULTS} or {error MESSAGE}
proc resistance::run_jobs {jobs} {
    variable script
    variable workers
    variable out
    set outcomes [dict create]
    set running {}
    set queue $jobs
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $workers && [llength $queue] > 0} {
            set queue [lassign $queue name arguments]
            set stderr [file join $out logs $name.stderr]
            file mkdir [file dirname $stderr]
            set channel [open |[list [python] $script {*}$arguments 2> $stderr] r]
            lappend running [list $name $channel $stderr]
        }
        set running [lassign $running job]
        lassign $job name channel stderr
        set stdout [read $channel]
        set code [catch {close $channel}]
        write_file [file join $out logs $name.stdout] $stdout
        if {$code} {
            set message [string trim [fileutil::cat $stderr]]
            if {$message eq ""} {
                set message "no message"
            }
            dict set outcomes $name [list error [lindex [split $message \n] end]]
        } elseif {[catch {parse $stdout} parsed]} {
            dict set outcomes $name [list error $parsed]
        } else {
            dict set outcomes $name [list ok $parsed]
        }
    }
    return $outcomes
}

# The results of every job, or an error at the first that failed
proc resistance::results_of {outcomes} {
    set results [dict create]
    dict for {name outcome} $outcomes {
        lassign $outcome status value
        if {$status ne "ok"} {
            fail "$name failed: $value"
        }
        dict set results $name $value
    }
    return $results
}

proc resistance::figure {results job name} {
    set figures [lindex [dict get $results $job] 0]
    if {![dict exists $figures $name]} {
        fail "$job gave no $name"
    }
    return [lindex [dict get $figures $name] 0]
}

proc resistance::layout_of {cell} {
    variable gds
    return [file join $gds $cell.gds]
}

proc resistance::kit_layout {} {
    variable kit_gds
    if {$kit_gds ne ""} {
        return $kit_gds
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
}

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

proc resistance::sheet {layer} {
    variable metals
    foreach {name gds value} $metals {
        if {$name eq $layer} {
            return $value
        }
    }
    fail "no sheet resistance of $layer"
}

# Uniform strap of the given layers in parallel
proc resistance::hand_strap {length width layers} {
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / [sheet $layer]}]
    }
    return [expr {$length / $width / $conductance}]
}

# Whole rails of one net along one cell: the layers in parallel
proc resistance::hand_ring {net length} {
    set conductance 0.0
    foreach rail $::padframe::rails {
        lassign $rail rail_net layer y0 y1
        if {$rail_net eq $net} {
            set conductance [expr {$conductance + ($y1 - $y0) / [sheet $layer]}]
        }
    }
    if {$conductance <= 0} {
        fail "the pad frame has no rail of $net"
    }
    return [expr {$length / $conductance}]
}

# Mesh against hand figure: returns the ratio less one, or raises an error
# beyond the tolerance
proc resistance::compare {what mesh hand} {
    variable hand_tolerance
    if {!([string is double -strict $mesh] && [string is double -strict $hand]) || $hand <= 0} {
        fail "$what: no figures to compare ('$mesh', '$hand')"
    }
    set deviation [expr {$mesh / $hand - 1.0}]
    if {abs($deviation) > $hand_tolerance} {
        fail [format "%s: mesh %.5g ohm against hand %.5g ohm, %+.2f %% beyond %.1f %%" \
                  $what $mesh $hand [expr {100.0 * $deviation}] [expr {100.0 * $hand_tolerance}]]
    }
    return $deviation
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

proc resistance::measure {cells} {
    variable out
    variable kit_cell
    variable ring_nets
    variable strip_side
    variable strap_check
    variable contact_ohms
    variable strap_figures

    set spec [file join $out mesh.spec]
    write_file $spec [spec_text]
    set kit [kit_layout]:$kit_cell
    set cell_width $::padframe::pad_width
    set strap_layers [dict get $strap_check layers]
    lassign [lmap key {x0 y0 x1 y1} {dict get $strap_check $key}] x0 y0 x1 y1

    # Jobs
    set jobs {}
    foreach cell $cells {
        set layout [layout_of $cell]
        lappend jobs strap_$cell [list strap $spec $layout $cell]
        lappend jobs window_$cell [list window $spec $layout $cell [join $strap_layers ,] $x0 $y0 $x1 $y1]
    }
    set kits [lrepeat [expr {2 * $strip_side + 1}] $kit]
    foreach net $ring_nets {
        lappend jobs ring_${net}_$kit_cell [list ring $spec $net $kit]
        lappend jobs strip_${net}_$kit_cell [list ring $spec $net {*}$kits]
        foreach cell $cells {
            set placed [layout_of $cell]:$cell
            lappend jobs ring_${net}_$cell [list ring $spec $net $placed]
            lappend jobs strip_${net}_$cell [list ring $spec $net {*}[lreplace $kits $strip_side $strip_side $placed]]
        }
    }
    set results [results_of [run_jobs $jobs]]

    # Pad strap and rails of each cell
    set lines {}
    set rows {}
    foreach cell $cells {
        set job strap_$cell
        set figures [lindex [dict get $results $job] 0]
        set columns [lindex [dict get $results $job] 1]
        foreach name $strap_figures {
            lassign [dict get $figures $name] ohms nodes iterations
            regexp {(nmos|pmos)_(drain|source)} $name -> kind role
            lassign [dict get $columns ${kind}_$role] count contacts
            set off 0
            if {[dict exists $columns ${kind}_off]} {
                set off [lindex [dict get $columns ${kind}_off] 0]
            }
            set contact [expr {$contact_ohms / $contacts}]
            lappend lines [format "%-20s %-20s %9.4f %6d %4d %7d %9.4f %7d %6d" \
                               $cell $name $ohms $count $off $contacts $contact $nodes $iterations]
            dict set rows $cell $name $ohms
            dict set rows $cell ${name}_contacts $contact
        }
    }
    set strap_table [join [linsert $lines 0 [format "%-20s %-20s %9s %6s %4s %7s %9s %7s %6s" \
        cell figure ohm fingers off contacts contact nodes steps]] \n]

    # Rings
    set lines {}
    foreach net $ring_nets {
        set kit_ring [figure $results ring_${net}_$kit_cell ring_$net]
        set kit_strip [figure $results strip_${net}_$kit_cell ring_$net]
        lappend lines [format "%-20s %-6s %9.3f %9s %9.3f %9s" $kit_cell $net \
                           [expr {1e3 * $kit_ring}] - [expr {1e3 * $kit_strip}] -]
        foreach cell $cells {
            set ring [figure $results ring_${net}_$cell ring_$net]
            set strip [figure $results strip_${net}_$cell ring_$net]
            set added_alone [expr {$ring - $kit_ring}]
            set added [expr {$strip - $kit_strip}]
            lappend lines [format "%-20s %-6s %9.3f %9.3f %9.3f %9.3f" $cell $net \
                               [expr {1e3 * $ring}] [expr {1e3 * $added_alone}] \
                               [expr {1e3 * $strip}] [expr {1e3 * $added}]]
            dict set rows $cell ring_$net $ring
            dict set rows $cell ring_${net}_added $added
        }
    }
    set ring_table [join [linsert $lines 0 [format "%-20s %-6s %9s %9s %9s %9s" \
        cell net cell_mohm added strip_mohm added]] \n]

    # Hand checks
    set lines {}
    set hand [hand_strap [expr {$y1 - $y0}] [dict get $strap_check width] $strap_layers]
    foreach cell $cells {
        set mesh [figure $results window_$cell window]
        set deviation [compare "$cell pad strap" $mesh $hand]
        lappend lines [format "%-36s %9.4f %9.4f %+7.2f %%" "$cell TopMetal strap" $mesh $hand [expr {100.0 * $deviation}]]
    }
    foreach net $ring_nets {
        set mesh [figure $results ring_${net}_$kit_cell ring_$net]
        set hand [hand_ring $net $cell_width]
        set deviation [compare "$kit_cell $net rails" $mesh $hand]
        lappend lines [format "%-36s %9.4f %9.4f %+7.2f %%" "$kit_cell $net rails" \
                           [expr {1e3 * $mesh}] [expr {1e3 * $hand}] [expr {100.0 * $deviation}]]
    }
    set hand_table [join [linsert $lines 0 [format "%-36s %9s %9s %9s" check mesh hand deviation]] \n]

    return [list $rows $strap_table $ring_table $hand_table]
}

proc resistance::write_results {cell figures} {
    variable out
    set lines [list \
        "# Generated by char/resistance.tcl from build/gds/$cell.gds; do not edit." \
        "# Resistances in ohm between the points that each name gives." \
        "namespace eval resistance \{" \
        "    variable $cell \{"]
    dict for {name value} $figures {
        lappend lines [format "        %-28s %.6g" $name $value]
    }
    lappend lines "    \}" "\}"
    write_file [file join $out $cell.tcl] "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc resistance::main {arguments} {
    variable frame
    variable gds
    variable out
    variable grid
    variable kit_gds
    variable root

    set options [list \
        [list gds.arg   $gds     "folder of the CELL.gds layouts"] \
        [list frame.arg $frame   "pad frame"] \
        [list out.arg   $out     "folder of the report and results"] \
        [list grid.arg  $grid    "largest mesh step, um"] \
        [list kit.arg   ""       "kit sg13g2_io GDS, by default the one of PDK_ROOT"]]
    set usage "?options? ?CELL ...?"
    if {[catch {cmdline::getoptions arguments $options $usage} values]} {
        fail $values
    }
    foreach name {gds frame out} {
        set $name [file normalize [dict get $values $name]]
    }
    set grid [dict get $values grid]
    if {[dict get $values kit] ne ""} {
        set kit_gds [file normalize [dict get $values kit]]
    }
    if {![string is double -strict $grid] || $grid <= 0} {
        fail "grid step must be a number above zero, not '$grid'"
    }

    set cells $arguments
    if {[llength $cells] == 0} {
        source [file join $root flow flow.tcl]
        set cells [lsearch -all -inline [flow::cells] skidpad_out_*]
    }
    foreach cell $cells {
        if {![file isfile [layout_of $cell]]} {
            fail "layout missing: [layout_of $cell]"
        }
    }
    load_frame $frame
    file delete -force $out
    file mkdir $out

    lassign [measure $cells] rows strap_table ring_table hand_table
    set report [join [list \
        "Pad strap and rails in ohm, mesh step $grid um (contact: $::resistance::contact_ohms ohm per contact over the contacts, not in ohm)" \
        $strap_table "" \
        "Rings along one cell, in mohm (added: over $::resistance::kit_cell; strip: the cell between kit pads)" \
        $ring_table "" \
        "Hand checks (strap in ohm, rails in mohm)" \
        $hand_table] \n]
    write_file [file join $out report.txt] "$report\n"
    dict for {cell figures} $rows {
        write_results $cell $figures
    }
    puts $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {resistance::main $::argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
