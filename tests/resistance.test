# ==============================================================================
# resistance.test  Tests of the strap and rail resistance mesh
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set driver [file join $root char resistance.tcl]
set maker  [file join $root tests cases resistance_case.py]
set frames [file join $root tests cases]
set work   [file join $root build tests resistance]
set cases  [file join $work cases]

source $driver

file delete -force $work
file mkdir $work
exec [resistance::python] $maker $cases
set resistance::out $work
resistance::load_frame [file join $frames resistance_frame.tcl]

proc write_spec {name grid {extra {}}} {
    global work
    set resistance::grid $grid
    set path [file join $work $name]
    resistance::write_file $path "[resistance::spec_text]$extra"
    return $path
}

set spec        [write_spec mesh.spec 0.25]
set fine        [write_spec fine.spec 0.1]
set unparsed    [write_spec unparsed.spec 0.25 "ohm_per_square Metal2 0.088\n"]
set text        [fileutil::cat $spec]
set no_via_spec [file join $work no_via.spec]
resistance::write_file $no_via_spec [regsub -line {^via +TopVia2 .*$} $text {}]

proc gds {cell} {
    global cases
    return [file join $cases $cell.gds]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set jobs [list \
    output      [list strap $spec [gds output] output] \
    via_edge    [list strap $spec [gds output_via_edge] output_via_edge] \
    half        [list strap $spec [gds output_half] output_half] \
    window      [list window $spec [gds output] output Metal2 13 2 16 10] \
    taper_up    [list window $fine [gds taper_up] taper_up Metal2 5 5 25 45] \
    taper_down  [list window $fine [gds taper_down] taper_down Metal2 5 5 25 45] \
    ring_iovss  [list ring $spec iovss [gds rails]:rails] \
    ring_iovdd  [list ring $spec iovdd [gds rails]:rails] \
    ring_cut    [list ring $spec iovss [gds rails_cut]:rails_cut] \
    ring_two    [list ring $spec iovss [gds rails]:rails [gds rails]:rails] \
    drain_cut   [list strap $spec [gds output_cut] output_cut] \
    no_nmos     [list strap $spec [gds output_no_nmos] output_no_nmos] \
    via_off     [list strap $spec [gds output_via_off] output_via_off] \
    detour      [list window $spec [gds detour] detour Metal2 13 2 16 18] \
    no_metal    [list window $spec [gds output] output Metal3 13 2 16 10] \
    lost        [list strap $spec [gds lost] lost] \
    no_boundary [list ring $spec iovss [gds no_boundary]:no_boundary] \
    garbled     [list strap $spec [gds garbled] garbled] \
    truncated   [list strap $spec [gds truncated] truncated] \
    missing     [list strap $spec [gds absent] absent] \
    no_net      [list ring $spec vss [gds rails]:rails] \
    unparsed    [list ring $unparsed iovss [gds rails]:rails] \
    no_via      [list ring $no_via_spec iovss [gds rails]:rails] \
    no_spec     [list ring [file join $work absent.spec] iovss [gds rails]:rails] \
]
set outcomes [resistance::run_jobs $jobs]

proc status {name} {
    global outcomes
    return [lindex [dict get $outcomes $name] 0]
}

proc message {name} {
    global outcomes
    lassign [dict get $outcomes $name] status value
    return [expr {$status eq "error" ? $value : "passed"}]
}

proc ohms {name figure} {
    global outcomes
    lassign [dict get $outcomes $name] status value
    if {$status ne "ok"} {
        return "failed: $value"
    }
    return [lindex [dict get [lindex $value 0] $figure] 0]
}

# 1 when value lies within the fraction of the expected value
proc near {value expected fraction} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [expr {abs($value / $expected - 1.0) <= $fraction}]
}

set sheet2 0.088
set via 9.0

# ------------------------------------------------------------------------------
# Output devices
# ------------------------------------------------------------------------------

test resistance-1 {each column of four contacts is found on its own net} -body {
    lindex [dict get $outcomes output] 1 1
} -result {nmos_drain {1 4} nmos_source {1 4} pmos_drain {1 4} pmos_source {1 4}}

# The drain strap is 1 um wide up to the two rows of four Via1 cuts, whose
# mean lies 11.86 um above the pad pin
test resistance-2 {pad pin to each drain column is the strap and four vias in parallel} -body {
    set hand [expr {$sheet2 * 11.86 / 1.0 + $via / 4}]
    list [near [ohms output pad_nmos_drain] $hand 0.03] [near [ohms output pad_pmos_drain] $hand 0.03]
} -result {1 1}

# Source column, four Via1, strap 1 um wide, four Via2, then the Metal3 rail
# 5 um high to both side edges in parallel
test resistance-3 {sources to the side edges of their rails} -body {
    set nmos [expr {2 * $via / 4 + $sheet2 * 21.52 + 1.0 / (5.0 / $sheet2 / 11.38 + 5.0 / $sheet2 / 68.62)}]
    set pmos [expr {2 * $via / 4 + $sheet2 * 31.52 + 1.0 / (5.0 / $sheet2 / 61.38 + 5.0 / $sheet2 / 18.62)}]
    list [near [ohms output nmos_source_iovss] $nmos 0.03] [near [ohms output pmos_source_iovdd] $pmos 0.03]
} -result {1 1}

test resistance-4a {a finger whose gate is tied to its source is counted apart} -body {
    set hand [expr {$sheet2 * 11.86 / 1.0 + $via / 4}]
    list [lindex [dict get $outcomes half] 1 1] [near [ohms half pad_nmos_drain] $hand 0.03]
} -result {{nmos_drain {1 4} nmos_source {1 4} nmos_off {1 4} pmos_drain {1 4} pmos_source {1 4}} 1}

test resistance-4 {a Via1 cut whose centre is 0.05 um inside its metal counts} -body {
    list [status via_edge] [expr {[ohms via_edge pad_nmos_drain] > [ohms output pad_nmos_drain]}]
} -result {ok 1}

test resistance-5 {a Via1 cut whose centre is 0.05 um past its metal fails} -body {
    message via_off
} -result {resistance: Via1 cut at (14.950, 11.680) has no metal on both sides in its grid cell}

test resistance-6 {a drain strap cut in two fails} -body {
    message drain_cut
} -result {resistance: no stage 2 NMOS drain on the pad net of output_cut}

test resistance-7 {a cell without an NMOS fails} -body {
    message no_nmos
} -result {resistance: no stage 2 NMOS drain on the pad net of output_no_nmos}

# ------------------------------------------------------------------------------
# Straps in a window
# ------------------------------------------------------------------------------

test resistance-8 {a uniform strap 8 um long and 1 um wide is 8 squares} -body {
    near [ohms window window] [resistance::hand_strap 8.0 1.0 Metal2] 0.001
} -result 1

# A strap widening from w1 to w2 over L has Rs L ln(w2/w1) / (w2 - w1);
# the mesh draws its slanted sides as steps.
test resistance-9 {a taper gives the same figure in both directions} -body {
    set exact [expr {$sheet2 * 40.0 * log(9.0) / 8.0}]
    list [ohms taper_up window] [near [ohms taper_up window] $exact 0.02] [near [ohms taper_down window] $exact 0.02]
} -match regexp -result {^[0-9.e+-]+ 1 1$}

test resistance-10 {both tapers agree within 0.1 percent} -body {
    near [ohms taper_up window] [ohms taper_down window] 0.001
} -result 1

test resistance-11 {a strap that leaves the window between its ends fails} -body {
    message detour
} -result {resistance: no conducting path between the terminals}

test resistance-12 {a window on a metal without the net fails} -body {
    message no_metal
} -result {resistance: the net has no metal}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

test resistance-13 {whole rails match their hand figure} -body {
    list [near [ohms ring_iovss ring_iovss] [resistance::hand_ring iovss 80.0] 0.001] \
        [near [ohms ring_iovdd ring_iovdd] [resistance::hand_ring iovdd 80.0] 0.001]
} -result {1 1}

test resistance-14 {two abutted cells give twice one cell} -body {
    near [ohms ring_two ring_iovss] [expr {2 * [ohms ring_iovss ring_iovss]}] 0.001
} -result 1

# Lower bound: the 10 um cut on Metal3 alone and the rest on both layers;
# upper bound: Metal3 alone over the whole cell
test resistance-15 {a Metal4 rail cut over 10 um lies between its bounds} -body {
    set both [expr {2 * 5.0 / $sheet2}]
    set lower [expr {70.0 / $both + 10.0 * $sheet2 / 5.0}]
    set upper [expr {80.0 * $sheet2 / 5.0}]
    set value [ohms ring_cut ring_iovss]
    expr {$value > $lower && $value < $upper}
} -result 1

test resistance-16 {a net without rails in the frame fails} -body {
    message no_net
} -result {resistance: the frame has no rail of vss}

test resistance-17 {a cell without prBoundary fails} -body {
    string match "resistance: cell no_boundary in *no_boundary.gds has no prBoundary" [message no_boundary]
} -result 1

# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

test resistance-18 {a missing GDS fails} -body {
    string match "resistance: layout missing: *absent.gds" [message missing]
} -result 1

test resistance-19 {a text file as GDS fails} -body {
    string match "resistance: cannot read *garbled.gds: *unknown format*" [message garbled]
} -result 1

test resistance-20 {a truncated GDS fails} -body {
    string match "resistance: cannot read *truncated.gds: *end-of-file*" [message truncated]
} -result 1

test resistance-21 {a GDS without the cell fails} -body {
    string match "resistance: cell lost not found in *lost.gds" [message lost]
} -result 1

test resistance-22 {an unknown line in the specification fails} -body {
    message unparsed
} -result {resistance: unparsed line 'ohm_per_square Metal2 0.088'}

test resistance-23 {a specification without TopVia2 and a missing one fail} -body {
    list [message no_via] [string match "resistance: specification missing: *absent.spec" [message no_spec]]
} -result {{resistance: 7 metals need 6 vias, *} 1} -match glob

test resistance-24 {a missing, garbled or railless frame fails} -body {
    set found {}
    foreach name {absent garbled norails} {
        catch {resistance::load_frame [file join $frames resistance_frame_$name.tcl]} problem
        lappend found [string map [list $frames/ {}] $problem]
    }
    resistance::load_frame [file join $frames resistance_frame.tcl]
    set found
} -result {{resistance: pad frame missing: resistance_frame_absent.tcl} {resistance: cannot read pad frame resistance_frame_garbled.tcl: missing close-brace} {resistance: pad frame resistance_frame_norails.tcl has no rails}}

test resistance-25 {the driver fails on a missing layout} -body {
    set code [catch {exec [info nameofexecutable] $driver -gds $cases -out [file join $work driver] absent} problem]
    list $code [string match "*resistance: layout missing: *absent.gds*" $problem]
} -result {1 1}

# ------------------------------------------------------------------------------
# Result parser
# ------------------------------------------------------------------------------

proc parse_error {lines} {
    catch {resistance::parse [join $lines \n]} message
    return $message
}

set good {
    "COLUMNS nmos_drain 12 840"
    "RESISTANCE pad_nmos_drain 2.304646e-01 47922 1890"
    "RESISTANCE end"
}

test resistance-26 {a full output parses} -body {
    resistance::parse [join $good \n]\n
} -result {{pad_nmos_drain {2.304646e-01 47922 1890}} {nmos_drain {12 840}}}

test resistance-27 {an unparsed line fails} -body {
    parse_error [linsert $good 1 "Warning: slow convergence"]
} -result {unparsed line: 'Warning: slow convergence'}

test resistance-28 {a missing end line, an empty output and a line after the end fail} -body {
    list [parse_error [lrange $good 0 1]] [parse_error {}] [parse_error [linsert $good end "RESISTANCE window 1.0 4 2"]]
} -result {{no end line} {the mesh run printed nothing} {line after the end line: 'RESISTANCE window 1.0 4 2'}}

test resistance-29 {a figure given twice and a zero figure fail} -body {
    list [parse_error [linsert $good 1 "RESISTANCE pad_nmos_drain 1.0 4 2"]] \
        [parse_error [lreplace $good 1 1 "RESISTANCE pad_nmos_drain 0.0 4 2"]]
} -result {{second value for pad_nmos_drain: 'RESISTANCE pad_nmos_drain 2.304646e-01 47922 1890'} {resistance not above zero: 'RESISTANCE pad_nmos_drain 0.0 4 2'}}

test resistance-30 {a negative or missing number fails} -body {
    list [parse_error [lreplace $good 1 1 "RESISTANCE pad_nmos_drain -1.0 4 2"]] \
        [parse_error [lreplace $good 0 0 "COLUMNS nmos_drain 12"]]
} -result {{unparsed line: 'RESISTANCE pad_nmos_drain -1.0 4 2'} {unparsed line: 'COLUMNS nmos_drain 12'}}

# ------------------------------------------------------------------------------
# Hand comparison
# ------------------------------------------------------------------------------

proc compare_result {mesh hand} {
    if {[catch {resistance::compare check $mesh $hand} value]} {
        return fail
    }
    return pass
}

test resistance-31 {a mesh figure just inside the tolerance on either side passes} -body {
    list [compare_result 1.0499 1.0] [compare_result 0.9501 1.0]
} -result {pass pass}

test resistance-32 {a mesh figure just past the tolerance on either side fails} -body {
    list [compare_result 1.0501 1.0] [compare_result 0.9499 1.0]
} -result {fail fail}

test resistance-33 {a missing figure or a zero hand figure fails} -body {
    list [compare_result {} 1.0] [compare_result 1.0 0.0] [compare_result 1.0 nan]
} -result {fail fail fail}

test resistance-34 {the uniform strap and ring formulas} -body {
    list [format %.4f [resistance::hand_strap 105.0 8.0 {TopMetal1 TopMetal2}]] \
        [format %.5f [resistance::hand_ring iovdd 80.0]]
} -result {0.0896 0.88000}

cleanupTests
